* PIENAR loop-transfer bench: refloop broken at its mirror gate line
VDD vdd 0 dc {vdd}

XREF vdd 0 vb vbn vbp vbpg vbc vdd pienar_refloop

* FORCED CURRENT
* A copy of the mirror diode takes the forced current and sets the gate line.
* The source steps in log10 of the current, so the sweep runs 1 pA to 10 uA
* in equal ratios, from the top down because the lowest point fails to
* solve from zero at slow, and each point starts from the last.
XPF pf vbpg vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPFC vbpg vbc pf vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VLOG lg 0 dc -5
BFORCE vbpg 0 i=pow(10, v(lg))

* RETURNED CURRENT
* A cascoded copy of the diode branch, drain held at mid-rail.
XPR pr vbp vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRC ret vbc pr vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VRET ret 0 dc {vdd/2}

.control
set wr_singlescale
set wr_vecnames
dc vlog -5 -12 -0.02
let forced = 10^v(lg)
let returned = i(vret)
wrdata loop.txt forced returned v(vb)
.endc
.end
