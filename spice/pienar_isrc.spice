* PIENAR current-source branch and trimmed output mirror
.subckt pienar_isrc VDD VSS VB VBC VSR VBPI VBPIG C4B C3B C2B C1B C0B DONE DONEB IOUT_CAL IOUT PDB

* SELF-BIASED LOOP
* M1 sits on the ladder tap, so V_DSR = V_SR + V_GS1 - V_GS2 across MR. The
* loop takes no forced current from refloop; only MR's gate comes from there.
XP1C g1 VBC g1c VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ cascode, wide for headroom
XP2C VBPI VBC vbpic VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1 g1 g1 VSR VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ W/L 1/8 keeps V_GS above 4 V_T at ff and 70 C
XM2A m2 g1 x VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ four M1 units: alpha for zero TC at 27 C
XM2B m2 g1 x VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2C m2 g1 x VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2D m2 g1 x VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 VBPI VB m2 VSS sg13_lv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u     $ cascode, holds M2 drain off VDD

* MR
* Six of refloop's triode units in series, V_DSR near 100 mV (99 mV at node
* X at typ) with V_B near 0.47 V.
XMR1 x VB r1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2 r1 VB r2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR3 r2 VB r3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR4 r3 VB r4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR5 r4 VB r5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR6 r5 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* LEG SWITCHES
* Each leg is switched at its units' drains, near VDD, where a PMOS is strong
* over the whole output range. An open leg lets its units fall out of
* saturation, so it draws nothing; the low phase before each window gives it
* time to settle. The base and half legs' switches are always on, for the
* same drop.
* Each switch is two long PMOS in series. One short 2u-wide device leaked
* about 1 nA at ff and 70 C, and an open leg's units, near VDD, kept
* supplying it: steps fell to 0.7 nA for bit 0 and rose to 5.8 nA at the MSB.
* Two short 0.3u devices still leaked enough, growing with VDD and
* temperature, for 6%/V of line error and 870 ppm/C at fast.
* The binary legs' switches are 0.15u/4u. At 0.3u/2u the step from code 15
* to 16 at fast was 1.95 nA on the extracted core, against 1.89 nA now,
* because every open leg still passed a little current.
XWBASE cbase VSS wbase VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XWBASES wbase VSS ubase VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XW4 c4 C4B w4 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW4S w4 C4B u4 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW3 c3 C3B w3 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW3S w3 C3B u3 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW2 c2 C2B w2 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW2S w2 C2B u2 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW1 c1 C1B w1 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW1S w1 C1B u1 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW0 c0 C0B w0 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW0S w0 C0B u0 VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWH ch VSS wh VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XWHS wh VSS uh VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* OUTPUT CASCODES
* Every leg keeps one cascode with its gate on VBC at all times, and the
* output is chosen below it in the drain path. At DONE only cout and chalf
* move, so no gate charge lands on VBC and no unit drain swings. Switching
* the cascode gates between VBC and VDD instead kicked VBC by 50 mV and put
* up to 4% on I_OUT for several microseconds.
XKBASE cout VBC cbase VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ base leg, 28 units
XK4 cout VBC c4 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ weak inversion up to 16 units
XK3 cout VBC c3 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XK2 cout VBC c2 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XK1 cout VBC c1 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XK0 cout VBC c0 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKH chalf VBC ch VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ half leg, on at all times

* OUTPUT STEERING
* A PMOS with its gate at VSS passes the whole output range: near VSS the
* cascodes' current lifts cout to the switch's own V_SG, which still leaves
* them in saturation. Off, its gate is at VDD, above both of its terminals,
* so it leaks under 10 pA at ff and 70 C.
* The half leg runs into a dump during calibration instead of being opened,
* so that its unit drain stays put at DONE.
XSA IOUT_CAL DONE cout VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ 100 nA with a few mV across
XSO IOUT DONEB cout VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSHD VSS DONE chalf VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ dump while calibrating
XSHO IOUT DONEB chalf VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* UNIT ARRAY
* Only P2 takes its gate from the diode VBPI. P1 and the legs hang on VBPIG,
* which the top ties to VBPI and the stability bench opens.
* Every unit is its own instance so that each takes its own mismatch draw.
* Units are 1u/5u: at 2u/10u the 87 gates put 12 pF on VBPI, and the 25 nA
* diode took 65 us to settle it within 1%.
* The binary and half legs use 1u/10u units, which carry 0.512 to 0.516 of a
* 1u/5u unit's current from 0 to 70 C at every MOS corner, so the step is
* about M2's current over 17.5. A 2u/5u unit was not used, because it
* carried 1.69 to 1.91 times a 1u/5u unit's current over the corners.
* P1's 13 units run M1 at 13/9 of M2's current, which adds n V_T ln(13/9),
* about 13 mV of PTAT, to V_DSR.
* The lines between the ARRAY markers are typed out by spice/mirror_array.py.
* ARRAY BEGIN
* p1, 13 units of 1u/5u
XUP1_0 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_1 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_2 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_3 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_4 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_5 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_6 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_7 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_8 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_9 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_10 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_11 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP1_12 g1c VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* p2, 9 units of 1u/5u
XUP2_0 vbpic VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP2_1 vbpic VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP2_2 vbpic VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP2_3 vbpic VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP2_4 vbpic VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP2_5 vbpic VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP2_6 vbpic VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP2_7 vbpic VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUP2_8 vbpic VBPI VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* base, 28 units of 1u/5u
XUBASE_0 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_1 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_2 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_3 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_4 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_5 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_6 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_7 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_8 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_9 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_10 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_11 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_12 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_13 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_14 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_15 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_16 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_17 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_18 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_19 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_20 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_21 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_22 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_23 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_24 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_25 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_26 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBASE_27 ubase VBPIG VDD VDD sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* b0, 1 units of 1u/10u
XUB0_0 u0 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* b1, 2 units of 1u/10u
XUB1_0 u1 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB1_1 u1 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* b2, 4 units of 1u/10u
XUB2_0 u2 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB2_1 u2 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB2_2 u2 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB2_3 u2 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* b3, 8 units of 1u/10u
XUB3_0 u3 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB3_1 u3 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB3_2 u3 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB3_3 u3 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB3_4 u3 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB3_5 u3 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB3_6 u3 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB3_7 u3 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* b4, 16 units of 1u/10u
XUB4_0 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_1 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_2 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_3 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_4 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_5 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_6 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_7 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_8 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_9 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_10 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_11 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_12 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_13 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_14 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUB4_15 u4 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half leg, two 1u/10u units in series
XUH_0 h1 VBPIG VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUH_1 uh VBPIG h1 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ARRAY END

* POWER-DOWN CLAMP
* PDB low pulls VBPI, and through the top's tie VBPIG, to VDD, so every leg
* and both loop branches stop. Sized as refloop's clamps.
XQI VBPI PDB VDD VDD sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends
