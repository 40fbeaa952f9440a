* PIENAR core bench: I_OUT at code 16 from the drawn core alone
VDD vdd 0 pwl(0 0 10u {vdd})

* START-UP
* A bench pulse pulls the refloop diode, the cascode bias and the isrc diode
* low through 1 MOhm once, in place of the start-up block.
VKICK kick 0 pwl(0 0 12u 0 12.1u {vdd} 14u {vdd} 14.1u 0)
RKREF vbp kref 1meg
XKREF kref kick 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
RKCAS vbc kcas 1meg
XKCAS kcas kick 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
RKSRC vbpi ksrc 1meg
XKSRC ksrc kick 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.include ../spice/pienar_core.spice
XCORE vdd vdd 0 vb vbn vbp vbp vbc vbpi vbpi 0 vdd vdd vdd vdd vdd 0 ical iout vdd pienar_core

* LOADS
* Code 16 with the half leg on; IOUT feeds a consumer's NMOS diode.
VCAL ical 0 0
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
tran 100n 150u 0 1u
meas tran current find i(vout) at=145u
let iout16_na = abs(current)*1e9
echo "iout16_na = $&iout16_na"
.endc
.end
