* Core of PIENAR for the core benches: both loops, start-up, ladder and the
* trimmed source, with the code on sources C4 to C0 and the half leg on.
XREF vdd 0 vb vbn vbp vbp vbc pienar_refloop
XSTART vdd 0 vb vbn vbp vbc vbpi ready pienar_startup
XLAD vdd 0 vbp vbc vsr pienar_ladder
XSRC vdd 0 vb vbc vsr vbpi vbpi c4 c3 c2 c1 c0 vdd 0 ical iout pienar_isrc

* CODE
* The bit sources count through the 32 codes, one every 10 us from 100 us on.
* A run that needs one code alters them to constant levels.
VC0 c0 0 pulse(0 {vdd} 110u 1n 1n {10u-1n} 20u)
VC1 c1 0 pulse(0 {vdd} 120u 1n 1n {20u-1n} 40u)
VC2 c2 0 pulse(0 {vdd} 140u 1n 1n {40u-1n} 80u)
VC3 c3 0 pulse(0 {vdd} 180u 1n 1n {80u-1n} 160u)
VC4 c4 0 pulse(0 {vdd} 260u 1n 1n {160u-1n} 320u)

* LOADS
* IOUT_CAL sits at the integrator's reset level; IOUT feeds a consumer's NMOS diode.
VCAL ical 0 0
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TARGET CAPACITANCE
* Same geometry as the integrator in pienar_calfe, read at the corner's MIM model.
XCR cr 0 cap_cmim w=63.72u l=63.72u
VCR cr 0 dc 0 ac 1
