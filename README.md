# PIENAR

PIENAR is a self-trimming 100 nA current reference hard macro on IHP SG13G2
for the always-on blocks of micro-power sensor-node SoCs. A subthreshold
threshold-voltage reference loop biases a MOS resistor MR in deep triode, and
a tapped subthreshold ladder puts V_DSR = alpha*T + beta across it, so that
the current's temperature coefficient crosses zero near 27 C. At power-up a
5-bit SAR trims the output mirror until I_OUT charges a 6.1 pF MIM integrator
to the 0.5 V reference in one period of the 32.768 kHz clock
(I = C*V/T = 99.94 nA at the typical capacitance), then holds the code.

```
            VDD
   +---------+----------+-----------------------------+
   |         |          |                             |
 refloop --VB,VBP,VBC-- isrc (M1 M2 MR loop; output mirror: base, 5 binary legs, half leg)
   |   ^        ^            | IOUT_CAL              IOUT --> consumer
 startup     ladder <--VSR   v                         ^
   |  ready             calfe: 6.1 pF integrator, reset, StrongARM, latch
   |                          ^ VREF, with its own 6.1 pF    ^ rst, fire
   v                          | cmp                           |
  SAR (rtl/pienar_sar.sv) <---+-------------------------------+---- CLK (32.768 kHz)
   |  code[4:0], done --> isrc
   +--> DONE, CODE[4:0]
```

## Results

All figures are from the schematic netlists (no layout is drawn yet), from
one whole `signoff run signoff/pienar.toml` on 24 December 2026 (664 s wall
on 8 cores), except the stability rows, which come from
`signoff sim signoff/pienar.toml stability --corner typ,slow,fast` after the
stability bench's last change. `.ci/run` on a clean clone of the same
sources then gave the same figures (signoff 690 s, all of CI 712 s, ending in
SIGNOFF OPEN). Corners are typ (tt, 1.2 V, 27 C), slow (ss,
1.08 V, 0 C) and fast (ff, 1.32 V, 70 C). Rows marked open are on the
pending list with their reasons.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| function_typ, calibration error, 10 us ramp | within 5% | 1.35% (code 20, 101.3 nA) | | | met |
| function, calibration error, 10 us / 1 ms ramp | within 5% | 1.35 / 1.34% | 0.38 / 0.38% | 0.88 / 0.98% | met |
| cal_error, at 27 C | within 5% | 1.35% | 0.25% | 1.19% | met |
| cal_time, 10 us / 1 ms ramp | at most 400 us | 350 / 130 us | 349 / 274 us | 320 / 59 us | met |
| power, calibrated | at most 1.2 uW | 0.51 uW | | | met |
| drift, 0 to 70 C | at most 800 ppm/C | 459 | 486 | 784 | met |
| line, 1.08 to 1.32 V | at most 2 %/V | 0.88 | 1.55 | 1.23 | met |
| trim_reach_low | at least 0 | 59.5% | 55.1% | 56.6% | met |
| trim_reach_high | at least 0 | 18.4% | 20.8% | 19.5% | met |
| trim_step | at most 2.5 nA | 2.03 | 2.25 | 2.21 | met |
| lv_sigma, 30 samples | at most 0.06 | | 0.0606 | | open |
| lv_startup, 30 samples a ramp | at most 50 us | | up to 99 us; 2 of 60 runs stall | | open |
| startup, 10 us / 1 ms ramp | at most 50 us | 67 / 0 us | 70 / 0 us | 30 / 0 us | open |
| stability | at least 45 deg | 180 | not measured | 180 | open |
| loop_gain, refloop / isrc | at most -3 dB | -2.49 / -12.1 | not measured | -3.35 / -10.6 | open |
| model, logic_*, flow_* | | | | | not built |
| r2_trip_r0 / r10k / r100k (project) | within 1 mV | 0.26 / 0.26 / 0.26 mV | | | met |
| cmp_offset, 3 sigma, 30 samples (project) | at most 5 mV | 4.59 mV | | | met |
| cal_offset_high / low, VREF +-5 mV (project) | within 5% | 1.35 / -0.61% | 2.24 / 0.25% | 2.93 / -0.67% | met |
| ladder_beta (project) | at least 10 mV | 110 | 139 | 78 | met |
| ready_floor, 1 ms ramp (project) | at least 0 mV | -357 | -81 | -613 | open |
| ready_settled, 10 us / 1 ms ramp (project) | at most 0.2% | 9.3 / 0.43% | 9.2 / 0.76% | 0.83 / 0.98% | open |

The stretch rows are missed: drift_stretch (784 ppm/C at fast against 400)
and lv_sigma_stretch (0.0606 against 0.04). The coverage goal
trim_cover_high is -5.8 and open.

![V_INT and the trim code at typical](doc/calib_typ.png)

The plot is from `make calib` (typ, 10 us ramp): each window charges the
integrator from the output mirror, and the comparator's decision sets or
clears one bit, ending at code 20.

## Use

| Command | What it does |
|---|---|
| `make test` | builds the SAR for d_cosim, runs the project's own tests (Verilator SAR test, measurement-script tests, mirror-array check), then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make calib` | the whole macro calibrating at typical on the 10 us ramp; prints the code and I_OUT and writes doc/calib_typ.png (V_INT and the code against time; needs matplotlib) |

`signoff` is a tool that the project needs and does not ship; it is on the
machines this project runs on. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending, which `make test` prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 70 C |
| CLK | input | 32.768 kHz clock with a high fraction of 40 to 60%, through kit inverters at the pin |
| VREF | input | 0.5 V calibration reference, decoupled on the macro by 6.1 pF |
| IOUT | output | trimmed current, sourced from VDD into a consumer's NMOS diode at 0.2 to 0.7 V; zero until DONE |
| DONE | output | high once the code is held |
| CODE[4:0] | output | trim code, for test; 0 or 31 means the target was at or beyond the trim range (VREF absent gives 0) |

CLK and VREF must come from sources that need no current from IOUT, because
IOUT is zero until DONE, and both must be valid before `ready` rises, which on
a slow supply ramp can be below 1.08 V.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (pienar_refloop, pienar_startup, pienar_ladder, pienar_isrc, pienar_calfe), the d_cosim SAR interface pienar_sar and the top pienar |
| rtl/ | the SAR and its d_cosim wrapper |
| bench/ | ngspice decks and the measurement script |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| doc/ | design review, design notes, the calibration plot |
| tests/ | SAR test bench, measurement tests, their cases |
