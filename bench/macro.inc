.include ../spice/pienar.spice
.include ../spice/pienar_core.spice
.include ../spice/pienar_sar.spice

* SUPPLY
* VDD feeds the analog blocks through VDDA, which reads their current apart;
* the macro's VDDD pin, for its kit cells, takes the supply directly.
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VDDA vdd vdda 0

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
* Driven through 1 kOhm, as from the SoC's always-on domain. Both stay low
* unless the including deck alters their waveforms.
VPD pds 0 pwl(0 0 1 0)
RPD pds pd 1k
VRECAL recals 0 pwl(0 0 1 0)
RRECAL recals recal 1k

XDUT vdda vdd 0 clk vref pd recal iout done code4 code3 code2 code1 code0 pienar

* TARGET CAPACITANCE
* Same geometry as the integrator in pienar_calfe, read at the corner's MIM model.
XCR cr 0 cap_cmim w=63.72u l=63.72u
VCR cr 0 dc 0 ac 1
