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

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 70 C; VDD feeds the analog blocks |
| VDDD | supply | the kit cells at the pins and of the SAR's interface; tied to VDD on the SoC, a pin of its own so that the analog blocks' current reads apart |
| CLK | input | 32.768 kHz, high fraction 40 to 60%, through a kit NOR2 at the pin that PD holds |
| VREF | input | 0.5 V calibration reference, decoupled on the macro by 6.1 pF |
| PD | input | high: power-down; driven from the always-on domain, never floating |
| RECAL | input | sampled at the first CLK edge after a wake's `ready`: high searches again, low keeps the held code; no effect at power-up |
| IOUT | output | trimmed current into a consumer's NMOS diode at 0.2 to 0.7 V; zero until DONE and in power-down |
| DONE | output | high once the code is held and the current is on IOUT |
| CODE[4:0] | output | the trial code during a search, the held code otherwise |

CLK and VREF must come from sources that need no current from IOUT and must
be valid before `ready` rises inside the macro, which on a slow ramp happens
below 1.08 V. After PD falls, CLK must run within 10 us, and for a RECAL wake
VREF must be settled to 0.5 mV by 70 us (datasheet, power-down and wake-up).

## Results

The core (refloop, ladder and isrc) is drawn in Magic, and every bench that
holds it simulates its extraction (Magic, capacitance only); start-up, the
calibration front end and the SAR's interface cells stay schematic with
their wire-load estimates (signoff labels every macro row "on the
schematic" all the same). The figures come from `.ci/run` on a clean clone
of commit d28245b on 25 December 2026, with an empty HOME, which ran
`make calib` and then `signoff run` on both configurations, four runs at
once: SIGNOFF OPEN for the macro, with only the rows of the pending list
missed, and SIGNOFF PASS for the core. That run took 1,826 s of wall time
and 6,530 s of CPU on 8 cores. The first-circuit column is the worst corner of the extracted core
with the first refloop (gate diode at VSS). Corners are typ (tt, 1.2 V,
27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C). Rows marked open
are on the pending list with their reasons. The logic and flow rows are
judged at typ only, because their benches simulate no corner of the kit;
the flow times the routed SAR at the slow and fast Liberty corners itself.

| Row | Limit | First circuit, worst | Extracted typ | slow | fast | Status |
|---|---|---|---|---|---|---|
| function_typ, 10 us ramp | within 5% | 1.39% | 0.56% | | | met |
| function, 10 us / 1 ms ramp | within 5% | 1.39% | 0.56 / 0.56% | -0.29 / -0.30% | 0.52 / 0.90% | met |
| cal_error, at 27 C | within 5% | 1.39% | 0.56% | -0.25% | 0.75% | met |
| cal_time, 10 us / 1 ms ramp | at most 400 us | 350 us | 289 / 99 us | 288 / 213 us | 259 / -33 us | met |
| power, calibrated | at most 1.2 uW | 0.51 uW | 0.61 uW | | | met |
| drift, 0 to 70 C | at most 800 ppm/C | 772 | 665 | 502 | 324 | met |
| line, 1.08 to 1.32 V | at most 2 %/V | 1.69 | 0.76 | 1.46 | 0.43 | met |
| trim_reach_low | at least 0 | 54.8% | 27.8% | 26.4% | 27.4% | met |
| trim_reach_high | at least 0 | 18.4% | 29.2% | 30.0% | 29.1% | met |
| trim_step | at most 2.5 nA | 2.27 | 2.16 | 2.30 | 2.39 | met |
| lv_sigma, 30 samples | at most 0.06 | 0.0742 | | 0.0540 | | met |
| lv_startup, 30 samples a ramp | at most 50 us | 148 us; 1 of 60 stalls | | at most 35.4 us; all 60 finish | | met |
| startup, 10 us / 1 ms ramp | at most 50 us | 121 us | 23.4 / 1.7 us | 29.2 / 0.0 us | 27.9 / 2.2 us | met |
| stability | at least 45 deg | 180, slow not measured | 180 | 180 | 180 | met |
| loop_gain, refloop / isrc | at most -3 dB | -2.49 dB, slow not measured | -7.1 / -12.2 dB | -6.9 / -15.2 dB | -8.3 / -10.6 dB | met |
| model, real-number model against transistors | within 3% | | +0.03% | +0.37% | +0.15% | met |
| logic_bench / logic_cases / logic_reset | 0 / at least 32 / 0 | | 0 / 235 / 0 | | | met |
| flow_slack_slow / flow_slack_fast / flow_violations | at least 0 / at least 0 / 0 | | 0.379 / 0.101 ns / 0 | | | met |
| core_iout16 (core alone, project) | 75 to 135 nA | 106.1 nA | 111.1 nA | 123.3 nA | 107.4 nA | met |
| r2_trip_r0 / r10k / r100k (project) | within 1 mV | 0.26 mV | 0.26 mV | | | met |
| cmp_offset, 3 sigma, 30 samples (project) | within 5 mV | 4.59 mV | 4.48 / -3.70 mV | | | met |
| int_reset, reset stack (project) | at most 100 kOhm | | 4.95 kOhm | 6.68 kOhm | 4.60 kOhm | met |
| cal_offset_high / low, VREF +-5 mV (project) | within 5% | 2.96% | 2.63 / 0.56% | 1.81 / -0.25% | 2.62 / 0.75% | met |
| cal_time_worst, 10 us / 1 ms ramp (project) | at most 400 us | 359 us | 300 / 103 us | 306 / 231 us | 290 / -14 us | met |
| cal_time_margin, the same figure (project) | at most 320 us | | 300 / 103 us | 306 / 231 us | 290 / -14 us | met |
| refloop_equilibria (project) | exactly 1 | | 1 | 1 | 1 | met |
| ladder_beta (project) | at least 10 mV | 78 mV | 110 mV | 142 mV | 77 mV | met |
| ready_floor, 1 ms ramp (project) | at least 0 mV | -597 mV | -311 mV | -34 mV | -604 mV | open |
| ready_settled, at the first window, 10 us / 1 ms ramp (project) | at most 0.2% | 47% | 0.052 / 1.45% | 0.022 / 1.19% | 0.145 / 2.77% | open |
| ready_settled_samples, 30 slow samples, 10 us (project) | at most 0.2% | | | at most 0.022% | | met |
| ready_time_samples, ready after 1.08 V, 30 slow samples a ramp (project) | at most 57 us | | | at most 56.9 us | | met |
| ready_headroom, 1 ms ramp; ready_headroom_typ at typ (project) | at least 0 mV | | 31.3 mV | 39.0 mV | 24.6 mV | met |
| pd_current, analog blocks in PD (project) | at most 5 nA | | 2.5 nA | 1.3 nA | 18.9 nA | open |
| pd_blocks, core and start-up in PD (project) | at most 5 nA | | 2.1 nA | 1.3 nA | 13.0 nA | open |
| pd_blocks_typ, the same at typ, for the power-down slip (project) | at most 5 nA | | 2.1 nA | | | met |
| wake_time, held code (project) | at most 150 us | | 94 us | 94 us | 63 us | met |
| wake_error, at DONE / one period later (project) | within 0.5% | | -0.03% | -0.24% | -0.03% | met |
| recal_time (project) | at most 500 us | | 271 us | 301 us | 271 us | met |
| recal_error (project) | within 5% | | 0.56% | -0.30% | 0.52% | met |
| wake_ready, PD fall to ready (project) | at most 88 us | | 35.5 us | 48.2 us | 27.6 us | met |
| por_reset (project) | 1 | | 1 | 1 | 1 | met |
| startup_current, after ready (project) | at most 60 nA | | 168 nA | 93 nA | 318 nA | open |

In power-down the SAR's share is its leakage with the clock stopped, which
the flow reports as 27.8 nW (about 23 nA) at typ, and the kit cells on VDDD
draw 2.4, 0.2 and 76.7 nA (typ, slow, fast) beside pd_current, so the
macro's power-down current is led by its logic. The goals trim_cover_low
and trim_cover_high are +4.8 and +7.5. The goals pd_current_goal (1 nA),
wake_time_goal (50 us), lv_sigma_goal (0.048), drift_goal (640 ppm/C) and
trim_step_goal (2.0 nA) are missed and listed; sizes that meet the last
three on the extracted core are recorded on the branch margins-sizes and in
the design notes. The stretch rows are missed: drift_stretch (665 ppm/C at
typ against 400) and lv_sigma_stretch (0.0540 against 0.04). ready_floor
and ready_settled miss on the 1 ms ramp only: while the supply rises, the
loops run 0.5 to 1.3% above their settled current at the same supply
(design notes, ramp pumping). pd_current and pd_blocks miss at fast only,
where the core's NMOS leak about 8 nA from the clamped PMOS lines, and
startup_current misses at every corner; each stays open with its best
figure after three attempts recorded in the design notes. `make trim-300` gave a sigma/mean of 0.0497 over 299 slow samples on
the circuit before the power-down devices, and `make crossings` showed that
the trim range reaches only 3.4% below the target with the ss MOS and the
bcs MIM, and 13.7% above it with the ff MOS and the wcs MIM; neither was run
again on this circuit, and both stay on the pending list.

The routed SAR, with its held-code register and the search of one period a
bit, takes 2,183 um^2 of cells and draws 27.8 nW once the code is held, because it gates its own clock with
DONE; the power row's 0.61 uW is the analog part alone, since d_cosim draws
no current. With the model of the landed circuit before the power-down pin,
`make model-box` found the calibrated error within 2.5% at every point of
the temperature and supply box, and `make model-1000` found no draw beyond
5% (worst +3.3%); neither was run again here.

The drawn core passes the kit's DRC with no error and matches its schematic
in LVS; the project's own rule script finds no LU.b or wide-metal spacing
violation in it. The core takes 92,292 um^2 (394.4 by 234.0 um); its long
V_B row, which holds refloop's gate diode and resistor units beside MR,
sets the width. The macro is not drawn.

![The drawn core](doc/pienar_core.png)

![V_INT and the trim code at typical](doc/calib_typ.png)

The plot is from the calib bench at typ on the 10 us ramp in that CI run
(`make plots`): each window charges the integrator from the output mirror
for one period, between edges of one polarity, and the comparator's
decision at the window's end sets or clears one bit and resets the
integrator at once. The next edge, of the other polarity, opens the next
window, so the gaps alternate between the high and the low phase. The
search ends at code 11. The
spikes to 24 and 14 at the first and third decisions are single trace
points where the next bit's pin crosses half supply before the cleared
bit's does, less than 10 ps apart; the step plot draws each as a line.

## Use

| Command | What it does |
|---|---|
| `make test` | builds the SAR for d_cosim, the model and the drawn core, runs the project's own tests (Verilator SAR tests, the SAR bench around the model and the Icarus reset test, measurement and rule-script tests, mirror-array check, rule script on the core), then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | draws the core (refloop, ladder, isrc) with layout/pienar_core.tcl in Magic and writes build/layout/pienar_core.gds |
| `make plot-core` | renders that GDS to doc/pienar_core.png with KLayout (layout/plot_core.py) |
| `make rules` | the project's own measure of two kit rules on that GDS, LU.b and wide-metal spacing (layout/check_rules.py) |
| `make mismatch-breakdown`, `make crossings`, `make trim-300` | sweeps outside CI: lv_sigma by device group, each block's bench at the corner crossings, the trim bench over 300 slow samples |
| `make model` | builds the real-number model's own top in Verilator (model/pienar_model_run.sv) |
| `make model-box`, `make model-1000` | records with the model outside CI: the model bench at three corners, then the calibrated and the held-code error over 0 to 70 C and 1.08 to 1.32 V, or 1,000 draws of the untrimmed current and comparator offset (doc/model_1000.png) |
| `make test-logic` | the SAR's bench around the model (Verilator) and its reset test (Icarus) |
| `make flow` | the SAR through the stock OpenROAD flow on sg13g2_stdcell, with timing at slow and fast, checks, area and power |
| `make plots` | the datasheet's curves in doc/ from the last `make signoff` |
| `make calib` | builds the SAR and the drawn core, then the whole macro calibrating at typical on the 10 us ramp; prints the code and I_OUT and writes build/calib/calib_typ.png (V_INT and the code against time); installs matplotlib if it is missing, and .ci/run runs it first on the clean clone |

`signoff` is a tool that the project needs and does not ship; it is on the
machines this project runs on. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending, which `make test` prints.

## Datasheet

The datasheet, doc/datasheet.rst, gives the ports and the rule for CLK and
VREF before `ready`, the operating conditions, the electrical
characteristics with the run behind each figure, the calibration timing,
the supply power with the SAR's share from the flow, the area and the main
curves.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (pienar_refloop, pienar_startup, pienar_ladder, pienar_isrc, pienar_calfe), the drawn wiring cell pienar_core, the d_cosim SAR interface pienar_sar and the top pienar |
| layout/ | the Magic script of the drawn core and the rule script |
| rtl/ | the SAR and its d_cosim wrapper |
| model/ | the real-number model (package of equations, analog part around the SAR's RTL) and its own top |
| flow/ | the SAR's ORFS configuration, constraints and the script that runs the flow and times the routed SAR |
| bench/ | ngspice decks, the model bench and its sweeps, the measurement and plot scripts |
| signoff/ | the macro's configuration (kind models), the core's own configuration (kind analog: DRC, LVS, extraction, one row on the core alone), the copy of the locked limits, the pending list |
| doc/ | datasheet, design review, design notes, plots |
| tests/ | SAR test benches and the reset test, measurement, model and rule-script tests, their cases, the planted faults |
