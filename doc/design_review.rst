PIENAR design review
====================

The plan was reviewed before design work against the requirements alone. The
table keeps each finding with its failing case, its severity, the fix taken
into the plan or the circuit, and the test or run that covers it. A second
review of the plan added cases S1 to S5, listed after the first eleven.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed ``ready`` window of 0.90 to 1.03 V cannot hold a detector built
       from stacked thresholds, which move by a ratio of 1.4 to 1.7 over
       process and temperature. At slow and 0 C half the parts never assert
       ``ready``.
     - blocker
     - ``ready`` needs running loops and a headroom condition: a PMOS from
       VDD with its gate at V_B outpulls half the trickle once VDD clears V_B
       by a PMOS threshold. It tracks the loops' own headroom, so it sits near
       0.84 V at typ, 1.00 V at slow and 0.71 V at fast on the 1 ms ramp.
     - startup bench: ``ready_v``, ``floor_v`` and ``ready_margin_mv`` on the
       1 ms ramp, project row ``ready_floor``. Not met yet; listed in
       signoff/pending.
   * - R2
     - A bare VREF gate takes 20 to 30 fC of kickback when the StrongARM fires,
       dips by 100 mV or more, and reads low by several percent behind the
       source resistance.
     - blocker
     - A second 6.1 pF cap_cmim on VREF, of the integrator's geometry, beside
       it.
     - calfe bench: trip point against VREF behind 0, 10 k and 100 kOhm at
       typ, project rows ``r2_trip_*``.
   * - R3
     - With I(0) = 70 nA and a 2.25 nA step the trim covers sigma/mean only up
       to 3.15%, against a plan that sums to 3.17%.
     - blocker
     - I(0) = 72 nA (32 units) and a 2.25 nA step (one unit), mismatch target
       2.7%.
     - trim bench at three corners and its 30 slow samples, with the two
       coverage goals.
   * - R4
     - A ladder of identical subthreshold devices is nearly PTAT, so beta is
       only a few mV and V_DSR near 14 mV.
     - major
     - The ladder's lower device is short, so the reverse short-channel effect
       gives it a higher threshold than the long diode above it. Beta comes
       from that offset.
     - drift bench: ``ladder_gamma_uv_per_k`` and ``ladder_beta_mv`` from a
       0 to 70 C fit, project row ``ladder_beta``.
   * - R5
     - If M1 and M2 take forced currents from refloop, V_DSR floats and the
       output inherits the loop's positive TC.
     - major
     - The isrc branch is its own self-biased loop with its own kick. Only MR's
       gate comes from refloop.
     - startup bench: the isrc supply current is one of the settled currents,
       at both ramps; drift bench.
   * - R6
     - The self-biased loops never cross 0 dB, and a settle time measured from
       the end of a 1 ms ramp is negative.
     - major
     - ``pm_deg`` is 180 where no loop crosses 0 dB, ``peak_gain_db`` bounds
       each self-biased loop, ``settle_us`` is the last exit from the 1% band
       after the supply is final (0 if none), line regulation is a magnitude.
     - tests/test_measure.py: synthetic traces with known answers, both
       orders, missing and garbled files.
   * - R7
     - A loop stack up to 0.95 V against an accuracy claim from 0.90 V.
     - major
     - Stack under 0.80 V at slow and 0 C, ``ready`` above the accuracy floor.
     - as R1.
   * - R8
     - The search runs during the 1 ms ramp and was judged only on the 10 us
       ramp.
     - major
     - Budget line for the supply during a search; row ``function`` judges
       both ramps.
     - calib bench at ramp 1m at every corner.
   * - R9
     - d_cosim starts every output at zero and Verilator fires no edge at time
       zero, so a reset on ``negedge ready`` never runs.
     - major
     - All-zero reset state entered while ``ready`` is low, bridges at 0.3 and
       0.45 V with ``out_high`` = {vdd} and set delays, vlnggen with
       ``--x-initial-edge``.
     - ``make test-sar``: Verilator case with ``ready`` before the first CLK
       edge.
   * - R10
     - 3 sigma of a 10 um^2 pair is 1.05%, the comparator and switches put
       about 45 fF on IOUT_CAL, a short reset switch leaks about 1 nA at 70 C.
     - minor
     - Input pair of 12 um^2 or more, 50 fF budgeted, stacked short-channel
       reset switch, leakage line.
     - calfe bench: ``par_ff``; calib at fast.
   * - R11
     - The power sum left out the second isrc branch, and the CI count missed
       several runs.
     - minor
     - Both corrected in the plan; the SAR's power comes from the flow's
       report.
     - calib ``power_uw`` at typ; the CI log's wall time.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A mismatch sample that never starts scores 0 us on the start-up rows,
       whether its band is centred on its own final value or on the right
       current.
     - major
     - The band is centred on a running state solved in a separate run, which
       must lie within a factor of two of its nominal. A run whose trace ends
       outside the band scores the whole trace after the supply is final
       (150 us), so it fails the 50 us limit.
     - tests/test_measure.py (dead trace, trace ending outside the band, dead
       sample against a live one); startup and lv_startup rows.
   * - S2
     - With the 10 us ramp ``ready`` can come before the loops settle, so the
       first window integrates a low current and the MSB is misjudged.
     - major
     - The startup bench reports the error of each settled current at the
       earliest first window, one clock period after ``ready``. Holding
       ``ready`` until the loops settle does not fit the calibration time
       budget, which allows 20 us from 1.08 V to ``ready``, so the loops
       themselves must settle faster.
     - project row ``ready_settled`` (within 0.2%) at every corner and both
       ramps. Not met yet; listed in signoff/pending.
   * - S3
     - The calibration rows run without mismatch, so the comparator's random
       offset never enters the 5%.
     - major
     - A mismatch run of the comparator gives its 3-sigma offset, held to the
       5 mV budget line. The calibration is repeated at 27 C with VREF moved
       by plus and minus 5 mV while the target stays at 0.5 V times C/T.
     - project rows ``cmp_offset`` (calfe bench, 30 samples at typ),
       ``cal_offset_high`` and ``cal_offset_low`` (calib_offset bench, every
       corner).
   * - S4
     - CLK and VREF may come from circuits biased from IOUT, which is zero
       until DONE, or may not be valid below 1.08 V on a slow ramp.
     - major
     - The port table states that CLK and VREF must come from sources that
       need no current from IOUT and must be settled before ``ready``.
     - README, port table.
   * - S5
     - At V_DSR = 14 mV the isrc loop gain is k/(1+k) with k = eta V_T / V_DSR,
       about -2.8 dB, above the -3 dB limit.
     - major
     - V_DSR is about 100 mV at 27 C, so the isrc loop gain is near -13 dB.
     - stability bench, row ``loop_gain``.

