* PIENAR stability bench: both self-biased loops probed at their mirror gate lines
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})

.include ../spice/pienar_core.spice
XCORE vdd vdd 0 vb vbn vbp vbpg vbc vbpi vbpig 0 vdd vdd vdd vdd vdd 0 ical iout vdd pienar_core
XSTART vdd 0 0 vdd vb vbn vbpg vbc vbpig ready porn pienar_startup
VCAL ical 0 0
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOOP INJECTION
* Each loop stays closed and is probed where its diode drives its gate line,
* with a series voltage and a shunt current injection (Tian). Both sources
* are zero at DC, so the transient and the AC run share one circuit.
VTR vbpg vbp dc 0 ac 0
ITR 0 vbp dc 0 ac 0
VTS vbpig vbpi dc 0 ac 0
ITS 0 vbpi dc 0 ac 0

* The off legs' switch nodes float at DC; a 1 TOhm shunt on every node
* (under 1 pA) holds them.
.option rshunt=1e12

.csparam vsupply={vdd}

.control
* SETTLED TRANSIENT
tran 100n 300u 0 1u
meas tran vb_early find v(vb) at=260u
meas tran vbn_early find v(vbn) at=260u
meas tran vbp_early find v(vbp) at=260u
meas tran vbc_early find v(vbc) at=260u
meas tran vbpi_early find v(vbpi) at=260u
meas tran is_early find i(vdd) at=260u
meas tran vb_late find v(vb) at=299u
meas tran vbn_late find v(vbn) at=299u
meas tran vbp_late find v(vbp) at=299u
meas tran vbc_late find v(vbc) at=299u
meas tran vbpi_late find v(vbpi) at=299u
meas tran is_late find i(vdd) at=299u
let is_early = -is_early
let is_late = -is_late
echo "v(vb) v(vbn) v(vbp) v(vbc) v(vbpi) isupply" > settled.txt
echo "$&vb_early $&vbn_early $&vbp_early $&vbc_early $&vbpi_early $&is_early" >> settled.txt
echo "$&vb_late $&vbn_late $&vbp_late $&vbc_late $&vbpi_late $&is_late" >> settled.txt

* OPERATING POINT
* A DC solve from zero lands on false states (V_B near 0.3 V at typ, near
* 1.0 V at slow) or fails, so the operating point is taken by transient
* alone, with the supply stepped on and 300 us to settle.
alter @vdd[pwl] = [ 0 $&vsupply 1 $&vsupply ]
optran 0 0 0 100n 300u 0
op
let isupply = -i(vdd)
echo "v(vb) v(vbn) v(vbp) v(vbc) v(vbpi) isupply" > operating.txt
echo "$&v(vb) $&v(vbn) $&v(vbp) $&v(vbc) $&v(vbpi) $&isupply" >> operating.txt

* LOOP TRANSFERS
* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv from the voltage injection and Ti
* from the current injection.
set wr_singlescale
set wr_vecnames

alter vtr ac = 1
ac dec 10 1 1g
let tv = -v(vbp)/v(vbpg)
set voltage_plot = $curplot
alter vtr ac = 0
alter itr ac = 1
ac dec 10 1 1g
let ti = (1 + i(vtr))/(-i(vtr))
let tv = {$voltage_plot}.tv
let rr = (tv*ti - 1)/(tv + ti + 2)
let re = real(rr)
let im = imag(rr)
wrdata loop_refloop.txt re im
alter itr ac = 0

alter vts ac = 1
ac dec 10 1 1g
let tv = -v(vbpi)/v(vbpig)
set voltage_plot = $curplot
alter vts ac = 0
alter its ac = 1
ac dec 10 1 1g
let ti = (1 + i(vts))/(-i(vts))
let tv = {$voltage_plot}.tv
let rr = (tv*ti - 1)/(tv + ti + 2)
let re = real(rr)
let im = imag(rr)
wrdata loop_isrc.txt re im
.endc
.end
