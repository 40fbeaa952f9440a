* PIENAR drift bench: I_OUT and the ladder tap from 0 to 70 C at the code chosen at 27 C
VDD vdd 0 pwl(0 0 10u {vdd})
.include core.inc

.csparam vsupply={vdd}

.control
* Every transient starts from a dead supply, so the loops come up through
* their own start-up and never from a DC solution, which can land on an
* unstable high-current point at ss and 0 C.

* TARGET
ac lin 1 1k 1k
let cint = abs(imag(i(vcr)))/(2*pi*1e3)
let target = cint*0.5*32768
set targetv = "$&target"

* CODE AT 27 C
* The SAR keeps the largest code below the target, then adds the half leg.
option temp=27
tran 1u 900u
set chosen = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tsample = 269u + 20u*$code
  meas tran current find i(vout) at=$&tsample
  if abs(current) < $targetv
    set chosen = $code
  end
end
echo "trim_code = $chosen"
let bit4 = floor($chosen/16)
let bit3 = floor(($chosen - 16*bit4)/8)
let bit2 = floor(($chosen - 16*bit4 - 8*bit3)/4)
let bit1 = floor(($chosen - 16*bit4 - 8*bit3 - 4*bit2)/2)
let bit0 = $chosen - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
let level4 = (1 - bit4)*vsupply
let level3 = (1 - bit3)*vsupply
let level2 = (1 - bit2)*vsupply
let level1 = (1 - bit1)*vsupply
let level0 = (1 - bit0)*vsupply
alter @vc4[pulse] = [ $&level4 $&level4 0 1n 1n 1 2 ]
alter @vc3[pulse] = [ $&level3 $&level3 0 1n 1n 1 2 ]
alter @vc2[pulse] = [ $&level2 $&level2 0 1n 1n 1 2 ]
alter @vc1[pulse] = [ $&level1 $&level1 0 1n 1n 1 2 ]
alter @vc0[pulse] = [ $&level0 $&level0 0 1n 1n 1 2 ]

* TEMPERATURE SWEEP
* Read 285 us after the ramp, because the extracted core at slow is still
* about 1% off 120 us after it.
echo "temp i(vout)" > drift.txt
echo "temp v(vsr)" > ladder.txt
foreach degrees 0 10 20 27 30 40 50 60 70
  option temp=$degrees
  tran 1u 300u
  meas tran current find i(vout) at=295u
  meas tran tap find v(xcore.vsr) at=295u
  let current = abs(current)
  echo "$degrees $&current" >> drift.txt
  echo "$degrees $&tap" >> ladder.txt
end
.endc
.end
