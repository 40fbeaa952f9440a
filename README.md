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
their wire-load estimates. The extracted columns come from a whole
`signoff run signoff/pienar.toml` of the working tree on 24 December 2026,
after refloop's redesign; core_iout16 comes from `signoff run
signoff/pienar_core.toml` on the same tree. `.ci/run` on a clean clone of
that commit then gave the same table, SIGNOFF OPEN for the macro and
SIGNOFF PASS for the core, in 1,768 s of signoff and 1,809 s of CI on 8
cores, just over the 30 minutes aimed at. The first-circuit column is the
worst corner of the extracted core with the first refloop (gate diode at VSS)
in the clean-clone CI run before this round. Corners are typ (tt, 1.2 V,
27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C). Rows marked open
are on the pending list with their reasons.

| Row | Limit | First circuit, worst | Extracted typ | slow | fast | Status |
|---|---|---|---|---|---|---|
| function_typ, 10 us ramp | within 5% | 1.39% | 0.69% | | | met |
| function, 10 us / 1 ms ramp | within 5% | 1.39% | 0.69 / 0.68% | 1.81 / 1.80% | 0.88 / 1.08% | met |
| cal_error, at 27 C | within 5% | 1.39% | 0.69% | 1.87% | 1.02% | met |
| cal_time, 10 us / 1 ms ramp | at most 400 us | 350 us | 350 / 189 us | 379 / 305 us | 350 / 59 us | met |
| power, calibrated | at most 1.2 uW | 0.51 uW | 0.61 uW | | | met |
| drift, 0 to 70 C | at most 800 ppm/C | 772 | 655 | 498 | 330 | met |
| line, 1.08 to 1.32 V | at most 2 %/V | 1.69 | 0.75 | 1.44 | 0.36 | met |
| trim_reach_low | at least 0 | 54.8% | 27.6% | 26.3% | 27.0% | met |
| trim_reach_high | at least 0 | 18.4% | 29.3% | 30.0% | 29.4% | met |
| trim_step | at most 2.5 nA | 2.27 | 2.16 | 2.30 | 2.39 | met |
| lv_sigma, 30 samples | at most 0.06 | 0.0742 | | 0.0565 | | met |
| lv_startup, 30 samples a ramp | at most 50 us | 148 us; 1 of 60 stalls | | at most 30.1 us; all 60 finish | | met |
| startup, 10 us / 1 ms ramp | at most 50 us | 121 us | 25.1 / 0.9 us | 28.9 / 0.7 us | 26.6 / 2.5 us | met |
| stability | at least 45 deg | 180, slow not measured | 180 | 180 | 180 | met |
| loop_gain, refloop / isrc | at most -3 dB | -2.49 dB, slow not measured | -7.4 / -12.2 dB | -7.1 / -15.2 dB | -8.7 / -10.6 dB | met |
| model, logic_*, flow_* | | | | | | not built |
| core_iout16 (core alone, project) | 75 to 135 nA | 106.1 nA | 111.2 nA | 123.3 nA | 107.4 nA | met |
| r2_trip_r0 / r10k / r100k (project) | within 1 mV | 0.26 mV | 0.26 mV | | | met |
| cmp_offset, 3 sigma, 30 samples (project) | within 5 mV | 4.59 mV | 4.59 / -3.54 mV | | | met |
| cal_offset_high / low, VREF +-5 mV (project) | within 5% | 2.96% | 2.76 / 0.69% | 1.87 / -0.18% | 2.89 / 1.02% | met |
| cal_time_worst, 10 us / 1 ms ramp (project) | at most 400 us | 359 us | 374 / 197 us | 389 / 318 us | 367 / 87 us | met |
| refloop_equilibria (project) | exactly 1 | | 1 | 1 | 1 | met |
| ladder_beta (project) | at least 10 mV | 78 mV | 110 mV | 142 mV | 77 mV | met |
| ready_floor, 1 ms ramp (project) | at least 0 mV | -597 mV | -306 mV | -39 mV | -592 mV | open |
| ready_settled, 10 us / 1 ms ramp (project) | at most 0.2% | 47% | 0.015 / 1.41% | 0.009 / 1.15% | 0.11 / 2.53% | open |
| ready_settled_samples, 30 slow samples, 10 us (project) | at most 0.2% | | | at most 0.013% | | met |

The goals trim_cover_low and trim_cover_high are +3.7 and +6.7. The stretch
rows are missed: drift_stretch (655 ppm/C at typ against 400) and
lv_sigma_stretch (0.0565 against 0.04). ready_floor and ready_settled miss
on the 1 ms ramp only: while the supply rises, the loops run 0.5 to 1.3%
above their settled current at the same supply (design notes, ramp pumping).
`make trim-300` gives a sigma/mean of 0.0497 over 299 slow samples (one
sample stalls the solver during start-up), and `make crossings` shows that
the trim range reaches only 3.4% below the target with the ss MOS and the bcs
MIM, and 13.7% above it with the ff MOS and the wcs MIM; both are in the
design notes and on the pending list.

The drawn core passes the kit's DRC with no error and matches its schematic
in LVS; the project's own rule script finds no LU.b or wide-metal spacing
violation in it. The core takes 92,195 um^2 (395.0 by 233.4 um); its long
V_B row, which holds refloop's gate diode and resistor units beside MR,
sets the width. The macro is not drawn.

![The drawn core](doc/pienar_core.png)

![V_INT and the trim code at typical](doc/calib_typ.png)

The plot is from `make calib` (typ, 10 us ramp): each window charges the
integrator from the output mirror, and the comparator's decision sets or
clears one bit. The plot was made with the first refloop and the 32-unit
base leg, which ended at code 20; the design now ends at code 11 at typ.

## Use

| Command | What it does |
|---|---|
| `make test` | builds the SAR for d_cosim and the drawn core, runs the project's own tests (Verilator SAR test, measurement and rule-script tests, mirror-array check, rule script on the core), then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the core (refloop, ladder, isrc) with layout/pienar_core.tcl in Magic and writes build/layout/pienar_core.gds |
| `make plot-core` | renders that GDS to doc/pienar_core.png with KLayout (layout/plot_core.py) |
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