Review of the first circuit
---------------------------

The first whole circuit was read as netlists, benches and waveforms. Its
findings C1 to C7 are listed with what the drawn-core round did about each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Refloop's loop gain near 0.73 (-2.5 dB at typ) multiplies every error at
       V_B by 3.7, gives a settling tau near 17 us and a second, high-current
       equilibrium at slow.
     - blocker
     - The gate diode now sits on the loop resistor and takes three times the
       loop current through it, which is negative feedback inside the loop.
       The loop bench gives one crossing and -7.5, -7.1 and -8.9 dB of
       large-signal gain at typ, slow and fast. With gate capacitance on VBN
       the AC peak is -7.4, -7.1 and -8.7 dB on the extracted core, and the
       currents settle with a tau of 1.5 to 3.5 us.
     - loop bench (bench/loop.sp) and project row ``refloop_equilibria``;
       stability bench, rows ``loop_gain`` and ``stability``; startup bench.
   * - C2
     - The first window integrates a current still several percent low,
       because ``ready`` rises while the loops settle.
     - blocker
     - Fixed by C1. The loops settle with a tau of 1.5 to 3.5 us, and
       ready_settled on the 10 us ramp is 0.015, 0.009 and 0.11% at typ, slow
       and fast, one period after ready. An idle SAR period was built and then
       taken out again, because the start-up block's ready delay left no room
       for a period more under the 400 us limit.
     - project rows ``ready_settled`` and ``ready_settled_samples`` (at most
       0.013% over the 30 slow samples), rows ``startup`` (at most 28.9 us) and
       ``lv_startup`` (at most 30.1 us).
   * - C3
     - The trim range is off centre: reach_low 55 to 61%, reach_high 18 to
       21%.
     - major
     - The base leg is 38 units, chosen over the three corners and the two
       MIM/MOS crossings. Reach is at least 26.3% low and 29.3% high at the
       corners.
     - goals ``trim_cover_low`` (+3.7) and ``trim_cover_high`` (+6.7), rows
       ``trim_reach_low``, ``trim_reach_high``, ``trim_step`` (at most 2.39
       nA).
   * - C4
     - The main mismatch term was never measured.
     - major
     - The breakdown by device group (design notes) put refloop first. The new
       refloop halves the spread of V_B at slow (7.7 against 13.3 mV in a
       closed-loop scratch run), and the ladder's short device is 16 units.
       lv_sigma is 0.0565 on its 30 seeds. The 300-sample run is recorded in
       the design notes.
     - ``make mismatch-breakdown``, ``make trim-300``, row ``lv_sigma``.
   * - C5
     - Drift at fast has 2% margin before extraction.
     - major
     - The drift is 655, 498 and 330 ppm/C at typ, slow and fast on the
       extracted core. Fast is below 700 now, and every corner is below it. The kick stacks now rest
       at VSS between kicks.
     - drift bench at every corner on the extracted core.
   * - C6
     - Kicks toggle at low supply, and two slow samples stall the solver.
     - major
     - The refloop kick also waits for a replica of refloop's cascode-bias
       branch (condition G), ready follows its conditions after a 10 to 30 us
       delay, and the kick stacks rest at VSS. All 60 lv_startup runs finish.
     - row ``lv_startup`` (60 runs), ``make crossings`` (ff_hot_low).
   * - C7
     - The stability bench's operating point is a guess.
     - minor
     - The stability bench runs a 300 us transient first and takes the AC
       operating point from the transient operating point of ngspice, with the
       loops closed and probed by Tian's injection. measure.py fails a point
       more than 1% off the transient.
     - rows ``stability`` and ``loop_gain`` at all three corners (peak -7.1 dB
       at slow), tests/test_measure.py.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The accuracy floor, taken against the final supply's current, cannot
       meet the 400 us limit on the 1 ms ramp.
     - blocker
     - The startup bench now reads each current against its settled value at
       the same supply, from a supply staircase. The floor still lands at the
       final supply on the 1 ms ramp, because the loops run 0.5 to 1.3% high
       while the supply rises (ramp pumping, design notes). Not fixed.
     - project rows ``ready_floor`` and ``ready_settled`` on the 1 ms ramp.
       Open.
   * - D2
     - A 7 us tau alone does not give 0.2% one period after ``ready``.
     - blocker
     - As C2, by faster loops. The idle SAR period was tried and taken out.
     - project rows ``ready_settled`` and ``ready_settled_samples``.
   * - D3
     - MR and the devices that set V_B sat in different drawn cells.
     - major
     - One wiring cell, ``pienar_core`` (refloop, ladder, isrc), drawn by one
       Magic script with MR's units in the row of the gate diode and the
       refloop triode units, one orientation, shared end dummies.
     - the core's own configuration (DRC, LVS, row ``core_iout16``), and every
       core bench on the extraction.
   * - D4
     - The ``ready`` budget had 50 ns of margin and ignored the clock's duty
       cycle.
     - major
     - The calib bench prints the worst-phase time t_ready - t_1.08 plus the
       SAR's worst-phase periods (now (8 + D)T, see M1 to M5), and the port
       table bounds the clock's high fraction to 40 to 60%.
     - project row ``cal_time_worst`` at every corner and both ramps;
       tests/test_measure.py.
   * - D5
     - At the MIM/MOS crossings the recentred range covers a sigma/mean of
       only about 2.3%.
     - major
     - With 38 base units, ``make crossings`` gives the reach recorded in the
       design notes.
     - ``make crossings``, recorded in the design notes.

