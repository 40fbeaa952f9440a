* PIENAR wake bench: power-up, power-down, a held-code wake and a RECAL wake
.param ramp=10u

* REFERENCE
VREFS vrefs 0 0.5

.include macro.inc

.csparam vsupply={vdd}
.csparam vhalf={vdd/2}

* SEQUENCE
* The first calibration ends by about 390 us at slow. Each power-down lasts
* long enough for the loops to stop, and RECAL is set while PD is high, since
* the SAR takes it when ready rises.
.csparam tpd1=460u
.csparam twake1=570u
.csparam tpd2=740u
.csparam trecal=760u
.csparam twake2=790u
.csparam tstop=1300u

.control
ac lin 1 1k 1k
let cint = abs(imag(i(vcr)))/(2*pi*1e3)
let target = cint*0.5*32768
echo "target" > target.txt
echo "$&target" >> target.txt

* PD AND RECAL EDGES
* 20 ns edges at the supply level
let edge = 20n
let pd = vector(18)
let pd[0] = 0
let pd[1] = 0
let pd[2] = tpd1
let pd[3] = 0
let pd[4] = tpd1 + edge
let pd[5] = vsupply
let pd[6] = twake1
let pd[7] = vsupply
let pd[8] = twake1 + edge
let pd[9] = 0
let pd[10] = tpd2
let pd[11] = 0
let pd[12] = tpd2 + edge
let pd[13] = vsupply
let pd[14] = twake2
let pd[15] = vsupply
let pd[16] = twake2 + edge
let pd[17] = 0
alter @vpd[pwl] = pd
let recal = vector(6)
let recal[0] = 0
let recal[1] = 0
let recal[2] = trecal
let recal[3] = 0
let recal[4] = trecal + edge
let recal[5] = vsupply
alter @vrecal[pwl] = recal

* Steps of up to 1 us: with 2 us the slow run stopped with a timestep too
* small at 0.74 ms, as PD rose the second time, at either reltol. The tighter
* reltol took that run 131 s against 183 s.
option reltol=5e-5
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(recal) v(done) i(vout) i(vdd) i(vdda) v(xdut.ready_a) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100n $&tstop 0 1u
let code = (v(code4) gt vhalf)*16 + (v(code3) gt vhalf)*8 + (v(code2) gt vhalf)*4 + (v(code1) gt vhalf)*2 + (v(code0) gt vhalf)
wrdata wake.txt v(vdd) v(pd) v(recal) v(done) i(vout) i(vdd) i(vdda) v(xdut.ready_a) code
.endc
.end
