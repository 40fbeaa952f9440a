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
XNB VSR vg VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ short, linear region, sets the tap

.ends