Review of the power-down plan
-----------------------------

The power-down pin, the held code and RECAL were reviewed as a plan before
they were built, against the start-up block, refloop, isrc, the top and the
SAR as they stood. The plan carried each fix below into the circuit and the
RTL.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A wake flag set by PD and cleared by ``ready`` has no power-up value.
       It is unknown in Icarus and random in silicon, and it blocks the only
       reset, so a DONE that powers up high gates the clock for good.
     - blocker
     - No flag. The held code has its own register, cleared only by
       ``por_n``, a start-up latch set by the first ``ready`` whose output
       has a MIM to VSS, so it powers up low.
     - the Icarus reset test with PD at 0 and at 1 from power-up and a supply
       collapse during PD (``logic_reset``); project row ``por_reset`` on the
       startup bench.
   * - P2
     - PD inside the MSB window froze the search, and the frozen window fired
       at the wake on a charge integrated since the loops restarted. With
       RECAL after a finished search, DONE kept the clock gated.
     - blocker
     - PD pulls ``ready`` low, which resets every search flop. RECAL is taken
       at the first CLK edge after ``ready`` and chooses the held code
       or a new search.
     - logic bench cases with PD at every phase of a search and of a wake, a
       PD pulse shorter than a period, PD with CLK stopped; wake bench rows
       ``recal_time`` and ``recal_error``.
   * - P3
     - A DONE raised with ``ready`` puts a current on IOUT that is still
       settling.
     - major
     - A held-code wake keeps the current on IOUT_CAL with the integrator in
       reset and raises DONE at the second falling CLK edge after
       ``ready`` (moved there from a rising edge by M5, so that the clock
       gate cuts no pulse).
     - wake bench row ``wake_error`` at DONE and one period later;
       ``wake_time``; logic bench check of the DONE edge and the gated clock.
   * - P4
     - A long NMOS clamp on VB or VBN leaks about 150 pA at ff and 70 C, which
       refloop turns into percent of I_OUT and about 240 ppm/C of drift.
     - major
     - No device on VB or VBN. PMOS clamps (0.15u/5u) pull VBP, VBC and VBPI
       to VDD, and the loops' own diodes take VB and VBN to VSS.
     - drift, line and model rows with the clamps in; the clamps' leakage at
       fast in the design notes.
   * - P5
     - A RECAL wake with VREF not yet back ends at code 0, or with a wrong
       MSB, and overwrites a good held code.
     - major
     - A search started by a wake that ends at 0 or 31 keeps the held code.
       The datasheet gives the deadline for VREF after PD falls.
     - logic bench case with VREF absent at a RECAL wake; datasheet.

