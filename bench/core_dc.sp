* PIENAR core DC bench: trim codes, drift, line and the ladder tap
VDD vdd 0 dc {vdd}
.include core.inc

.csparam vsupply={vdd}

* CORNER TEMPERATURE, READ BACK FROM THE SIMULATOR
BTEMP tnode 0 V=temper
RTEMP tnode 0 1k

.control
* TARGET
ac lin 1 1k 1k
let cint = abs(imag(i(vcr)))/(2*pi*1e3)
let target = cint*0.5*32768
echo "target" > target.txt
echo "$&target" >> target.txt
echo "cint_pf = $&cint"
set targetv = "$&target"

* TRIM, AT THE CORNER
op
let tcorner = v(tnode)
echo "code i(vout)" > trim.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($code/16)
  let bit3 = floor(($code - 16*bit4)/8)
  let bit2 = floor(($code - 16*bit4 - 8*bit3)/4)
  let bit1 = floor(($code - 16*bit4 - 8*bit3 - 4*bit2)/2)
  let bit0 = $code - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
  let level4 = bit4*vsupply
  let level3 = bit3*vsupply
  let level2 = bit2*vsupply
  let level1 = bit1*vsupply
  let level0 = bit0*vsupply
  alter vc4 dc = $&level4
  alter vc3 dc = $&level3
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  op
  let current = abs(i(vout))
  echo "$code $&current" >> trim.txt
end

* CODE AT 27 C
* The SAR keeps the largest code below the target, then adds the half leg.
option temp=27
set chosen = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($code/16)
  let bit3 = floor(($code - 16*bit4)/8)
  let bit2 = floor(($code - 16*bit4 - 8*bit3)/4)
  let bit1 = floor(($code - 16*bit4 - 8*bit3 - 4*bit2)/2)
  let bit0 = $code - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
  let level4 = bit4*vsupply
  let level3 = bit3*vsupply
  let level2 = bit2*vsupply
  let level1 = bit1*vsupply
  let level0 = bit0*vsupply
  alter vc4 dc = $&level4
  alter vc3 dc = $&level3
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  op
  let current = abs(i(vout))
  if current < $targetv
    set chosen = $code
  end
end
set code = $chosen
  let bit4 = floor($code/16)
  let bit3 = floor(($code - 16*bit4)/8)
  let bit2 = floor(($code - 16*bit4 - 8*bit3)/4)
  let bit1 = floor(($code - 16*bit4 - 8*bit3 - 4*bit2)/2)
  let bit0 = $code - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
  let level4 = bit4*vsupply
  let level3 = bit3*vsupply
  let level2 = bit2*vsupply
  let level1 = bit1*vsupply
  let level0 = bit0*vsupply
  alter vc4 dc = $&level4
  alter vc3 dc = $&level3
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
echo "trim_code = $chosen"

* DRIFT
echo "temp i(vout)" > drift.txt
echo "temp v(vsr)" > ladder.txt
foreach degrees 0 10 20 27 30 40 50 60 70
  option temp=$degrees
  op
  let current = abs(i(vout))
  let tap = v(vsr)
  echo "$degrees $&current" >> drift.txt
  echo "$degrees $&tap" >> ladder.txt
end

* LINE, AT THE CORNER TEMPERATURE
option temp=$&tcorner
echo "vdd i(vout)" > line.txt
foreach supply 1.08 1.12 1.16 1.20 1.24 1.28 1.32
  alter vdd dc = $supply
  op
  let current = abs(i(vout))
  echo "$supply $&current" >> line.txt
end
.endc
.end
