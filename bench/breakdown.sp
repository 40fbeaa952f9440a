* PIENAR mismatch breakdown: untrimmed I_OUT at code 16, as the trim bench reads it
VDD vdd 0 pwl(0 0 10u {vdd})
.include core.inc

.control
* The codes count up exactly as in the trim bench, so code 16 is read after
* the same history, and the run stops there.
tran 1u 595u
meas tran current find i(vout) at=589u
let untrimmed = abs(current)*1e9
echo "untrimmed_na = $&untrimmed"
.endc
.end
