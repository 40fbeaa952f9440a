* PIENAR threshold-voltage reference loop
.subckt pienar_refloop VDD VSS VB VBN VBP VBPG VBC

* PMOS MIRROR, CASCODED
* VBPG is the gate line of the copies. The top ties it to the diode VBP; the
* stability bench opens the loop there.
XPA pa VBPG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ about 25 nA, weak inversion, long for match
XPAC VBN VBC pa VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ cascode, kills mirror line error
XPB pb VBP VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBC VBP VBC pb VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC pc VBPG VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCC VB VBC pc VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SUBTHRESHOLD PAIR 1:8
XN1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ W/L 0.5, weak inversion at 25 nA even at ff and 70 C
XN2A n2 VBN xr VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ eight units: V(xr) near 70 mV
XN2B n2 VBN xr VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2C n2 VBN xr VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2D n2 VBN xr VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2E n2 VBN xr VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2F n2 VBN xr VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2G n2 VBN xr VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2H n2 VBN xr VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* The pair's drain would follow VDD through the PMOS diode, and its DIBL moved
* V_B by 6%/V. This cascode pins it near V_B - V_GS. At L = 1u its own output
* conductance still let N2's drain follow VDD enough for 2.7%/V at typ.
XNC2 VBP VB n2 VSS sg13_lv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* TRIODE RESISTOR
XR1 xr VB r1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ same unit as MR and the gate diode
XR2 r1 VB r2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR3 r2 VB r3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR4 r3 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* GATE DIODE FOR MR
* Ten units in series put the diode in strong inversion at 25 nA, with V_B
* near 0.47 V at typ. Its square law still leaves the loop gain at -2.5 dB
* (stability bench at typ).
XB1 VB VB b1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB2 b1 VB b2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB3 b2 VB b3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB4 b3 VB b4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB5 b4 VB b5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB6 b5 VB b6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB7 b6 VB b7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB8 b7 VB b8 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB9 b8 VB b9 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB10 b9 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* CASCODE BIAS
* A diode 16 times weaker than the mirror sets VBC, leaving about 0.1 V across
* every cascoded PMOS at the same current.
XPD1 VBC VBC d1 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPD2 d1 VBC d2 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPD3 d2 VBC d3 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPD4 d3 VBC VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD1 VBC VB e1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ copy of the gate diode
XD2 e1 VB e2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD3 e2 VB e3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD4 e3 VB e4 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD5 e4 VB e5 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD6 e5 VB e6 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD7 e6 VB e7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD8 e7 VB e8 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD9 e8 VB e9 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD10 e9 VB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends
