* PIENAR line bench: I_OUT from 1.08 to 1.32 V at the code chosen at 27 C
VDD vdd 0 pwl(0 0 10u {vdd})
.include core.inc

* CORNER TEMPERATURE, READ BACK FROM THE SIMULATOR
BTEMP tnode 0 V=temper
RTEMP tnode 0 1k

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

* CORNER TEMPERATURE
* A transient of one step with the supply still at zero reads it cheaply.
tran 1u 1u
let tcorner = v(tnode)[0]
set tcornerv = "$&tcorner"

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

* SUPPLY STEPS, AT THE CORNER TEMPERATURE
* The supply steps from 1.08 to 1.32 V in 40 mV, each over 5 us and held
* for 95 us, several loop time constants, after 190 us at 1.08 V for the
* start-up; each point is read at the end of its hold. Faster steps stalled
* the solver at ff.
option temp=$tcornerv
let line = vector(30)
let line[0] = 0
let line[1] = 0
let line[2] = 10u
let line[3] = 1.08
let n = 4
let k = 1
while k lt 7
  let line[n] = 100u + 100u*k
  let line[n+1] = 1.08 + 0.04*(k-1)
  let line[n+2] = 100u + 100u*k + 5u
  let line[n+3] = 1.08 + 0.04*k
  let n = n + 4
  let k = k + 1
end
let line[n] = 800u
let line[n+1] = 1.32
alter @vdd[pwl] = line
tran 1u 800u
echo "vdd i(vout)" > line.txt
foreach step 0 1 2 3 4 5 6
  let tsample = 199u + 100u*$step
  let supply = 1.08 + 0.04*$step
  meas tran current find i(vout) at=$&tsample
  let current = abs(current)
  echo "$&supply $&current" >> line.txt
end
.endc
.end
