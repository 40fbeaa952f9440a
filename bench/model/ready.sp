PIENAR model bench: ready at power-up and after a power-down
* The bench inserts the corner's header and cells here.

VDD vdd 0 pwl(0 0 10u {vdd})

* POWER-DOWN
* PD is high from 150 to 250 us, driven through 1 kOhm with 20 ns edges and
* the pin's two inverters, as in the top.
VPD pds 0 pwl(0 0 150u 0 150.02u {vdd} 250u {vdd} 250.02u 0)
RPD pds pdpin 1k
XPDA pdb pdpin vdd 0 sg13g2_inv_1
XPDB pd pdb vdd 0 sg13g2_inv_1

XCORE vdd vdd 0 vb vbn vbp vbp vbc vbpi vbpi c4b c3b c2b c1b c0b 0 vdd ical iout pdb pienar_core
XSTART vdd 0 pd pdb vb vbn vbp vbc vbpi ready porn pienar_startup

* CODE
* 16, with the legs on IOUT_CAL as during a search
VC4 c4b 0 0
VC3 c3b 0 pwl(0 0 10u {vdd})
VC2 c2b 0 pwl(0 0 10u {vdd})
VC1 c1b 0 pwl(0 0 10u {vdd})
VC0 c0b 0 pwl(0 0 10u {vdd})

* LOADS
VCAL ical 0 0.25
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ consumer diode, as the calib bench
XRDY ready_i ready vdd 0 sg13g2_buf_1                                                $ the SAR's input cells, as in the top
XPORN porn_i porn vdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(ready) v(pdpin)
tran 0.5u 400u 0 0.5u
wrdata ready.txt v(vdd) v(ready) v(pdpin)
.endc
.end
