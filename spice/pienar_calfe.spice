.subckt pienar_calfe VDD VSS INT VREF RST FIRE CMP CMPB XB YB PDB

* INTEGRATOR AND REFERENCE CAPACITORS
XCINT INT VSS cap_cmim w=63.72u l=63.72u         $ 6.1 pF at typ, 4,060 um^2
XCREF VREF VSS cap_cmim w=63.72u l=63.72u        $ same as XCINT, so kickback is common mode
* Each wire is lumped as a resistor and then its capacitance. A bare capacitor
* on a MIM terminal forms a femtosecond pole with the MIM's 55 mohm series
* resistor, and ngspice then stops at fire edges with a timestep too small.
RWINT INT WINT 100                               $ 150 um of Metal2, 0.2 um wide
CWINT WINT VSS 15f
RWREF VREF WREF 200                              $ 300 um from the pin
CWREF WREF VSS 30f

* RESET SWITCH
XRST1 INT RST MID VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ least stack leakage at ff 70 C
XRST2 MID RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 6.5 kohm for both at ss

* STRONGARM
XTAIL TAIL FIRE tpd VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ starved, keeps the pair near weak inversion
XTPD tpd PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ power-down, far stronger than the tail
XINP P INT TAIL VSS sg13_lv_nmos w=5u l=3u as=1.7p ad=1.7p ps=10.68u pd=10.68u      $ 15 um^2 for offset, narrow for kickback
XINN Q VREF TAIL VSS sg13_lv_nmos w=5u l=3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLNP X Y P VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 1 um^2, offset divided by the pair gain
XLNN Y X Q VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLPP X Y VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ lower threshold than L = 0.13 um at 1.08 V
XLPN Y X VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PRECHARGE
* P and Q are only equalised, so they sit one threshold below VDD and swing less
* at the next edge, which keeps the kick on INT and VREF small.
XPX X FIRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPY Y FIRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XEQ P FIRE Q VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT LATCH
XIXP XB X VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ equal loads on X and Y whatever the state
XIXN XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIYP YB Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIYN YB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP1 SA YB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP2 CMP CMPB SA VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN1 CMP YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN2 CMP CMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP3 SB XB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP4 CMPB CMP SB VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN3 CMPB XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN4 CMPB CMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends
