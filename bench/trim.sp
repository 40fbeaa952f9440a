* PIENAR trim bench: I_OUT at every code and the target, from power-up
VDD vdd 0 pwl(0 0 10u {vdd})
.include core.inc

* MISMATCH PROBE
* The kit's mismatch models draw every device's width, so this device reads
* exactly 1 um only in a corner run. It comes last, so that its draw follows
* every draw of the core and leaves them as they were.
XPROBE 0 0 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.csparam vsupply={vdd}

.control
* TARGET
ac lin 1 1k 1k
let cint = abs(imag(i(vcr)))/(2*pi*1e3)
let target = cint*0.5*32768
echo "target" > target.txt
echo "$&target" >> target.txt
echo "cint_pf = $&cint"

* CORNER RUN OR SAMPLE
let sample = abs(@n.xprobe.nsg13_lv_nmos[w] - 1e-6) gt 1e-18
echo "sample" > mismatch.txt
echo "$&sample" >> mismatch.txt

* CODES
* A sample needs code 16 only, so it holds that code from power-up and reads
* it 295 us on, as the drift bench reads its code, instead of sweeping up to
* it. Steps are held to 0.5 us, because a slow sample stalled the solver at
* 26 us, in the start-up kicks, with the default limit; the same sample
* starts with it.
echo "code i(vout)" > trim.txt
if sample
  let low = 0
  let high = vsupply
  alter @vc4[pulse] = [ $&low $&low 0 1n 1n 1 2 ]
  alter @vc3[pulse] = [ $&high $&high 0 1n 1n 1 2 ]
  alter @vc2[pulse] = [ $&high $&high 0 1n 1n 1 2 ]
  alter @vc1[pulse] = [ $&high $&high 0 1n 1n 1 2 ]
  alter @vc0[pulse] = [ $&high $&high 0 1n 1n 1 2 ]
  tran 1u 300u 0 0.5u
  meas tran current find i(vout) at=295u
  let current = abs(current)
  echo "16 $&current" >> trim.txt
else
  tran 1u 900u 0 0.5u
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let tsample = 269u + 20u*$code
    meas tran current find i(vout) at=$&tsample
    let current = abs(current)
    echo "$code $&current" >> trim.txt
  end
end
.endc
.end
