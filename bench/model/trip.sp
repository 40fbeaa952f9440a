PIENAR model bench: comparator trip point against VREF behind 10 kohm
* The bench inserts the corner's header and cells here.

.param tstep=4u nstep=41 tfire=3u thigh=400n tsample=3.9u
.param vref=0.5 vfirst=-10m vstep=0.5m
.csparam tstep={tstep}
.csparam nstep={nstep}
.csparam tfire={tfire}
.csparam thigh={thigh}
.csparam tsample={tsample}
.csparam vref={vref}
.csparam vfirst={vfirst}
.csparam vstep={vstep}
.csparam vsupply={vdd}

* SUPPLY
VDD vdd 0 {vdd}

* FIRE AND RESET DRIVE
* As in the calfe bench, the FIRE edges are written with a corner every 2 ns
* for 60 ns, since longer steps across a fire let PSP return NaN.
VFIRE fsrc 0 PWL(0 0 1 0)
VHOLD hold 0 {vdd}
RF fsrc fa 1k
XBF fire fa vdd 0 sg13g2_buf_1
RR hold ra 1k
XIR rst ra vdd 0 sg13g2_inv_1

* REFERENCE AND STAIRCASE
VREF vrefs 0 {vref}
RREF vrefs vref 10k
VSTAIR stair 0 PWL(0 {vref+vfirst} 1 {vref+vfirst})
RI stair int 100k

XCAL vdd 0 int vref rst fire cmp cmpb xb yb vdd pienar_calfe
XONE one cmp xb vdd 0 sg13g2_and2_1
XZERO zero cmpb yb vdd 0 sg13g2_and2_1

.control
* STAIRCASE
let stair = vector(4*nstep)
let k = 0
while k lt nstep
  let stair[4*k] = k*tstep
  let stair[4*k+1] = vref + vfirst + k*vstep
  let stair[4*k+2] = (k+1)*tstep - 20n
  let stair[4*k+3] = vref + vfirst + k*vstep
  let k = k + 1
end
alter @vstair[pwl] = stair

* FIRE PULSES
let corners = 31
let fire = vector(4*corners*nstep + 2)
let fire[0] = 0
let fire[1] = 0
let n = 2
let k = 0
while k lt nstep
  let j = 0
  while j lt corners
    let fire[n] = k*tstep + tfire + j*2n
    let fire[n+1] = vsupply * (j lt 10) * j/10 + vsupply * (j ge 10)
    let fire[n+2*corners] = k*tstep + tfire + thigh + j*2n
    let fire[n+2*corners+1] = vsupply - fire[n+1]
    let n = n + 2
    let j = j + 1
  end
  let n = n + 2*corners
  let k = k + 1
end
alter @vfire[pwl] = fire

let tstop = stair[4*nstep-2]
save v(int) v(cmp)
tran 10n $&tstop 0 100n

* DECISIONS
* One row a step: INT at the fire and the latched decision.
linearize v(int) v(cmp)
let dt = 10n
echo "int decision" > trip.txt
let k = 0
while k lt nstep
  let sample = floor((k*tstep + tsample)/dt + 0.5)
  let fired = floor((k*tstep + tfire)/dt + 0.5)
  let level = v(int)[fired]
  let high = v(cmp)[sample] gt vsupply/2
  echo "$&level $&high" >> trip.txt
  let k = k + 1
end
.endc
.end
