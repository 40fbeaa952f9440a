* PIENAR threshold-voltage reference loop
.subckt pienar_refloop VDD VSS VB VBN VBP VBPG VBC PDB

* PMOS MIRROR, CASCODED
* VBPG is the gate line of the copies. The top ties it to the diode VBP; the
* stability bench opens the loop there.
XPA pa VBPG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ about 23 nA, weak inversion, long for match
XPAC VBN VBC pa VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ cascode, kills mirror line error
XPB pb VBP VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBC VBP VBC pb VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GATE DIODE FEED
* Three copies feed the gate diode, whose current returns through the loop
* resistor.
XPCA pca VBPG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCCA VB VBC pca VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCB pcb VBPG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCCB VB VBC pcb VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCC pcc VBPG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCCC VB VBC pcc VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SUBTHRESHOLD PAIR 1:8
* At 4u/8u the pair's drain and source leakage at ff and 70 C bent V_B up at
* the hot end, and the drift at fast reached 864 ppm/C (drift bench,
* schematic). Units 2u wide keep the diffusion small, and 8u long keep the
* pair's share of V_B's mismatch near 5 mV at slow.
* N1 is two parallel pairs of N2 units in series, W/L 1/4 with four times a
* unit's gate. As one unit its 1 mV of threshold sigma went straight into
* V(xr) and held about half of the untrimmed spread at slow. One 4u/16u
* device sat 20 mV lower in V_GS than the unit at the same current.
* Keep the pairs' middle node shared: as two separate strings, the loop bench
* at slow failed to solve at 1 pA and the startup bench stalled at typ on
* the 1 ms ramp.
XN1A VBN VBN n1 VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ W/L 1/4, weak inversion at 27 nA at ff and 70 C
XN1B n1 VBN VSS VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1C VBN VBN n1 VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1D n1 VBN VSS VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2A n2 VBN xr VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ eight units: V(xr) 56 to 74 mV over the corners
XN2B n2 VBN xr VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2C n2 VBN xr VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2D n2 VBN xr VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2E n2 VBN xr VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2F n2 VBN xr VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2G n2 VBN xr VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2H n2 VBN xr VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VBN CAPACITANCE
* The diode's path through V_B lags the pair's path. With 2u/4u pair units
* the drawn core's AC loop gain rose from -8 dB at DC to a peak near -3 dB at
* 300 kHz. Gate capacitance on VBN slows the pair's path. The gates sit at
* VBN, 0.09 to 0.21 V and below V_TH, where they leak little, and their
* diffusion is at VSS, off the loop nodes.
XCN1 VSS VBN VSS VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCN2 VSS VBN VSS VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* The pair's drain would follow VDD through the PMOS diode, and its DIBL moved
* V_B by 6%/V. This cascode pins it near V_B - V_GS. At L = 1u its own output
* conductance still let N2's drain follow VDD enough for 2.7%/V at typ.
XNC2 VBP VB n2 VSS sg13_lv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* TRIODE RESISTOR
* Four strings of four units carry the pair's current and the gate diode's.
XR1 xr VB r11 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ same unit as MR and the gate diode
XR2 r11 VB r12 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR3 r12 VB r13 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR4 r13 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR5 xr VB r21 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR6 r21 VB r22 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR7 r22 VB r23 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR8 r23 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR9 xr VB r31 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR10 r31 VB r32 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR11 r32 VB r33 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR12 r33 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR13 xr VB r41 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR14 r41 VB r42 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR15 r42 VB r43 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR16 r43 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* GATE DIODE ON THE RESISTOR
* V_B is the resistor's drop plus the diode's V_GS. A rise of the loop current
* through the diode raises that drop, which cuts the pair's share, so the loop
* gain falls to about -7 dB at typ and slow (-2.5 dB with the diode at VSS, fed
* at the loop's own current). Two strings of four units keep the diode near
* strong inversion at three times the loop current, so V_B keeps its slope
* over temperature, and they average its mismatch.
XB1 VB VB b11 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB2 b11 VB b12 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB3 b12 VB b13 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB4 b13 VB xr VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB5 VB VB b21 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB6 b21 VB b22 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB7 b22 VB b23 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB8 b23 VB xr VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* CASCODE BIAS
* A diode 16 times weaker than the mirror sets VBC, leaving about 0.1 V across
* every cascoded PMOS at the same current.
XPD1 VBC VBC d1 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPD2 d1 VBC d2 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPD3 d2 VBC d3 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPD4 d3 VBC VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD1 VBC VB e1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ ten units at V_B, near the loop current
XD2 e1 VB e2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD3 e2 VB e3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD4 e3 VB e4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD5 e4 VB e5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD6 e5 VB e6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD7 e6 VB e7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD8 e7 VB e8 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD9 e8 VB e9 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD10 e9 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* POWER-DOWN CLAMPS
* PDB low pulls both PMOS gate lines to VDD, so no branch conducts and the
* loop's own NMOS diodes take VB and VBN to VSS. No device sits on VB or VBN.
* A short clamp leaked 550 pA into its line at ff and 70 C; at 0.15u/5u it
* leaks about 6 pA with the line 0.5 V below VDD.
XQP VBP PDB VDD VDD sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQC VBC PDB VDD VDD sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends
