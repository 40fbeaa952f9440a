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

The core (refloop, ladder and isrc) is drawn in Magic, and every bench that
holds it simulates its extraction (Magic, capacitance only); start-up, the
calibration front end and the SAR's interface cells stay schematic with
their wire-load estimates. The extracted columns come from `.ci/run` on a
clean clone on 24 December 2026 (SIGNOFF OPEN for the macro, SIGNOFF PASS for
the core, 1,352 s of signoff and 1,393 s of CI on 8 cores). The schematic
column is the worst corner of the first circuit's whole `signoff run`, before
the core was drawn and while the drawn blocks still had wire-load estimates.
Corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff,
1.32 V, 70 C). Rows marked open are on the pending list with their reasons.

| Row | Limit | Schematic, worst | Extracted typ | slow | fast | Status |
|---|---|---|---|---|---|---|
| function_typ, 10 us ramp | within 5% | 1.35% | 1.39% | | | met |
| function, 10 us / 1 ms ramp | within 5% | 1.35% | 1.39 / -0.58% | 0.41 / 0.40% | 0.85 / 1.11% | met |
| cal_error, at 27 C | within 5% | 1.35% | 1.39% | 0.28% | 1.23% | met |
| cal_time, 10 us / 1 ms ramp | at most 400 us | 350 us | 350 / 129 us | 349 / 274 us | 320 / 59 us | met |
| power, calibrated | at most 1.2 uW | 0.51 uW | 0.51 uW | | | met |
| drift, 0 to 70 C (after the CI run, see below) | at most 800 ppm/C | 784 | 458 | 482 | 772 | met |
| line, 1.08 to 1.32 V | at most 2 %/V | 1.55 | 0.93 | 1.69 | 0.99 | met |
| trim_reach_low | at least 0 | 55.1% | 59.3% | 54.8% | 56.6% | met |
| trim_reach_high | at least 0 | 18.4% | 18.4% | 20.8% | 19.5% | met |
| trim_step | at most 2.5 nA | 2.25 | 2.05 | 2.23 | 2.27 | met |
| lv_sigma, 30 samples | at most 0.06 | 0.0606 | | 0.0742 | | open |
| lv_startup, 30 samples a ramp | at most 50 us | 99 us, 2 of 60 stall | | up to 148 us; 1 of 60 stalls | | open |
| startup, 10 us / 1 ms ramp | at most 50 us | 70 us | 104 / 6 us | 121 / 5 us | 57 / 4 us | open |
| stability | at least 45 deg | 180 | 180 | not measured | 180 | open |
| loop_gain, refloop / isrc | at most -3 dB | -2.49 / -12.1 dB | -2.49 / -11.4 dB | not measured | -3.35 / -10.7 dB | open |
| model, logic_*, flow_* | | | | | | not built |
| core_iout16 (core alone, project) | 75 to 135 nA | | 94.1 nA | 106.1 nA | 95.0 nA | met |
| r2_trip_r0 / r10k / r100k (project) | within 1 mV | 0.26 mV | 0.26 mV | | | met |
| cmp_offset, 3 sigma, 30 samples (project) | within 5 mV | 4.59 mV | 4.59 / -3.54 mV | | | met |
| cal_offset_high / low, VREF +-5 mV (project) | within 5% | 2.93% | 1.39 / -0.58% | 2.26 / 0.28% | 2.96 / -0.64% | met |
| cal_time_worst, 10 us / 1 ms ramp (project) | at most 400 us | | 356 / 155 us | 359 / 278 us | 350 / 85 us | met |
| ladder_beta (project) | at least 10 mV | 78 mV | 110 mV | 139 mV | 78 mV | met |
| ready_floor, 1 ms ramp (project) | at least 0 mV | -613 mV | -357 mV | -82 mV | -597 mV | open |
| ready_settled, 10 us / 1 ms ramp (project) | at most 0.2% | 9.3% | 31 / 1.4% | 47 / 1.5% | 4.8 / 3.1% | open |

The drift row comes from `signoff sim signoff/pienar.toml drift --corner
typ,slow,fast` after the drift bench was changed to read each temperature
285 us after the ramp; the CI run, which read at 135 us, gave 475, 531 and
770 ppm/C. The stretch rows are missed: drift_stretch (772 ppm/C at fast against 400)
and lv_sigma_stretch (0.0742 against 0.04). The coverage goal
trim_cover_high is -11.3 and open.

The drawn core passes the kit's DRC with no error and matches its schematic
in LVS; the project's own rule script finds no LU.b or wide-metal spacing
violation in it. The core takes 59,696 um^2 (280.4 by 212.9 um). The macro is
not drawn: the core, the two 6.1 pF MIMs (8,140 um^2) and the schematic-only
start-up, front end and SAR together need at least 67,836 um^2, because the
core as drawn does not fit under the MIMs.

![The drawn core](doc/pienar_core.png)

![V_INT and the trim code at typical](doc/calib_typ.png)

The plot is from `make calib` (typ, 10 us ramp): each window charges the
integrator from the output mirror, and the comparator's decision sets or
clears one bit, ending at code 20.

## Use

| Command | What it does |
|---|---|
| `make test` | builds the SAR for d_cosim and the drawn core, runs the project's own tests (Verilator SAR test, measurement and rule-script tests, mirror-array check, rule script on the core), then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the core (refloop, ladder, isrc) with layout/pienar_core.tcl in Magic and writes build/layout/pienar_core.gds |
| `make rules` | the project's own measure of two kit rules on that GDS, LU.b and wide-metal spacing (layout/check_rules.py) |
| `make mismatch-breakdown`, `make crossings`, `make trim-300` | sweeps outside CI: lv_sigma by device group, each block's bench at the corner crossings, the trim bench over 300 slow samples |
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
| spice/ | one block a file (pienar_refloop, pienar_startup, pienar_ladder, pienar_isrc, pienar_calfe), the drawn wiring cell pienar_core, the d_cosim SAR interface pienar_sar and the top pienar |
| layout/ | the Magic script of the drawn core and the rule script |
| rtl/ | the SAR and its d_cosim wrapper |
| bench/ | ngspice decks and the measurement script |
| signoff/ | the macro's configuration (kind models), the core's own configuration (kind analog: DRC, LVS, extraction, one row on the core alone), the copy of the locked limits, the pending list |
| doc/ | design review, design notes, the calibration plot |
| tests/ | SAR test bench, measurement and rule-script tests, their cases, the planted faults |
