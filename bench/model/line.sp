PIENAR model bench: output current over supply at one code
* The bench inserts the corner's header and cells, and the code's levels.

VDD vdd 0 pwl(0 0 10u 1.08)
XCORE vdd vdd 0 vb vbn vbp vbp vbc vbpi vbpi c4b c3b c2b c1b c0b vdd 0 ical iout vdd pienar_core
XSTART vdd 0 0 vdd vb vbn vbp vbc vbpi ready porn pienar_startup

* CODE
* The bit levels follow the supply, as the SAR's inverters do.
BC4 c4b 0 V={level4}*v(vdd)
BC3 c3b 0 V={level3}*v(vdd)
BC2 c2b 0 V={level2}*v(vdd)
BC1 c1b 0 V={level1}*v(vdd)
BC0 c0b 0 V={level0}*v(vdd)

* LOADS
VCAL ical 0 0.25
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ consumer diode, as the calib bench

.control
save i(vout) v(vdd)

* The supply steps from 1.08 to 1.32 V in 40 mV, each step over 5 us and
* held for 95 us, after 190 us at 1.08 V for the start-up, as in the core
* bench; faster steps stalled the solver at ff.
let line = vector(30)
let line[0] = 0
let line[1] = 0
let line[2] = 10u
let line[3] = 1.08
let n = 4
let k = 1
while k lt 7
  let line[n] = 100u + 100u*k
  let line[n+1] = 1.08 + 0.04*(k-1)
  let line[n+2] = 100u + 100u*k + 5u
  let line[n+3] = 1.08 + 0.04*k
  let n = n + 4
  let k = k + 1
end
let line[n] = 800u
let line[n+1] = 1.32
alter @vdd[pwl] = line
tran 1u 800u
echo "vdd current" > line.txt
foreach step 0 1 2 3 4 5 6
  let tsample = 199u + 100u*$step
  meas tran supply find v(vdd) at=$&tsample
  meas tran current find i(vout) at=$&tsample
  echo "$&supply $&current" >> line.txt
end
.endc
.end
