.include macro.inc

.csparam tstop={ramp+500u}
.csparam vhalf={vdd/2}

.control
ac lin 1 1k 1k
let cint = abs(imag(i(vcr)))/(2*pi*1e3)
let target = cint*0.5*32768
echo "target" > target.txt
echo "$&target" >> target.txt
echo "cint_pf = $&cint"

* Tighter reltol: at signoff's 1e-4 the runs on the 1 ms ramp stopped with a
* timestep too small at typ (0.50 ms, the kick) and at slow (0.91 ms).
option reltol=5e-5
set wr_singlescale
set wr_vecnames
save v(vdd) v(done) i(vout) i(vdd) v(xdut.ready_a) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.iout_cal)
* Steps of up to 1 us: with 2 us the fast run on the 1 ms ramp stopped with
* a timestep too small at 0.248 ms (0.33 V), as the start-up block's
* refloop sense switched.
tran 100n $&tstop 0 1u
wrdata calib.txt v(vdd) v(done) i(vout) i(vdd) v(xdut.ready_a)
let code = (v(code4) gt vhalf)*16 + (v(code3) gt vhalf)*8 + (v(code2) gt vhalf)*4 + (v(code1) gt vhalf)*2 + (v(code0) gt vhalf)
let code_end = code[length(code)-1]
echo "code = $&code_end"
wrdata calib_code.txt v(xdut.iout_cal) code
.endc
.end
