* PIENAR stability bench: both self-biased loops opened at their mirror gate lines
VDD vdd 0 dc {vdd}

.include ../spice/pienar_core.spice
XCORE vdd vdd 0 vb vbn vbp vbpg vbc vbpi vbpig 0 vdd vdd vdd vdd vdd 0 ical iout pienar_core
XSTART vdd 0 vb vbn vbpg vbc vbpig ready pienar_startup
VCAL ical 0 0
VOUT iout iout_d 0
XCON iout_d iout_d 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOOP BREAKS
* A huge inductor closes each loop at DC, so the operating point is the
* running one, and a huge capacitor injects the test signal on the gate side.
* Both breaks sit where a diode drives a gate line, so loading is negligible.
LREF vbp vbpg 1g
CREF vbpg injr 1g
VINR injr 0 dc 0 ac 0
LSRC vbpi vbpig 1g
CSRC vbpig injs 1g
VINS injs 0 dc 0 ac 0

* RUNNING STATE
* The operating point at typ landed on a false state with V_B near 0.3 V and
* 2 uA of supply current, and the off legs' switch nodes float at DC. A
* 1 TOhm shunt on every node (under 1 pA) and these hints bring typ and fast
* to the running state. A point that is not the running state fails the run.
.option rshunt=1e12
.nodeset v(vb)=0.47 v(vbp)={vdd-0.33} v(vbpg)={vdd-0.33} v(vbc)={vdd-0.5} v(vbpi)={vdd-0.26} v(vbpig)={vdd-0.26}

.control
* The loops are judged only at the running state.
op
let isupply = -i(vdd)
let isupply_na = isupply*1e9
echo "vb_v = $&v(vb)"
echo "isupply_na = $&isupply_na"
let vbop = v(vb)
if (vbop lt 0.35) or (vbop gt 0.7) or (isupply gt 1e-6) or (isupply lt 2e-7)
  echo "Error: the operating point is not the running state"
  quit 1
end

set wr_singlescale
set wr_vecnames

alter vinr ac = 1
ac dec 10 1 1g
let rr = -v(vbp)/v(vbpg)
let re = real(rr)
let im = imag(rr)
wrdata loop_refloop.txt re im

alter vinr ac = 0
alter vins ac = 1
ac dec 10 1 1g
let rr = -v(vbpi)/v(vbpig)
let re = real(rr)
let im = imag(rr)
wrdata loop_isrc.txt re im
.endc
.end