Review of the margins plan
--------------------------

The faster calibration sequence (windows on alternating edges, a reset in
the half period after each decision) was reviewed as a plan against the SAR,
its d_cosim wrapper, the calibration front end and the calib bench as they
stood, with each case worked by hand. The plan carried each fix below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - CMP changes only when the decision changes, so a repeated decision
       starts no reset (code 19 at fast ends on 16, -7.1%).
     - blocker
     - Resolved outputs ONE = CMP and XB, ZERO = CMPB and YB from kit AND
       cells at the latch, both low in precharge, as two SAR inputs through
       d_cosim.
     - SAR bench and logic bench cases with repeated decisions (codes 19, 0,
       31, 16, 15); calib bench at every corner.
   * - M2
     - Bits stored on clock edges change the code as a window opens, or
       inside it.
     - blocker
     - The bit is stored and the next trial set on ONE or ZERO, at least 0.4T
       less the decision time before the next opening edge.
     - logic bench check that CODE is stable 10 us before every opening edge
       at D = 0.4 and 0.6 (shortest 11.9 us).
   * - M3
     - FIRE timed by the clock stays high until the next opening edge, so the
       reset never ends.
     - blocker
     - FIRE and INTEG fall on ONE or ZERO, through the parity of the decision
       count, with no reset pulse from a decision; the next edge ends the
       reset. Two kit delay cells on FIRE hold ONE and ZERO high long enough
       for the held code to load on their fall.
     - SAR bench at decision times of 2 to 300 ns; flow slack at slow and
       fast with the decision clock's high time from a transistor deck.
   * - M4
     - A first window at the first edge after ``ready`` integrates loops
       still up to 2% off at fast.
     - major
     - ``ready`` is captured and 10000 set at the first edge, the first
       window opens at the next edge, and ``ready_settled`` is read there,
       0.4T after ``ready``. The start-up block's ready timer now runs on a
       copy of refloop's bias diode, so it lasts longer at fast.
     - project rows ``ready_settled`` and ``ready_settled_samples`` read at
       0.4T; ``ready_time_samples``; ``cal_time_margin``.
   * - M5
     - A wake's DONE on a rising edge moves with the first window and cuts the
       gated clock's pulse short.
     - major
     - A held-code wake raises DONE at the second falling edge after
       ``ready``; a search raises DONE only while CLK is low.
     - wake bench rows ``wake_error`` and ``wake_time``; logic bench check of
       the DONE edge against the gated clock.
