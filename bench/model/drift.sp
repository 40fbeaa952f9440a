PIENAR model bench: output current over temperature at one code
* The bench inserts the corner's header and cells, and the code's levels.

VDD vdd 0 pwl(0 0 10u {vdd})
XCORE vdd vdd 0 vb vbn vbp vbp vbc vbpi vbpi c4b c3b c2b c1b c0b vdd 0 ical iout vdd pienar_core
XSTART vdd 0 0 vdd vb vbn vbp vbc vbpi ready porn pienar_startup

* CODE
VC4 c4b 0 pwl(0 0 10u {level4*vdd})
VC3 c3b 0 pwl(0 0 10u {level3*vdd})
VC2 c2b 0 pwl(0 0 10u {level2*vdd})
VC1 c1b 0 pwl(0 0 10u {level1*vdd})
VC0 c0b 0 pwl(0 0 10u {level0*vdd})

* LOADS
VCAL ical 0 0.25
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ consumer diode, as the calib bench

.control
save i(vout)

* Each point starts from a dead supply and is read 285 us after the ramp,
* since the extracted core at slow is still near 1% off 120 us after it.
echo "temp current" > drift.txt
foreach degrees 0 10 20 27 30 40 50 60 70
  option temp=$degrees
  tran 1u 300u
  meas tran current find i(vout) at=295u
  echo "$degrees $&current" >> drift.txt
end
.endc
.end
