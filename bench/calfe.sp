PIENAR calibration front end: comparator trip point against VREF, parasitic charge on INT

.param tstep=4u nstep=41 tfire=3u thigh=400n tsample=3.9u
.param vref=0.5 vfirst=-10m vstep=0.5m
.param trelease=1u tramp=2u tsettle=6u
.csparam tstep={tstep}
.csparam nstep={nstep}
.csparam tfire={tfire}
.csparam thigh={thigh}
.csparam tsample={tsample}
.csparam vref={vref}
.csparam vfirst={vfirst}
.csparam vstep={vstep}
.csparam tramp={tramp}
.csparam tsettle={tsettle}
.csparam vsupply={vdd}

* SUPPLY
VDD vdd 0 {vdd}

* FIRE AND RESET DRIVE
* The control section writes the FIRE pulses into VFIRE with a corner every
* 2 ns for 60 ns after each edge. Longer steps across a fire let Newton swing
* the nodes far enough for PSP to return NaN, and the run then stops with a
* timestep too small.
VFIRE fsrc 0 PWL(0 0 1 0)
VHOLD hold 0 {vdd}
RF0 fsrc fa0 1k
RF1 fsrc fa1 1k
RF2 fsrc fa2 1k
XBF0 fire0 fa0 vdd 0 sg13g2_buf_1
XBF1 fire1 fa1 vdd 0 sg13g2_buf_1
XBF2 fire2 fa2 vdd 0 sg13g2_buf_1
RR0 hold ra0 1k
RR1 hold ra1 1k
RR2 hold ra2 1k
XIR0 rst0 ra0 vdd 0 sg13g2_inv_1
XIR1 rst1 ra1 vdd 0 sg13g2_inv_1
XIR2 rst2 ra2 vdd 0 sg13g2_inv_1

* REFERENCE BEHIND 0, 10 K AND 100 KOHM
VREF vref_r0 0 {vref}
RREF1 vref_r0 vref_r10k 10k
RREF2 vref_r0 vref_r100k 100k

* INT STAIRCASE
* The staircase is written into VSTAIR by the control section. INT is fed
* through 100 kohm so that it floats during a decision, as it does on the
* output mirror.
VSTAIR stair 0 PWL(0 {vref+vfirst} 1 {vref+vfirst})
RI0 stair int_r0 100k
RI1 stair int_r10k 100k
RI2 stair int_r100k 100k

* TRIP POINT INSTANCES
XR0 vdd 0 int_r0 vref_r0 rst0 fire0 cmp_r0 cmpb_r0 xb_r0 yb_r0 vdd pienar_calfe
XR10K vdd 0 int_r10k vref_r10k rst1 fire1 cmp_r10k cmpb_r10k xb_r10k yb_r10k vdd pienar_calfe
XR100K vdd 0 int_r100k vref_r100k rst2 fire2 cmp_r100k cmpb_r100k xb_r100k yb_r100k vdd pienar_calfe
XONE0 one_r0 cmp_r0 xb_r0 vdd 0 sg13g2_and2_1
XZERO0 zero_r0 cmpb_r0 yb_r0 vdd 0 sg13g2_and2_1
XONE1 one_r10k cmp_r10k xb_r10k vdd 0 sg13g2_and2_1
XZERO1 zero_r10k cmpb_r10k yb_r10k vdd 0 sg13g2_and2_1
XONE2 one_r100k cmp_r100k xb_r100k vdd 0 sg13g2_and2_1
XZERO2 zero_r100k cmpb_r100k yb_r100k vdd 0 sg13g2_and2_1

* PARASITIC CHARGE INSTANCE
* The same ramp charges the block and a bare MIM of the integrator's geometry,
* and the difference of the two charges is the parasitic capacitance on INT.
VRST rsrc 0 PWL(0 0 {trelease} 0 {trelease+20n} {vdd})
RRP rsrc rap 1k
XIRP rst_par rap vdd 0 sg13g2_inv_1
RFP fap 0 1k
XBFP fire_par fap vdd 0 sg13g2_buf_1
VRAMP ramp 0 PWL(0 0 {tramp} 0 {tramp+2u} {vref})
VMPAR ramp mpar 0
RPAR mpar int_par 1k
VMMIM ramp mmim 0
RMIM mmim int_mim 1k
XPAR vdd 0 int_par vref_r0 rst_par fire_par cmp_par cmpb_par xb_par yb_par vdd pienar_calfe
XONEP one_par cmp_par xb_par vdd 0 sg13g2_and2_1
XZEROP zero_par cmpb_par yb_par vdd 0 sg13g2_and2_1
XMIM int_mim 0 cap_cmim w=63.72u l=63.72u

.control
set num_threads=1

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
save v(int_r0) v(int_r10k) v(int_r100k) v(cmp_r0) v(cmp_r10k) v(cmp_r100k) v(int_par) i(vmpar) i(vmmim)
tran 10n $&tstop 0 100n

* PARASITIC CAPACITANCE ON INT
* The charge is a trapezoid sum over the simulator's own time points, so that
* the short steps at each fire cancel instead of being sampled.
let points = length(time)
let early = time[0,points-2]
let late = time[1,points-1]
let ipar = i(vmpar) - i(vmmim)
let slice = (ipar[0,points-2] + ipar[1,points-1]) / 2 * (late - early)
let ramp = (early ge tramp) and (late le tsettle)
let charge = mean(slice * ramp) * (points - 1)
let vstart = v(int_par)[floor(mean(early lt tramp) * (points - 1))]
let vend = v(int_par)[floor(mean(late le tsettle) * (points - 1))]
let par_ff = charge / (vend - vstart) * 1e15
set par_ff = "$&par_ff"

* TRIP POINTS
linearize v(int_r0) v(int_r10k) v(int_r100k) v(cmp_r0) v(cmp_r10k) v(cmp_r100k)
let dt = 10n
foreach case r0 r10k r100k
  let first = -1
  let flips = 0
  let last = 0
  let k = 0
  while k lt nstep
    let sample = floor((k*tstep + tsample)/dt + 0.5)
    let high = v(cmp_$case)[sample] gt vsupply/2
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
    echo "Error: no single trip point for $case in the staircase"
    quit 1
  end
  let below = v(int_$case)[floor(((first-1)*tstep + tfire)/dt + 0.5)]
  let above = v(int_$case)[floor((first*tstep + tfire)/dt + 0.5)]
  let trip_$case = ((below + above)/2 - vref) * 1000
end

echo "trip_mv_r0 = $&trip_r0"
echo "trip_mv_r10k = $&trip_r10k"
echo "trip_mv_r100k = $&trip_r100k"
echo "par_ff = $par_ff"
.endc
.end
