* PIENAR startup bench: both loops from a supply ramp, then power-down
VDD vdd 0 pwl(0 0 {ramp} {vdd})

* BLOCK SUPPLIES
* Separate 0 V sources give refloop with the ladder, isrc with its output
* legs, and the start-up block their own supply currents.
VSREF vdd vdd_ref 0
VSSRC vdd vdd_src 0
VSSTART vdd vdd_start 0

.include ../spice/pienar_core.spice
XCORE vdd_ref vdd_src 0 vb vbn vbp vbp vbc vbpi vbpi 0 vdd vdd vdd vdd vdd 0 ical iout pdb pienar_core
XSTART vdd_start 0 pd_i pdb vb vbn vbp vbc vbpi ready porn pienar_startup

* POWER-DOWN INPUT
* PD follows the supply, as an always-on driver would, through 1 kOhm with
* 20 ns edges, and reaches the blocks through two kit inverters as in the top.
VPDN pdn 0 pwl(0 0 1 0)
BPD pds 0 V=v(pdn)*v(vdd)
RPD pds pd 1k
XPDA pdb pd vdd 0 sg13g2_inv_1
XPDB pd_i pdb vdd 0 sg13g2_inv_1

* LOADS
* Code 16 with the half leg on, one output leg's drain held at 0.6 V. IOUT_CAL
* is held by the integrator's reset switch in the macro; here it is grounded.
VCAL ical 0 0
VOUT iout 0 pwl(0 0.6 1 0.6)
XREADY ready_b ready vdd 0 sg13g2_inv_1
XPORN porn_b porn vdd 0 sg13g2_buf_1

* MISMATCH PROBE
* The kit's mismatch models draw every device's width, so this device reads
* exactly 1 um only in a corner run. It comes last, so that its draw follows
* every other draw and leaves them as they were.
XPROBE 0 0 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.csparam vsupply={vdd}
.csparam tramp={ramp}
.csparam tstop={ramp+150u}

