PIENAR comparator trip point and integrator reset, one front end with VREF driven directly

.param tstep=4u tfire=3u thigh=400n tsample=3.9u
.param vref=0.5 vfirst=-10m vcoarse=2m ncoarse=11 vfine=0.5m treset=2u
.csparam tstep={tstep}
.csparam tfire={tfire}
.csparam thigh={thigh}
.csparam tsample={tsample}
.csparam vref={vref}
.csparam vfirst={vfirst}
.csparam vcoarse={vcoarse}
.csparam ncoarse={ncoarse}
.csparam vfine={vfine}
.csparam treset={treset}
.csparam vsupply={vdd}

* SUPPLY
VDD vdd 0 {vdd}

* FIRE AND RESET DRIVE
* The control section writes the FIRE pulses into VFIRE with a corner every
* 2 ns for 60 ns after each edge, as in the calfe bench. VHOLD keeps RST low
* until the fine pass has decided, then raises it for the reset check.
VFIRE fsrc 0 PWL(0 0 1 0)
VHOLD hold 0 PWL(0 {vdd} 1 {vdd})
RF fsrc fa 1k
XBF fire fa vdd 0 sg13g2_buf_1
RR hold ra 1k
XIR rst ra vdd 0 sg13g2_inv_1

* REFERENCE AND INT STAIRCASE
* INT is fed through 100 kohm so that it floats during a decision, as it does
* on the output mirror.
VREF vref 0 {vref}
VSTAIR stair 0 PWL(0 {vref+vfirst} 1 {vref+vfirst})
RI stair int 100k

* FRONT END
XFE vdd 0 int vref rst fire cmp cmpb xb yb vdd pienar_calfe
XONE one cmp xb vdd 0 sg13g2_and2_1
XZERO zero cmpb yb vdd 0 sg13g2_and2_1

.control
* COARSE THEN FINE
* The coarse pass brackets the trip point in 2 mV steps from 10 mV below VREF.
* The fine pass then climbs that bracket in 0.5 mV steps from its low end,
* with the step timing of the calfe bench, so it meets the same levels after
* the same history as that bench's 41-step staircase and finds the same trip
* point with 16 decisions instead of 41.
let corners = 31
set bracket = 0
foreach pass coarse fine
  setplot const
  if $bracket eq 0
    let nstep = ncoarse
    let vstart = vref + vfirst
    let vdelta = vcoarse
  else
    let nstep = vcoarse/vfine + 1
    let vstart = vref + vfirst + ($bracket - 1)*vcoarse
    let vdelta = vfine
  end
  set nstep = "$&nstep"

  * STAIRCASE
  let stair = vector(4*nstep)
  let k = 0
  while k lt nstep
    let stair[4*k] = k*tstep
    let stair[4*k+1] = vstart + k*vdelta
    let stair[4*k+2] = (k+1)*tstep - 20n
    let stair[4*k+3] = vstart + k*vdelta
    let k = k + 1
  end
  alter @vstair[pwl] = stair

  * FIRE PULSES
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

  * RESET CHECK
  * After the fine pass, RST rises with FIRE low and holds INT against the
  * 100 kohm feed, which gives the on resistance of the reset stack.
  let tend = nstep*tstep
  if $bracket ne 0
    let hold = vector(6)
    let hold[0] = 0
    let hold[1] = vsupply
    let hold[2] = tend
    let hold[3] = vsupply
    let hold[4] = tend + 20n
    let hold[5] = 0
    alter @vhold[pwl] = hold
    let tend = tend + treset
  end
  set tend = "$&tend"

  save v(int) v(cmp) v(stair)
  tran 10n $tend 0 100n

  * TRIP POINT
  linearize v(int) v(cmp) v(stair)
  let dt = 10n
  let first = -1
  let flips = 0
  let last = 0
  let k = 0
  while k lt $nstep
    let sample = floor((k*tstep + tsample)/dt + 0.5)
    let high = v(cmp)[sample] gt vsupply/2
    if high ne last
      let flips = flips + 1
    end
    if high and (first lt 0)
      let first = k
    end
    let last = high
    let k = k + 1
  end
  if (flips ne 1) or (first lt 1)
    echo "Error: no single trip point in the $pass staircase"
    quit 1
  end
  if $bracket eq 0
    set bracket = "$&first"
  else
    let below = v(int)[floor(((first-1)*tstep + tfire)/dt + 0.5)]
    let above = v(int)[floor((first*tstep + tfire)/dt + 0.5)]
    let trip = ((below + above)/2 - vref) * 1000
    let points = length(v(int))
    let held = v(int)[points - 2]
    let feed = v(stair)[points - 2]
    let gap = feed - held
    if gap lt 1e-9
      let gap = 1e-9
    end
    let reset = 100 * held / gap
  end
end

echo "trip_mv = $&trip"
echo "reset_kohm = $&reset"
.endc
.end
