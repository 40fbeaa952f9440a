* PIENAR startup bench: both loops from a supply ramp
VDD vdd 0 pwl(0 0 {ramp} {vdd})

* BLOCK SUPPLIES
* Separate 0 V sources give refloop with the ladder, and isrc with its
* output legs, their own supply currents.
VSREF vdd vdd_ref 0
VSSRC vdd vdd_src 0

.include ../spice/pienar_core.spice
XCORE vdd_ref vdd_src 0 vb vbn vbp vbp vbc vbpi vbpi 0 vdd vdd vdd vdd vdd 0 ical iout pienar_core
XSTART vdd 0 vb vbn vbp vbc vbpi ready pienar_startup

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
* RUNNING STATE
* Solved apart from the ramp under test: a 1 us supply edge, read 300 us on.
alter @vdd[pwl] = [ 0 0 1u $&vsupply ]
tran 100n 300u 0 1u
meas tran iref find i(vsref) at=299u
meas tran isrc find i(vssrc) at=299u
meas tran iout find i(vout) at=299u
echo "i(vsref) i(vssrc) i(vout)" > running.txt
echo "$&iref $&isrc $&iout" >> running.txt

* RAMP UNDER TEST
set wr_singlescale
set wr_vecnames
alter @vdd[pwl] = [ 0 0 $&tramp $&vsupply ]
save v(vdd) v(ready) i(vsref) i(vssrc) i(vout)
tran 100n $&tstop 0 1u
wrdata startup.txt v(vdd) v(ready) i(vsref) i(vssrc) i(vout)
.endc
.end