.control
* Tighter reltol: at signoff's 1e-4 the run at typ on the 1 ms ramp stopped
* with a timestep too small at the kick (0.50 ms, isrc's VBPIC), and small
* changes of the core move such stalls around.
option reltol=5e-5
set wr_singlescale
set wr_vecnames

* CORNER RUN OR SAMPLE
* A sample serves settle_us on both ramps and window_err_pct on the 10 us
* ramp, so it skips the staircase and the power-down sequence.
let sample = abs(@n.xprobe.nsg13_lv_nmos[w] - 1e-6) gt 1e-18
echo "sample" > mismatch.txt
echo "$&sample" >> mismatch.txt

* RUNNING STATE AND SETTLED CURRENTS
* Solved apart from the ramp under test: a 1 us supply edge, read 300 us on.
* A slow ramp also gets a staircase down to 0.6 V in 20 mV steps, each over
* 5 us and held 75 us, read at the end of its hold. It gives the settled
* current at each supply on the way up, as the line bench does, and starts
* from the top so that the loops are already running. Each supply edge kicks
* the loops by about 2%, and they recover with a slow tail. A 35 us hold read
* 0.14% low at typ, and 75 us leaves about 0.02%.
* A sample reads its running state from its own ramp run, 200 us after the
* ramp ends, which leaves the 1% band of settle_us and the 0.2% of
* window_err_pct far apart from the tail; a start-up of its own cost as much
* as the ramp under test.
let settle_step = 0.02
let settle_hold = 80u
let settle_bottom = 0.6
let trun = 300u
if sample
  let trun = 200u
end
let tread0 = trun - 1u
let steps = 0
if tramp > 100u
  if sample eq 0
    let steps = floor((vsupply - settle_bottom)/settle_step + 1e-6)
  end
end
let stair = vector(4*steps + 6)
let stair[0] = 0
let stair[1] = 0
let stair[2] = 1u
let stair[3] = vsupply
let stair[4] = trun
let stair[5] = vsupply
let k = 1
while k le steps
  let n = 4*k + 2
  let stair[n] = trun + settle_hold*(k - 1) + 5u
  let stair[n+1] = vsupply - settle_step*k
  let stair[n+2] = trun + settle_hold*k
  let stair[n+3] = vsupply - settle_step*k
  let k = k + 1
end
let tend = trun + settle_hold*steps
if sample eq 0
  alter @vdd[pwl] = stair
  save v(vdd) i(vsref) i(vssrc) i(vout)
  tran 100n $&tend 0 1u

  meas tran iref find i(vsref) at=$&tread0
  meas tran isrc find i(vssrc) at=$&tread0
  meas tran iout find i(vout) at=$&tread0
  echo "i(vsref) i(vssrc) i(vout)" > running.txt
  echo "$&iref $&isrc $&iout" >> running.txt

  echo "v(vdd) i(vsref) i(vssrc) i(vout)" > settled.txt
  let k = 0
  while k le steps
    let tread = tread0 + settle_hold*k
    meas tran vread find v(vdd) at=$&tread
    meas tran iref find i(vsref) at=$&tread
    meas tran isrc find i(vssrc) at=$&tread
    meas tran iout find i(vout) at=$&tread
    echo "$&vread $&iref $&isrc $&iout" >> settled.txt
    let k = k + 1
  end
end

* RAMP UNDER TEST, THEN POWER-DOWN
* A corner run goes on once the ramp has settled: PD rises and the currents
* are read 100 us later, PD falls and READY comes back, then PD rises again
* and the supply collapses to 0 V for 100 us and comes back in 10 us with PD
* low.
let tlast = tstop
if sample
  let tlast = tramp + trun
end
let pd = vector(4)
let pd[0] = 0
let pd[1] = 0
let pd[2] = tstop
let pd[3] = 0
let supply = vector(4)
let supply[0] = 0
let supply[1] = 0
let supply[2] = tramp
let supply[3] = vsupply
if sample eq 0
  let wake = 80u
  let tfall = tstop + 105u
  let tdrop = tfall + wake + 5u
  let tback = tdrop + 101u
  let pd = vector(18)
  let pd[0] = 0
  let pd[1] = 0
  let pd[2] = tstop
  let pd[3] = 0
  let pd[4] = tstop + 20n
  let pd[5] = 1
  let pd[6] = tfall
  let pd[7] = 1
  let pd[8] = tfall + 20n
  let pd[9] = 0
  let pd[10] = tdrop - 5u
  let pd[11] = 0
  let pd[12] = tdrop - 5u + 20n
  let pd[13] = 1
  let pd[14] = tdrop + 50u
  let pd[15] = 1
  let pd[16] = tdrop + 50u + 20n
  let pd[17] = 0
  let supply = vector(12)
  let supply[0] = 0
  let supply[1] = 0
  let supply[2] = tramp
  let supply[3] = vsupply
  let supply[4] = tdrop
  let supply[5] = vsupply
  let supply[6] = tdrop + 1u
  let supply[7] = 0
  let supply[8] = tback
  let supply[9] = 0
  let supply[10] = tback + 10u
  let supply[11] = vsupply
  let tlast = tback + 10u + 80u
  let drain = vector(10)
  let drain[0] = 0
  let drain[1] = 0.6
  let drain[2] = tdrop
  let drain[3] = 0.6
  let drain[4] = tdrop + 1u
  let drain[5] = 0
  let drain[6] = tback
  let drain[7] = 0
  let drain[8] = tback + 10u
  let drain[9] = 0.6
  alter @vout[pwl] = drain
end
alter @vdd[pwl] = supply
alter @vpdn[pwl] = pd
save v(vdd) v(ready) v(pd) v(porn) v(xstart.hb) i(vsref) i(vssrc) i(vout) i(vsstart)
tran 100n $&tlast 0 1u
wrdata startup.txt v(vdd) v(ready) v(pd) v(porn) v(xstart.hb) i(vsstart) i(vsref) i(vssrc) i(vout)

if sample
  let tread = tlast - 1u
  meas tran vread find v(vdd) at=$&tread
  meas tran iref find i(vsref) at=$&tread
  meas tran isrc find i(vssrc) at=$&tread
  meas tran iout find i(vout) at=$&tread
  echo "i(vsref) i(vssrc) i(vout)" > running.txt
  echo "$&iref $&isrc $&iout" >> running.txt
  echo "v(vdd) i(vsref) i(vssrc) i(vout)" > settled.txt
  echo "$&vread $&iref $&isrc $&iout" >> settled.txt
end
.endc
.end
