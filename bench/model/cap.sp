PIENAR model bench: capacitance on the integrator node
* The bench inserts the corner's header and cells here.

* The front end as it integrates: reset off, comparator precharged, INT at
* the middle of its swing.
VDD vdd 0 {vdd}
VINT int 0 dc 0.25 ac 1
VREF vref 0 0.5
VRST rst 0 0
VFIRE fire 0 0
XCAL vdd 0 int vref rst fire cmp cmpb xb yb vdd pienar_calfe
XONE one cmp xb vdd 0 sg13g2_and2_1
XZERO zero cmpb yb vdd 0 sg13g2_and2_1

.control
ac lin 1 1k 1k
let cint = abs(imag(i(vint)))/(2*pi*1e3)
echo "capacitance" > cap.txt
echo "$&cint" >> cap.txt
.endc
.end
