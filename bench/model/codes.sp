PIENAR model bench: output current over code, done low and high
* The bench inserts the corner's header and cells here.

VDD vdd 0 pwl(0 0 10u {vdd})
XCORE vdd vdd 0 vb vbn vbp vbp vbc vbpi vbpi c4b c3b c2b c1b c0b done doneb ical iout vdd pienar_core
XSTART vdd 0 0 vdd vb vbn vbp vbc vbpi ready porn pienar_startup

* CODE
* The same count as the core bench: one code every 20 us from 250 us on, each
* read 19 us after it is set.
VC0 c0b 0 pulse({vdd} 0 270u 100n 100n {20u-100n} 40u)
VC1 c1b 0 pulse({vdd} 0 290u 100n 100n {40u-100n} 80u)
VC2 c2b 0 pulse({vdd} 0 330u 100n 100n {80u-100n} 160u)
VC3 c3b 0 pulse({vdd} 0 410u 100n 100n {160u-100n} 320u)
VC4 c4b 0 pulse({vdd} 0 570u 100n 100n {320u-100n} 640u)

* STEERING
* done starts low, so the legs feed IOUT_CAL; the second run sets it high.
VDONE done 0 pwl(0 0 10u 0)
VDONEB doneb 0 pwl(0 0 10u {vdd})

* LOADS
* IOUT_CAL is held at the middle of the integrator's 0 to 0.5 V swing. After
* the last code it rises and falls by 0.1 V at 20 mV/us, and the two currents
* at the same voltages differ by twice the capacitance that the core hangs on
* the node times that slope.
VCAL ical 0 pwl(0 0.25 895u 0.25 900u 0.35 905u 0.25)
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ consumer diode, as the calib bench

.csparam vsupply={vdd}

.control
save i(vcal) i(vout)

* DONE LOW
tran 1u 910u
echo "code current" > codes_cal.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tsample = 269u + 20u*$code
  meas tran current find i(vcal) at=$&tsample
  echo "$code $&current" >> codes_cal.txt
end

* CAPACITANCE ON IOUT_CAL
meas tran rising avg i(vcal) from=896u to=899u
meas tran falling avg i(vcal) from=901u to=904u
let capacitance = (abs(falling) - abs(rising)) / (2 * 0.1/5u)
echo "capacitance" > codes_cap.txt
echo "$&capacitance" >> codes_cap.txt

* DONE HIGH
alter @vdone[pwl] = [ 0 0 10u $&vsupply ]
alter @vdoneb[pwl] = [ 0 0 10u 0 ]
tran 1u 900u
echo "code current" > codes_out.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tsample = 269u + 20u*$code
  meas tran current find i(vout) at=$&tsample
  echo "$code $&current" >> codes_out.txt
end
.endc
.end
