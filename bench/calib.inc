.include ../spice/pienar.spice
.include ../spice/pienar_core.spice
.include ../spice/pienar_sar.spice

* SUPPLY
VDD vdd 0 pwl(0 0 {ramp} {vdd})

* CLOCK
* 32.768 kHz with 20 ns edges through 1 kOhm. Its high level follows the
* supply, as the SoC's clock does during a ramp.
VCLKN clkn 0 pulse(0 1 7.63u 20n 20n 15.2388u 30.5176u)
BCLK clks 0 V=v(clkn)*v(vdd)
RCLK clks clk 1k

* REFERENCE
* VREFS comes from the including deck.
RREF vrefs vref 10k

* CONSUMER
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN AND RECAL
* Held low through 1 kOhm, as the SoC's always-on domain drives them.
VPD pds 0 0
RPD pds pd 1k
VRECAL recals 0 0
RRECAL recals recal 1k

XDUT vdd 0 clk vref pd recal iout done code4 code3 code2 code1 code0 pienar

* TARGET CAPACITANCE
* Same geometry as the integrator in pienar_calfe, read at the corner's MIM model.
XCR cr 0 cap_cmim w=63.72u l=63.72u
VCR cr 0 dc 0 ac 1

.csparam tstop={ramp+500u}
.csparam vhalf={vdd/2}

.control
ac lin 1 1k 1k
let cint = abs(imag(i(vcr)))/(2*pi*1e3)
let target = cint*0.5*32768
echo "target" > target.txt
echo "$&target" >> target.txt
echo "cint_pf = $&cint"

set wr_singlescale
set wr_vecnames
save v(vdd) v(done) i(vout) i(vdd) v(xdut.ready_a) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.iout_cal)
tran 100n $&tstop 0 2u
wrdata calib.txt v(vdd) v(done) i(vout) i(vdd) v(xdut.ready_a)
let code = (v(code4) gt vhalf)*16 + (v(code3) gt vhalf)*8 + (v(code2) gt vhalf)*4 + (v(code1) gt vhalf)*2 + (v(code0) gt vhalf)
let code_end = code[length(code)-1]
echo "code = $&code_end"
wrdata calib_code.txt v(xdut.iout_cal) code
.endc
.end
