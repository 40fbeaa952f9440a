* Core of PIENAR for the core benches: both loops, start-up, ladder and the
* trimmed source, with the code on sources VC4 to VC0 and the half leg on.
.include ../spice/pienar_core.spice
XCORE vdd vdd 0 vb vbn vbp vbp vbc vbpi vbpi c4b c3b c2b c1b c0b vdd 0 ical iout vdd pienar_core
XSTART vdd 0 0 vdd vb vbn vbp vbc vbpi ready porn pienar_startup

* CODE
* The active-low bit sources count through the 32 codes, one every 20 us from
* 250 us on. The extracted core at slow settles about 120 us after the ramp,
* and codes read from 100 us on gave steps of 3.2 nA that were start-up. At
* fast a 10 us hold left bit 0's leg still rising when it was read.
* A run that needs one code alters them to constant levels. The 100 ns edges
* are as slow as a kit buffer's into the switch gates; 1 ns edges kicked VBC
* hard enough to stall the solver at ff.
VC0 c0b 0 pulse({vdd} 0 270u 100n 100n {20u-100n} 40u)
VC1 c1b 0 pulse({vdd} 0 290u 100n 100n {40u-100n} 80u)
VC2 c2b 0 pulse({vdd} 0 330u 100n 100n {80u-100n} 160u)
VC3 c3b 0 pulse({vdd} 0 410u 100n 100n {160u-100n} 320u)
VC4 c4b 0 pulse({vdd} 0 570u 100n 100n {320u-100n} 640u)

* LOADS
* IOUT_CAL sits at the integrator's reset level; IOUT feeds a consumer's NMOS diode.
VCAL ical 0 0
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TARGET CAPACITANCE
* Same geometry as the integrator in pienar_calfe, read at the corner's MIM model.
XCR cr 0 cap_cmim w=63.72u l=63.72u
VCR cr 0 dc 0 ac 1
