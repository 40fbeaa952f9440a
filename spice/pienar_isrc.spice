* PIENAR current-source branch and trimmed output mirror
.subckt pienar_isrc VDD VSS VB VBC VSR VBPI VBPIG C4 C3 C2 C1 C0 DONE DONEB IOUT_CAL IOUT

* SELF-BIASED LOOP
* M1 sits on the ladder tap, so V_DSR = V_SR + V_GS1 - V_GS2 across MR. The
* loop takes no forced current from refloop; only MR's gate comes from there.
XP1C g1 VBC g1c VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ cascode, wide for headroom
XP2C VBPI VBC vbpic VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1 g1 g1 VSR VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ weak inversion at 25 nA
XM2 m2 g1 x VSS sg13_lv_nmos w=4.5u l=4u as=1.53p ad=1.53p ps=9.68u pd=9.68u          $ K2/K1 1.125 trims alpha for zero TC at 27 C
XMC2 VBPI VB m2 VSS sg13_lv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u     $ cascode, holds M2 drain off VDD

* MR
* Four of refloop's triode units in series, deep triode with V_DSR near 65 mV
* against an overdrive near 0.3 V.
XMR1 x VB r1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2 r1 VB r2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR3 r2 VB r3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR4 r3 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT LEG CASCODES
XCBASE lbc VBC lbase VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC4 l4c VBC l4 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3 l3c VBC l3 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2 l2c VBC l2 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 l1c VBC l1 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC0 l0c VBC l0 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCH lhc VBC lh VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LEG SWITCHES
* An open leg lets its drain rise and its units fall out of saturation, so it
* draws nothing. The low phase before each window gives it time to settle.
* Every switch is a short device. A long one leaked 3.3 nA from the bus at ff
* and 70 C; the short channel's higher threshold cuts that tenfold.
XSBASE lbc VDD bus VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4 l4c C4 bus VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3 l3c C3 bus VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2 l2c C2 bus VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1 l1c C1 bus VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS0 l0c C0 bus VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSH lhc DONE bus VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STEERING
XSCAL bus DONEB IOUT_CAL VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSOUT bus DONE IOUT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* UNIT ARRAY
* Only P2 takes its gate from the diode VBPI. P1 and the legs hang on VBPIG,
* which the top ties to VBPI and the stability bench opens.
* Every unit is its own instance so that each takes its own mismatch draw.
* The lines between the ARRAY markers are typed out by spice/mirror_array.py.
* ARRAY BEGIN
* p1, 11 units
XUP1_0 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP1_1 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP1_2 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP1_3 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP1_4 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP1_5 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP1_6 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP1_7 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP1_8 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP1_9 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP1_10 g1c VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* p2, 11 units
XUP2_0 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP2_1 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP2_2 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP2_3 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP2_4 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP2_5 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP2_6 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP2_7 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP2_8 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP2_9 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP2_10 vbpic VBPI VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* base, 32 units
XUBASE_0 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_1 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_2 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_3 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_4 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_5 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_6 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_7 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_8 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_9 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_10 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_11 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_12 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_13 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_14 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_15 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_16 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_17 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_18 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_19 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_20 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_21 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_22 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_23 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_24 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_25 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_26 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_27 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_28 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_29 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_30 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUBASE_31 lbase VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* b0, 1 units
XUB0_0 l0 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* b1, 2 units
XUB1_0 l1 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB1_1 l1 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* b2, 4 units
XUB2_0 l2 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB2_1 l2 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB2_2 l2 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB2_3 l2 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* b3, 8 units
XUB3_0 l3 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB3_1 l3 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB3_2 l3 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB3_3 l3 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB3_4 l3 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB3_5 l3 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB3_6 l3 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB3_7 l3 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* b4, 16 units
XUB4_0 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_1 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_2 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_3 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_4 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_5 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_6 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_7 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_8 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_9 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_10 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_11 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_12 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_13 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_14 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUB4_15 l4 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half leg, two units in series
XUH_0 h1 VBPIG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUH_1 lh VBPIG h1 VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ARRAY END

* WIRE LOAD ESTIMATE
CWBUS bus VSS 20f
CWVBPI VBPI VSS 20f
.ends
