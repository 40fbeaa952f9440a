* PIENAR tapped subthreshold ladder
.subckt pienar_ladder VDD VSS VBP VBC VSR

* FEED, TWO LOOP COPIES
XP1 p1 VBP VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1C vg VBC p1 VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2 p2 VBP VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2C vg VBC p2 VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LADDER
* The lower device is short, so reverse short-channel effect gives it about
* 0.2 V more threshold than the long diode. That offset is beta.
XNA vg vg VSR VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ long diode, saturated

* SHORT DEVICE
* Four chains of four 1u/0.3u units in parallel keep the W/L of one unit and
* each unit's short-channel threshold, with 16 times the gate area. One 1u/0.3u
* device (7.1 mV of threshold sigma) was the largest term of the untrimmed
* spread outside refloop.
XNBA1 VSR vg na1 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBA2 na1 vg na2 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBA3 na2 vg na3 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBA4 na3 vg VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBB1 VSR vg nb1 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBB2 nb1 vg nb2 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBB3 nb2 vg nb3 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBB4 nb3 vg VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBC1 VSR vg nc1 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBC2 nc1 vg nc2 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBC3 nc2 vg nc3 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBC4 nc3 vg VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBD1 VSR vg nd1 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBD2 nd1 vg nd2 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBD3 nd2 vg nd3 VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBD4 nd3 vg VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
