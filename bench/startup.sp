* PIENAR startup bench: both loops from a supply ramp
VDD vdd 0 pwl(0 0 {ramp} {vdd})

* BLOCK SUPPLIES
* Separate 0 V sources give refloop with the ladder, and isrc with its
* output legs, their own supply currents.
VSREF vdd vdd_ref 0
VSSRC vdd vdd_src 0

.include ../spice/pienar_core.spice
XCORE vdd_ref vdd_src 0 vb vbn vbp vbp vbc vbpi vbpi 0 vdd vdd vdd vdd vdd 0 ical iout vdd pienar_core
XSTART vdd 0 0 vdd vb vbn vbp vbc vbpi ready porn pienar_startup

* LOADS
* Code 16 with the half leg on, one output leg's drain held at 0.6 V. IOUT_CAL
* is held by the integrator's reset switch in the macro; here it is grounded.
VCAL ical 0 0
VOUT iout 0 0.6
XREADY ready_b ready vdd 0 sg13g2_inv_1

.csparam vsupply={vdd}
.csparam tramp={ramp}
.csparam tstop={ramp+150u}

.control
set wr_singlescale
set wr_vecnames

* RUNNING STATE AND SETTLED CURRENTS
* Solved apart from the ramp under test: a 1 us supply edge, read 300 us on.
* A slow ramp also gets a staircase down to 0.6 V in 20 mV steps, each over
* 5 us and held 75 us, read at the end of its hold. It gives the settled
* current at each supply on the way up, as the line bench does, and starts
* from the top so that the loops are already running. Each supply edge kicks
* the loops by about 2%, and they recover with a slow tail. A 35 us hold read
* 0.14% low at typ, and 75 us leaves about 0.02%.
let settle_step = 0.02
let settle_hold = 80u
let settle_bottom = 0.6
let steps = 0
if tramp > 100u
  let steps = floor((vsupply - settle_bottom)/settle_step + 1e-6)
end
let stair = vector(4*steps + 6)
let stair[0] = 0
let stair[1] = 0
let stair[2] = 1u
let stair[3] = vsupply
let stair[4] = 300u
let stair[5] = vsupply
let k = 1
while k le steps
  let n = 4*k + 2
  let stair[n] = 300u + settle_hold*(k - 1) + 5u
  let stair[n+1] = vsupply - settle_step*k
  let stair[n+2] = 300u + settle_hold*k
  let stair[n+3] = vsupply - settle_step*k
  let k = k + 1
end
let tend = 300u + settle_hold*steps
alter @vdd[pwl] = stair
save v(vdd) i(vsref) i(vssrc) i(vout)
tran 100n $&tend 0 1u

meas tran iref find i(vsref) at=299u
meas tran isrc find i(vssrc) at=299u
meas tran iout find i(vout) at=299u
echo "i(vsref) i(vssrc) i(vout)" > running.txt
echo "$&iref $&isrc $&iout" >> running.txt

echo "v(vdd) i(vsref) i(vssrc) i(vout)" > settled.txt
let k = 0
while k le steps
  let tread = 299u + settle_hold*k
  meas tran vread find v(vdd) at=$&tread
  meas tran iref find i(vsref) at=$&tread
  meas tran isrc find i(vssrc) at=$&tread
  meas tran iout find i(vout) at=$&tread
  echo "$&vread $&iref $&isrc $&iout" >> settled.txt
  let k = k + 1
end

* RAMP UNDER TEST
alter @vdd[pwl] = [ 0 0 $&tramp $&vsupply ]
save v(vdd) v(ready) i(vsref) i(vssrc) i(vout)
tran 100n $&tstop 0 1u
wrdata startup.txt v(vdd) v(ready) i(vsref) i(vssrc) i(vout)
.endc
.end
