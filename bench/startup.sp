* PIENAR startup bench: both loops from a supply ramp
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* BLOCK SUPPLIES
* Separate 0 V sources give each loop's own supply current.
VSREF vdd vdd_ref 0
VSSRC vdd vdd_src 0

XREF vdd_ref 0 vb vbn vbp vbp vbc pienar_refloop
XSTART vdd 0 vb vbn vbp vbc vbpi ready pienar_startup
XLAD vdd 0 vbp vbc vsr pienar_ladder
XSRC vdd_src 0 vb vbc vsr vbpi vbpi vdd 0 0 0 0 vdd 0 ical iout pienar_isrc

* LOADS
* Code 16 with the half leg on, into a consumer's NMOS diode. IOUT_CAL is
* held by the integrator's reset switch in the macro; here it is grounded.
VCAL ical 0 0
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
CWREADY ready 0 5f

.csparam tstop={ramp+150u}

.control
* The start-up devices leave the zero state no DC solution, so the operating
* point is the running state, solved apart from the ramp.
op
echo "i(vsref) i(vssrc) i(vout)" > running.txt
let iref = i(vsref)
let isrc = i(vssrc)
let iout = i(vout)
echo "$&iref $&isrc $&iout" >> running.txt

set wr_singlescale
set wr_vecnames
save v(vdd) i(vsref) i(vssrc) i(vout) v(ready)
tran 100n $&tstop 0 1u
wrdata startup.txt v(vdd) i(vsref) i(vssrc) i(vout)
let ready_margin = v(ready) - 0.5*v(vdd)
meas tran t_ready when ready_margin=0 rise=1
meas tran vdd_ready find v(vdd) at=t_ready
echo "ready_v = $&vdd_ready"
.endc
.end
