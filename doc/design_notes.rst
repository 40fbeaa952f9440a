PIENAR design notes
===================

Each entry is a failure met while the first circuit was built, with its
cause and the fix. Figures come from single-corner runs of the project's
benches (``signoff sim``) or from scratch sweeps of the same netlists, as
stated in each entry.

Refloop at ff and 70 C
----------------------

The first refloop pair ran at W/L = 3. At ff and 70 C the long-channel
threshold is near 0.08 V, so the pair's diode sat at V_GS of about 35 mV and
the loop fell into a slow relaxation between 20 nA and 10 uA (scratch
transient at ff, 70 C, 1.32 V). The pair now runs at W/L = 0.5, where its
diode stays above 60 mV at that corner.

Refloop line sensitivity
------------------------

The pair's drain followed VDD through the PMOS diode, and its DIBL moved V_B
by 6%/V, which moved I_OUT by the same share (scratch DC sweep at typ).
An NMOS cascode on the pair, gated from V_B, holds that drain, and V_B now
moves by 0.15%/V with refloop alone.

Start-up leakage into the loops
-------------------------------

- The first isrc sense node was pulled down by a copy of the strong-inversion
  gate diode, which outpulled the isrc copy. The node sat at mid-rail, the
  inverter after it drew crowbar current, and the half-on kick drove isrc to
  4.8 uA (scratch transient at typ). The pull-down is now a weak copy of a
  trickle current.
- Long kick devices leaked about 2 nA into VBP with the sense node at 80 mV,
  which moved V_B by 6%/V at ff and 70 C. Each kick is now a short device,
  whose higher threshold keeps it off, over a long one that caps the kick.
- Sensing refloop by V_B failed at ff and 70 C, where a dead loop leaves V_B
  at a leakage level of 0.1 V that a short-threshold sense device reads as
  running. The sense now compares a cascoded copy of one loop branch with the
  trickle. The cascode matters: with VBC stuck at VDD the diode VBP floats to
  mid-rail, and an uncascoded copy read that as a running loop.
- Kicks repeated on a slow ramp below the loops' headroom stalled the solver
  at ss (``timestep too small``). The kicks now wait for the supply condition,
  and the isrc kick also waits for refloop.

Ready below the loops' floor
----------------------------

- The first supply condition used a divider fed from refloop, so with the
  loops dead it read as met and ``ready`` rose at 0.35 V on the 1 ms ramp
  (startup bench at typ).
- Its replacement, a short PMOS diode, a long limiter and a short NMOS diode
  read against the trickle, still read as met at typ from 0.35 V on. Below
  about 0.5 V the trickle, set by one PMOS threshold, falls faster than a
  divider whose two diodes share the supply. ``ready`` rose at 0.45 V and the
  whole macro at typ on the 1 ms ramp calibrated 23% high (calib bench).
- ``ready`` now also needs a headroom condition: a PMOS from VDD with its gate
  at V_B outpulls half the trickle once VDD clears V_B by a PMOS threshold,
  which is the headroom of refloop's own V_B branch. On the 1 ms ramp
  ``ready`` rises at 0.84 V at typ, 1.00 V at slow and 0.71 V at fast
  (startup bench, one corner each), and the calibration error at typ on
  that ramp is 0.63% (calib bench at typ).

Below about 0.45 V the sense nodes and the supply condition still float to
"met", and ``ready`` pulses before the loops run. The SAR is reset again when
it falls, so the startup bench takes the last rise of ``ready`` that lasts to
the end of the trace. The margin of ``ready`` over the accuracy floor is not
met at any corner yet, because the floor is set by line regulation (below).

Start-up stuck at fast on the 1 ms ramp
---------------------------------------

Refloop stayed near 2 nA a branch up to 1.1 V at fast on the 1 ms ramp
(scratch transient of the startup bench's core), with V_B at 0.1 V and VBC
near VDD, so every cascode was off. Two faults let the sense read that state
as running:

- The sense copy's cascode was 2u/1u, ten times stronger than the branch's
  own 2u/10u cascode, so it overread a stuck VBC. It now matches the branch.
- The sense pull-downs were 0.15 um wide. Narrow-width effect moved their
  share of the trickle from the drawn 1/27 and 3/40 to 0.04 at slow and
  0.35 at fast (scratch DC at the three corners). The pull-downs are now
  0.5 um wide, with shares of 0.17 to 0.31 for 0.5u/5u.

The same narrow isrc pull-down left the isrc kick half on at fast above
1.05 V, adding up to 55 nA to the isrc branch and several %/V to the line
figure. With both fixes every corner starts on the 1 ms ramp.

Line regulation
---------------

- The line bench first stepped the supply every 40 us, which left the loops
  still settling at each reading. Each step is now held for 95 us.
- The new headroom PMOS, 0.5u/10u with its gate on V_B, leaked gate current
  into V_B that grew with VDD, from 22 to 89 pA at typ and from 101 to 347 pA
  at fast over 1.08 to 1.32 V (scratch transients with current probes).
  Refloop's positive loop gain near 0.73 amplifies any error at V_B about
  3.7 times, so this alone gave 5%/V at typ and 11.7%/V at fast. It is now
  0.15u/3u, the same W/L with a ninth of the gate.
- N2's drain still followed VDD by 8 mV through the output conductance of its
  1u cascode. Both pair cascodes (refloop's and isrc's) are now 4u long.
  Lengths of 1u, 2u and 4u gave 2.69, 2.42 and 1.95 %/V at typ and 6.39,
  6.21 and 6.09 %/V at fast (line bench, one corner each). The 4u cascodes
  also lengthen the start-up at fast on the 10 us ramp from 47 to 61 us.

- At fast the line figure was still 6.0 %/V, rising faster at the top of the
  range, and the drift was 870 ppm/C, rising steeply above 40 C. Both came
  from off-leakage of the open leg switches, two 0.3u/0.13u PMOS in series,
  which flows on into IOUT. With 1u and 2u switches the line figure at fast
  is 2.42 and 1.23 %/V, and the drift 791 and 784 ppm/C (line and drift
  benches at fast). The switches are now 0.3u/2u.

Smaller terms remain at fast: N2's drain, isrc's M2 drain and about 20 pA of
change in the refloop kick's leakage (scratch experiments at fast).

Refloop loop gain
-----------------

The loop gain of refloop, broken at its mirror gate line, is -2.5 dB at typ
against the -3 dB limit. With a = V_X / (n V_T), the loop gain is about
1/(1 + a) + a/(1 + a) * 0.5 * V_ov / (V_ov - V_X/2), where V_ov is the gate
diode's overdrive. At V_X = 62 mV and V_ov near 0.22 V this is 0.73. The
second term cannot fall below 0.5 while V_B comes from a square-law diode at
the loop's own current. Three changes were tried on the stability bench at
typ:

- 16 pair units, V_X = 81 mV: -2.60 dB.
- 32 pair units, V_X = 98 mV: -2.13 dB, because V_ov fell.
- A gate diode of 20 units: the operating point landed on the false
  high-current state, so nothing was judged.

The row stays open. It needs a different way to set V_B.

Settling of the loops
---------------------

The loops settle with a time constant near 18 us at typ (startup bench,
10 us ramp), so the start-up row takes 50 to 65 us against 50 us, and the
first window after ``ready`` on the 10 us ramp sees the currents 4% to 12%
low. ``ready`` cannot wait for them: the calibration time budget allows
20 us from 1.08 V to ``ready``. The loops themselves must become faster,
which goes with a lower refloop loop gain.

Output leg switches
-------------------

- Long NMOS leg and steering switches leaked 3.3 nA from the output bus at ff
  and 70 C, 3.8% of I_OUT (scratch DC at fast).
- Stacked short switches fixed the leakage, but their floating middle nodes
  made the DC solution NaN at ss and 0 C.
- An NMOS passing 0.6 V at 1.08 V barely conducts, so the output leg lost
  saturation up to about 1.05 V (startup bench, 1 ms ramp).

The legs are now switched by PMOS devices at the units' drains, near VDD, and
steered by two cascodes per leg whose gates are VBC or VDD. No switch stands
in the output path.

VBPI settling
-------------

With 2u/10u units the 87 gates on VBPI came to about 12 pF, and the 25 nA
diode took 65 us to settle it within 1% after a 10 us ramp (startup bench at
typ). The units are now 1u/5u. The start-up still takes 54 us at typ on the
10 us ramp, so the row is not met yet.

Temperature coefficient
-----------------------

- With W/L = 1 for M1 and M2, M1's diode sat at 45 mV at ff and 70 C, below
  4 V_T, and the extra log term turned the fast corner's slope to
  +2,800 ppm/C against -1,900 at typ (scratch DC sweeps).
- M1 is now W/L = 1/8, M2 is four such units, and MR is six triode units, so
  V_DSR is about 100 mV at 27 C.

The drift bench then gave 423 ppm/C at typ and 437 at slow (drift bench, one
corner each). Fast is still being judged.

DC solutions that are not the running state
-------------------------------------------

An operating point from zero at ss and 0 C can land on an unstable
high-current point with V_B near 0.63 V. A transient started from it returns
to the running state (scratch run). The trim, drift, line and ladder benches
therefore take every figure from transients that start with a dead supply.

Solver stalls
-------------

Transients stalled with ``timestep too small`` at node ``xref.pa`` on several
occasions:

- The code sources switched in 1 ns, which kicked VBC. They now switch in
  100 ns, as a kit buffer does.
- The line bench stepped VDD in 0.1 us. It now takes 5 us.
- On the 1 ms ramp, 10 of 61 start-up runs (slow samples and typ) stalled
  between 0.35 and 0.47 V, where the kicks switch on false readings of the
  sense nodes. On the ten saved decks, a node shunt of 1 fF finished all
  ten, ``abstol=1e-13`` eight, and ``gmin=1e-11`` and ``xmu=0.3`` did not
  finish the typ deck. Capacitors of 2 fF or 10 fF on the mirror-to-cascode
  nodes left 5 and 8 of 60 stalling. The simulator options now put 1 fF on
  every node, less than any drawn node carries.

The options are ``method=gear reltol=1e-4 trtol=1 cshunt=1e-15``.

Untrimmed spread at slow
------------------------

The untrimmed sigma/mean of I_OUT at code 16 is 0.061 over 30 samples at
slow, against 0.06 (trim bench). The ladder's short device, 1u/0.3u, was the
suspected main term. Two ladders in parallel at the same density, with four
feed copies, gave 0.062 on the same samples, so that device is not the main
term, and the change was dropped. The row stays open.

Stability bench operating point
--------------------------------

After the 2u leg switches, the operating point of the stability bench at typ
landed on a false state with V_B near 0.3 V and 2 uA of supply current, and
printed loop gains near -22 dB that belonged to no running circuit. The
open legs' switch nodes float at DC. A 1 TOhm shunt on every node and hints
toward the running voltages bring typ and fast back (V_B 0.471 and 0.427 V,
417 and 537 nA), and the bench now fails any point outside 0.35 to 0.7 V on
V_B or 0.2 to 1 uA of supply current. At slow it still lands on refloop's
high-current state (V_B near 1.0 V, 10 uA), with or without hints, and with
source stepping, so slow is not measured. A transient from the false point
stays there, because the loop breaks hold it.

Run times
---------

In a whole ``signoff run`` on 8 cores (664 s wall, every bench at the three
corners and the 30-sample runs), the slow calib run on the 1 ms ramp took
61 s, the fast one 71 s, and a calib run on the 10 us ramp 30 to 45 s. The
CI log prints the wall time of each ``signoff run`` and of all of CI: 690 s
and 712 s for ``.ci/run`` on a clean clone.

Drawn core
----------

The core (refloop, ladder and isrc) is drawn by layout/pienar_core.tcl from
the kit's generated devices, in rows taken from short tables at the top of
the script. Sources and drains drop on Metal2 to a Metal3 track in a channel
below each row, gates rise to a channel above it, and Metal4 trunks join the
nets that appear in more than one channel and carry the labelled ports. Every
NMOS row has a continuous substrate tie along its top, and every PMOS row one
NWell with a continuous well tie. The refloop and ladder wells (VDDR) and the
isrc wells (VDDI) are separate.

- The 87 mirror units sit on a 7 by 13 grid in pairs mirrored through the
  centre, with b0 at the centre, inside a full ring of dummies.
- Refloop's pair is drawn D N2 N2 N2 N2 N1 N2 N2 N2 N2 D, and isrc's pair
  D M2 M2 M1 M2 M2 D.
- The V_B row holds a dummy, the ten gate-diode units, the four refloop
  triode units, MR's six units and a dummy, all in one orientation.
- Dummies have gate, source and drain on their rail, and LVS drops them.

``signoff run signoff/pienar_core.toml`` gives zero DRC errors in the kit's
deck, an LVS match, and 59,696 um^2 (280.4 by 212.9 um). The long V_B row
(22 units of L = 10 um) sets the width, so the core does not yet fit under
the two MIMs. layout/check_rules.py finds no LU.b or wide-metal spacing
violation on the drawn GDS (``make rules``).

Failures met while drawing:

- A second build read the previous run's pienar_core.mag, whose generated
  subcells had not been saved, and Magic wrote an empty GDS. The script now
  creates the top cell afresh and writes only GDS.
- The kit's deck found 128 M1.b errors on the 0.15 um wide devices, where the
  generator's gate-contact Metal1 came about 0.16 um from the diffusion
  contact's Metal1. The gate contact is now moved out by 0.08 um.
- Contacts of the 0.3 um devices and short Metal4 trunks broke the minimum
  area rules (M1.d, M2.d, M4.d). Every source and drain gets a 0.2 by 0.8 um
  pad on Metal1 and Metal2, and every trunk is at least 1 um long.
- LVS refused the schematic while the blocks still carried their ideal
  wire-load capacitors. The drawn blocks no longer have them; the extraction
  supplies the wiring capacitance.

Settling of the extracted core
------------------------------

With the extraction in place of the schematic, the startup bench at typ on
the 10 us ramp gives 104 us against 67 us, and the error at the earliest
first window rises from 9% to 31%. The running currents are unchanged
(93.6 nA at IOUT). The extra wiring capacitance on the slow loop nodes is the
likely cause, but it has not been traced node by node. The rows stay open
with C1 and C2.

Mismatch breakdown
------------------

``make mismatch-breakdown`` writes copies of the core's blocks with
mm_ok = 0 on every device outside one group and runs the shortened trim deck
(bench/breakdown.sp) over 30 slow samples a group. A device with mm_ok = 0
takes no random draw, so the next device receives the draw that it would
have had (two-device probe with the kit's typical mismatch model). Each group
is therefore an independent 30-sample estimate, with about 13% scatter, and
not a paired one.

The first groups, run on the schematic before the wire-load capacitors were
removed:

.. list-table::
   :header-rows: 1

   * - Group
     - sigma/mean
   * - every device
     - 0.0535
   * - ladder
     - 0.0297
   * - M1 and M2
     - 0.0079

The ladder alone holds about a third of the variance, which contradicts the
earlier reading of the doubled-ladder experiment. The other groups were not
finished, and the breakdown run that was left going was cut short by changes
to the netlists under it, so its table is not used. The figure for every
device (0.0535) differs from the trim bench's 0.0606 because the new wiring
cell changed the order of the devices and so the draws.

Trim range
----------

A hand estimate from the trim bench's reaches, with I(0) = u (N + 0.5) and
I(31) = u (N + 31.5) and the target scaled by the MIM corner at the
crossings:

.. list-table::
   :header-rows: 1

   * - Base units
     - Worst reach, three corners
     - ss MOS, bcs MIM, reach_low
     - ff MOS, wcs MIM, reach_high
   * - 37
     - 24.4%
     - 9.5%
     - 8.3%
   * - 38
     - 25.5%
     - 6.6%
     - 9.6%
   * - 39
     - 26.5%
     - 3.9%
     - 10.9%

The array still has 32 base units. The crossings run is recorded below; the
300-sample trim run (``make trim-300``) was not run yet.

Planted faults
--------------

- Circuit: the fourth input of the ready gate is wired to FB a second time
  instead of HB, so ``ready`` no longer waits for headroom. On a copy, the
  calib bench on the 1 ms ramp then gave 9.6% at typ and 19.2% at fast, and
  row ``function`` failed. A ladder fault was dropped, because a change to a
  drawn block's schematic no longer reaches the extracted core.
- Layout: M1's source drawn to VSS instead of VSR, which LVS catches.
- Circuit, moving a figure of the model: FIRE in place of RST on the lower
  reset device of the integrator (see Real-number model), caught by row
  ``model``.
- Logic: done set with the fourth decision (see SAR bench around the model),
  caught by row ``logic_bench``.

Trim bench on the extracted core
--------------------------------

The first run with the extracted core gave trim_step of 3.23 nA at slow and
2.60 nA at fast (whole ``signoff run``). Both were artefacts of the bench:

- At slow the low codes were read from 109 us on, while the extracted core
  was still starting (121 us on the startup bench), so the first steps
  carried start-up.
- At fast bit 0's step alternated between 1.3 and 2.6 nA, because the leg
  switched on 10 us before it was read was still rising.

The code sweep now starts at 250 us and holds each code for 20 us, which is
still shorter than the SAR gives a code before its window. The trim bench
then gives 2.05, 2.24 and 2.27 nA at typ, slow and fast (three corners, no
samples).

Refloop loop gain, later attempts
---------------------------------

Scratch decks of refloop alone, with a bench replica diode on VBPG taking a
forced current from 1 pA to 10 uA and a copy of VBP returning the current,
tried moving the gate diode's source from VSS to the top of the loop
resistor, with its current through that resistor. Each extra forced current
then raises V_X before N2 can respond, which is negative feedback inside the
loop. Loop gain at each corner's own temperature:

.. list-table::
   :header-rows: 1

   * - Variant
     - typ
     - slow
     - fast
     - Current a branch
   * - present circuit
     - -2.5 dB
     - -2.4 dB
     - -3.2 dB
     - 22, 19, 27 nA
   * - 16 pair units, 2 feed copies, resistor 2 units, diode 2 by 4 units
     - -11.2 dB
     - -11.0 dB
     - -13.8 dB
     - 21, 19, 24 nA
   * - 8 pair units, resistor 2 by 4, diode 2 by 6
     - -8.9 dB
     - -8.9 dB
     - -9.0 dB
     - 19, 18, 20 nA
   * - 16 pair units, 1 feed copy, resistor 2 by 4, diode 2 by 6
     - -9.3 dB
     - not run
     - not run
     - 18 nA

Every variant showed one crossing above the leakage level at each corner
swept, but none was swept at slow up to 10 uA. With the diode in weak
inversion (the second row) V_B rose only 15 mV from 0 to 70 C against 31 mV
today, and I_OUT at typ drifted about 810 ppm/C untrimmed against 440. The
diode must stay near strong inversion so that V_B keeps its slope, and a
variant with the same slope ran at only 9.4 nA, too slow to settle. None was
taken into the circuit, which still has the square-law diode at VSS. The DC
sweep of the present circuit at slow also had two unconverged points near
1.8 pA that read as false crossings, so a counting script must start above
leakage or reject such points.

Run times with the drawn core
-----------------------------

``.ci/run`` on a clean clone took 1,393 s, of which 1,352 s were the two
``signoff run`` calls (the macro's configuration and the core's own). The
trim bench now simulates 900 us twice (codes held 20 us from 250 us on), and
its 30 slow samples for lv_sigma are the largest share after the calib runs.

Corner crossings
----------------

``make crossings`` ran the trim, ladder, startup and calfe benches once at
the four crossings (extracted core, no samples, 10 us and 1 ms ramps for the
startup bench). Failures are kept as they came out.

.. list-table::
   :header-rows: 1

   * - Crossing
     - reach_low
     - reach_high
     - step
     - startup, 10 us
     - ready_settled, 10 us
     - beta
   * - ss, 0 C, 1.32 V, wcs MIM
     - 54.3%
     - 21.0%
     - 2.26 nA
     - 103 us
     - 28.6%
     - 139 mV
   * - ff, 70 C, 1.08 V, bcs MIM
     - 57.2%
     - 19.4%
     - 1.97 nA
     - 79 us
     - 29.8%
     - 78 mV
   * - ss, 0 C, 1.08 V, bcs MIM
     - 26.7%
     - 35.2%
     - 2.23 nA
     - 121 us
     - 47.0%
     - 139 mV
   * - ff, 70 C, 1.32 V, wcs MIM
     - 91.3%
     - 1.6%
     - 2.27 nA
     - 57 us
     - 4.8%
     - 78 mV

- With the ff MOS and the wcs MIM the trim covers only 1.6% above the
  target (110 nA against I(31) of 111.8 nA), so a part there with a
  sigma/mean near today's would miss. This is the case that the recentred
  base count must serve (about 38 units by hand).
- At ff, 70 C and 1.08 V, ``ready`` last rose at 0.54 V on the 10 us ramp,
  during the ramp, and the first window saw 29.8% error. The supply
  condition reads as met that low at this crossing.
- The comparator's trip point stayed within 0.26 mV at every crossing, and
  the ladder's beta within 78 to 139 mV.
- Start-up misses 50 us at three of the four crossings, as at the corners.

Drift readings on the extracted core
------------------------------------

The drift bench read each temperature 145 us after power-up, 135 us after
the 10 us ramp. The extracted core at slow is still near 1% off at that time
(121 us to the 1% band on the startup bench), which adds up to about 140
ppm/C to a box figure over 70 C. Read at 295 us, the drift is 458, 482 and
772 ppm/C at typ, slow and fast (drift bench, three corners), against 475,
531 and 770 ppm/C at 145 us. The bench now reads at 295 us.

Refloop with the gate diode on its resistor
-------------------------------------------

Refloop's gate diode now sits on top of the loop resistor, and three mirror
copies feed it, so its current returns through the resistor beside the
pair's. A rise of the forced current then raises the resistor's drop before
the pair can follow, which is negative feedback inside the loop. V_B is the
resistor's drop (PTAT, set by the pair) plus the diode's V_GS near strong
inversion, so V_B keeps its slope over temperature (32.6 mV from 0 to 70 C at
tt against 28.4 mV before, loop bench).

The loop-transfer bench (bench/loop.sp) breaks refloop at its mirror gate
line, forces 1 pA to 10 uA through a copy of the mirror diode, and reads the
current that a copy of the diode branch returns. Project row
``refloop_equilibria`` counts the crossings.

The "new circuit" figures in this table are those of the first sizing (2u/4u
pair units, gate diode and resistor of two strings of two units, four VBN
capacitors). The second sizing, which the design now has, follows in its own
section below, with its figures from the whole run.

.. list-table::
   :header-rows: 1

   * - Figure (run)
     - typ
     - slow
     - fast
   * - crossings above zero, old circuit (loop bench, schematic)
     - 1
     - 1
     - 1
   * - large-signal loop gain, old circuit
     - -2.5 dB
     - -2.4 dB
     - -3.2 dB
   * - crossings above zero, new circuit
     - 1
     - 1
     - 1
   * - large-signal loop gain at the crossing, new circuit
     - -8.0 dB
     - -7.6 dB
     - -10.4 dB
   * - loop current a branch, new circuit
     - 23.1 nA
     - 20.0 nA
     - 28.2 nA
   * - V_B, old / new circuit
     - 0.474 / 0.482 V
     - 0.535 / 0.536 V
     - 0.430 / 0.444 V
   * - peak of refloop's AC loop gain (stability bench, extracted core)
     - -6.9 dB
     - -6.8 dB
     - -8.0 dB
   * - start-up, 10 us ramp (startup bench, extracted core)
     - 19.1 us
     - 20.1 us
     - 22.6 us

The tail of each current settles with a time constant of 1.5 to 3.5 us after
the kick (startup bench traces, 3% to 0.3% of final), against 17 us before.
The refloop DC sweep of the old circuit also had a single crossing at slow,
so its false high-current state at slow came from the rest of the stability
bench's circuit, not from refloop alone.

Refloop now draws about 138 nA at typ (five mirror branches and the cascode
bias), 120 nA at slow and 167 nA at fast (startup bench, less the ladder's
two copies), which is above the 150 nA budget at fast.

Failures on the way:

- With the first pair, 4u/8u units, the drift bench gave 331, 401 and
  864 ppm/C at typ, slow and fast (schematic). V_B at ff bent up at the hot
  end (16 mV from 0 to 35 C, 30 mV from 35 to 70 C). Pair units of 3u/6u gave
  695 ppm/C at fast, and 2u/4u gave 415, 339 and 531 ppm/C at typ, slow and
  fast. The change followed the pair's diffusion area rather than its gate
  area, and 128 um^2 of gate on VBN (below) left fast at 531 ppm/C, so we
  take it as junction leakage at the pair's drains. The pair is now 2u/4u.
- With the 2u/4u pair and the drawn core, refloop's AC loop gain peaked at
  -3.2 dB at 316 kHz (-8.0 dB at DC, stability bench at typ), and -3.03 dB at
  slow. The diode's path through V_B lags the pair's path, so above about
  100 kHz the negative feedback fades. Less wire capacitance on V_B did
  not help (-4.9 against -4.5 dB in a schematic run with estimated wire
  loads). Four 4u/8u gates on VBN slow the pair's path, and the peak is now
  -6.8 to -8.0 dB on the extracted core.

SAR idle period and the same-supply floor
-----------------------------------------

This section covers the SAR's idle period after ``ready`` and the start-up
bench's measure of the loops at the first window and of the accuracy floor.
Its runs are single ``signoff sim`` runs at one corner with no mismatch
(``--samples 0``), on the drawn core's extraction, with the first refloop
(diode at VSS), unless stated otherwise.

SAR idle period
~~~~~~~~~~~~~~~

The loops were far from settled one clock period after ``ready`` (31% at typ
and 47% at slow on the 10 us ramp, row ready_settled), so the SAR now idles
one more period before its first window. A second flop after the one that
captures ``ready`` starts the search, and the integrator stays in reset while
it waits. The reset state is still all zeros and is entered asynchronously
while ``ready`` is low.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - ``ready`` captured by one flop, one idle period, then the next rising edge
     - 2T to 3T
   * - five windows, 2T each, decision of the last at the falling edge after it
     - 9T + D*T
   * - ``ready`` to done, worst clock phase
     - (12 + D)T

With D = 0.6 done comes at most 12.6T = 384.5 us after ``ready``, so
``ready`` must come within 15.5 us of VDD reaching 1.08 V. The calib posts
pass ``--idle-periods 1``, so ``worst_us`` is t_ready - t_1.08 + 12.6T.

The SAR's bench (``make test-sar``) now checks that the first trial code is
set 1.5 periods after ``ready`` is captured with the integrator still in
reset, that the first window opens two periods after capture, and that done
comes 11.5 periods after it, with 12 rising edges from ``ready`` to done. It
passes 3671 checks with the new RTL. Built against the previous RTL it fails
138 of them.

Settled current at the same supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the 1 ms ramp the start-up bench used to compare each current with its
value at the final supply. Line regulation then put the accuracy floor near
the final supply. Each current is now compared with its settled current at
the supply of the same instant, as the line bench gives it.

- For a ramp longer than 100 us the bench's first transient, which already
  gives the running state at the final supply, goes on with a staircase down
  to 0.6 V in 20 mV steps. Each step takes 5 us and is held for 75 us, and
  each current is read at the end of its hold into ``settled.txt``. Going
  down from the running state keeps the loops on their running branch.
- On the 10 us ramp the table holds the running state alone, because the
  supply is final well before the first window.
- The measure interpolates the table linearly in supply. A sample whose
  supply lies outside the table, or whose settled level is zero or of the
  other sign, counts as outside the 0.2% band. A first window outside the
  table, a table short of the final supply, or a top row more than 1% away
  from the running state fails the run.

Each supply step kicks the loops by about 2% and they recover with a slow
tail. In a scratch ngspice run of the bench's netlist at typ (20 mV steps from 1.2 V, 100 us holds, down to
1.12 V and back up) the reading 35 us after a step was still 0.14% below the
one after 95 us. Up and down readings after 100 us differed by 0.012% at
most. With the 75 us hold, readings below the top step sit about 0.02% low
at typ and slow (from their second differences in the runs below). That bias
makes a current that runs high look up to 0.02% worse, which is 10% of the
band. With the staircase a whole 1 ms run of the bench took 35 s at typ,
44 s at slow and 40 s at fast.

Results
~~~~~~~

All from the startup bench with the idle period (``--idle-periods 1``). The
1 ms figures are taken against the settled current at the same supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp
     - ``ready`` (V)
     - Floor (V)
     - Margin (mV)
     - Error at first window
   * - typ
     - 10 us
     - 1.20
     - 1.20
     - 0
     - 8.32%
   * - slow
     - 10 us
     - 1.08
     - 1.08
     - 0
     - 15.27%
   * - fast
     - 10 us
     - 1.32
     - 1.32
     - 0
     - 0.64%
   * - typ
     - 1 ms
     - 0.843
     - 1.20
     - -357
     - 1.98%
   * - slow
     - 1 ms
     - 0.998
     - 1.08
     - -82
     - 1.74%
   * - fast
     - 1 ms
     - 0.723
     - 1.32
     - -597
     - 2.87%

On the 10 us ramp IOUT is the worst current at typ and slow. Its error after
``ready`` from the same typ and slow runs shows what the loops still need:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1T
     - 2T
     - 3T
     - 4T
   * - typ
     - -31.3%
     - -8.3%
     - -1.8%
     - -0.36%
   * - slow
     - -47.0%
     - -15.3%
     - -3.6%
     - -0.75%

The idle period alone therefore does not close ready_settled. The loops
must also become faster, which is being worked on apart from this change.

Loops pumped by the 1 ms ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the same-supply reference the floor on the 1 ms ramp is still the final
supply, for a reason other than line regulation. While the supply rises at
1.2 V/ms every current runs above its settled level at the same supply, by
an amount that hardly changes with the supply:

.. list-table::
   :header-rows: 1

   * - Corner
     - refloop supply
     - isrc supply
     - IOUT
   * - typ, 0.9 to 1.15 V
     - +1.3%
     - +1.9 to +2.0%
     - +1.7 to +1.8%
   * - slow, 1.05 V
     - +1.3%
     - +1.7%
     - +1.5%
   * - fast, 0.9 to 1.3 V
     - +0.9%
     - +1.8 to +2.0%
     - +1.6 to +1.8%

When the ramp stops at 1 ms (typ) the supply currents drop by only 0.1 to
0.3% at once and IOUT not at all. The rest decays with a time constant of 16
to 19 us. The loops themselves are therefore pumped by the supply's slew,
most likely by capacitive injection that refloop's loop gain near 0.73
multiplies, and the error is not a displacement current in the measured
branches. A lag behind line regulation would have the other sign and stay
under 0.1% at typ.

This has two consequences that we have not acted on here:

- ready_floor cannot be met on the 1 ms ramp while the loops run 1 to 2%
  high during the ramp, whatever the supply at ``ready``. Lower loop gain and
  faster loops should shrink it.
- On the 1 ms ramp the search runs while the supply still rises, so IOUT_CAL
  carries this 1.5 to 1.8% as well. The calibration error budget's line for
  the supply moving during a search counts only line regulation (0.5%). The
  calib bench at typ shows it: code 20 and +1.40% on the 10 us ramp, but
  code 19 and -0.59% on the 1 ms ramp, where the first bits are decided
  during the ramp. At fast the 1 ms ramp also ends one code lower at both
  temperatures.

Row over the slow samples
~~~~~~~~~~~~~~~~~~~~~~~~~

Row ready_settled_samples holds the error at the first window to 0.2% for
each of the 30 slow samples on the 10 us ramp. It names the same bench,
corner, ramp and sample count as lv_startup, and signoff keys runs by bench
and point, so the two rows share their runs and add no simulation. A run of
``signoff sim`` over the 30 slow samples on the 10 us ramp judged both rows
from the same 30 runs (6 min 40 s on two jobs). The error at the first
window ranged from 0.50% to 40.6% (sample 22) with a median of 5.1%, and
no sample met the row.
The same samples gave settle_us from 50.1 to 148 us (row lv_startup), and
the slowest sample to settle is also the worst at the first window.

The same sweep on the 1 ms ramp (9 min on two jobs) checked that the
staircase runs at every slow sample. All 30 staircases finished. Sample 6
then stopped with a timestep too small at 0.78 ms in the ramp under test,
the failure that lv_startup already lists. Over the other 29 samples the
margin of ``ready`` over the floor was -245 to -53 mV and the error at the
first window 0.46% to 73.7% (median 1.8%). The 73.7% is sample 24, where
``ready`` rose at 0.835 V with every loop current near a third of its
settled level. That is a start-up fault (``ready`` before the loops run),
which we have left to the start-up work.

What was run
~~~~~~~~~~~~

- ``make test-sar`` and the unit tests of the measurement scripts.
- The startup bench at typ, slow and fast on both ramps, as in the tables.
- The calib bench on the 10 us ramp at typ, slow and fast, each at the
  corner's temperature and at 27 C (table below, from ``signoff sim`` at
  each corner).
- The startup bench over the 30 slow samples on both ramps.
- The calib bench on the 1 ms ramp at typ, slow and fast (second table).
- Not run: the other 30-sample rows and the whole ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Corner, 10 us ramp
     - Temperature
     - Code
     - Error
     - Done (us)
     - Worst phase (us)
   * - typ
     - 27 C
     - 20
     - 1.40%
     - 380.1
     - 386.7
   * - slow
     - 0 C
     - 18
     - 0.41%
     - 379.1
     - 389.5
   * - slow
     - 27 C
     - 18
     - 0.28%
     - 379.1
     - 389.3
   * - fast
     - 70 C
     - 19
     - 0.86%
     - 350.4
     - 381.0
   * - fast
     - 27 C
     - 22
     - 1.24%
     - 380.9
     - 387.0

.. list-table::
   :header-rows: 1

   * - Corner, 1 ms ramp
     - Temperature
     - Code
     - Error
     - Done (us)
     - Worst phase (us)
   * - typ
     - 27 C
     - 19
     - -0.59%
     - 160.3
     - 187.1
   * - slow
     - 0 C
     - 18
     - 0.40%
     - 304.6
     - 308.5
   * - slow
     - 27 C
     - 18
     - 0.27%
     - 274.1
     - 303.6
   * - fast
     - 70 C
     - 18
     - -0.77%
     - 88.7
     - 115.3
   * - fast
     - 27 C
     - 21
     - -0.30%
     - 59.1
     - 75.6

Rows cal_time and cal_time_worst hold at all three corners on the 10 us
ramp and on the 1 ms ramp. The tightest is the worst-phase
time at slow on the 10 us ramp, 389.5 us against 400.

On the 10 us ramp the bench's fixed clock phase captures ``ready`` at the
first rising edge (7.63 us) at fast and 70 C only. Elsewhere the capture
comes one period later, which is why done is near 380 us there.

Ramp pumping with the new refloop
---------------------------------

With the new refloop the loops settle within 20 us of the ramp's end, but
while the supply rises at 1.2 V/ms they still run high against their
settled level at the same supply (startup bench at typ, extracted core, read
at 0.95 ms): refloop's supply current +0.52%, isrc's +1.30% and IOUT +1.07%.
On a 300 us ramp IOUT runs +3.5%, so the error follows the supply's slew.
ready_settled on the 1 ms ramp is 1.34, 1.10 and 2.43% at typ, slow and
fast, and ready_floor stays at the final supply.

We traced it in scratch ngspice runs of the bench's own netlist at typ:

- With every extracted wire capacitance of the core removed, the error at
  the first window is 0.22% (0.25% on the schematic), against 1.34%.
- Removing only the wire capacitance from the isrc gate line (VBPI and VBPIG)
  to VSS, 74 fF, brings IOUT from +1.07% to +0.54%. Removing the wiring on
  VBC, VBP and VBPG brings refloop from +0.52% to +0.16%.
- Ideal capacitors of 0.1 to 1 pF from VDD to VBPI or VBP change nothing.

A PMOS gate line must follow VDD during the ramp, and its diode supplies
C*dV/dt to every capacitance that the line has to ground. The diode's V_SG
grows with it, and so does every copy, and the loop adds its own gain. At
1.2 V/ms, 74 fF takes 89 pA from a branch near 20 nA. A capacitor to VDD
carries no current while the line tracks VDD, so it cannot help. The fix is
less capacitance from the gate lines to ground, or more current in the
diodes. Neither is built yet, so ready_floor and ready_settled on the 1 ms
ramp stay open. This is the first recorded attempt on them.

Mismatch, trim range and drift at fast
--------------------------------------

This section covers the untrimmed spread at slow, the base count of the output
mirror and the drift at fast. Figures come from single-corner runs of the
project's benches (``signoff sim``) on the extracted core unless a line says
schematic or scratch. Run folders are named after each figure and lie under
``build/`` of the branch. They are not committed. Its runs used the first
refloop, with the gate diode at VSS.

Mismatch breakdown by device group
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch-breakdown`` copies the core's blocks with mm_ok = 0 on every
device outside one group and runs bench/breakdown.sp (the trim bench's first
transient, stopped after code 16) over 30 slow samples a group, on the
schematic. The script now writes every group's netlists before the first
run, so edits to spice/ during the run cannot reach the later groups. It ran
every group with one ngspice job, 13 runs of about 6 minutes each
(``build/breakdown``), before the ladder change below.

A device with mm_ok = 0 takes no draw, so the next device receives the draw
that it would have had. Each group is therefore an independent 30-sample
estimate with about 13% scatter, not a paired sample of the full run. The
root sum of squares (0.0744) and the full run (0.0535) differ by more than
that scatter would suggest, so the shares are a ranking, not a budget.

.. list-table:: Untrimmed sigma/mean of I_OUT at code 16, slow, 30 samples, schematic, 32 base units, one 1u/0.3u ladder device
   :header-rows: 1

   * - Group
     - sigma/mean
     - Share of the summed variance
   * - refloop mirror (PA, PB, PC and cascodes)
     - 0.0425
     - 32.7%
   * - refloop triode resistor
     - 0.0329
     - 19.6%
   * - ladder
     - 0.0297
     - 15.9%
   * - refloop gate diode and its copy
     - 0.0275
     - 13.7%
   * - refloop pair
     - 0.0229
     - 9.5%
   * - MR
     - 0.0144
     - 3.8%
   * - isrc unit array
     - 0.0143
     - 3.7%
   * - M1 and M2
     - 0.0079
     - 1.1%
   * - refloop, other devices
     - 0.0003
     - 0.0%
   * - isrc cascodes and switches
     - 0.0001
     - 0.0%
   * - start-up
     - 0.0000
     - 0.0%
   * - bench load
     - 0.0000
     - 0.0%
   * - every device
     - 0.0535
     -

Refloop's four groups hold about three quarters of the variance. Its
positive loop gain near 0.73 multiplies each of its errors about 3.7 times,
and its redesign for a lower loop gain is where most of the spread can go.
The ladder was the largest term that lies outside refloop.

Ladder short device
~~~~~~~~~~~~~~~~~~~

The tap device was one 1u/0.3u NMOS with a threshold sigma of 7.1 mV. It is
now four parallel chains of four 1u/0.3u units. Each unit keeps its
short-channel threshold, which sets beta, and the group keeps the W/L of
one unit with 16 times its gate area, so the threshold term falls by 4.
Without mismatch the tap at slow and 0 C is 85.3 mV on the extracted core,
against 84.2 mV with the single device on the schematic (scratch transients). The 16 units sit in the ladder's row of the
drawn core, chains flipped in turn.

Extracted core against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the same seeds the extracted core spreads more than the schematic, and
we have not found why:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Mismatch on
     - sigma/mean, 30 slow samples
   * - schematic, one ladder device, 32 base units
     - every device
     - 0.0535
   * - schematic, 16 ladder units, 32 base units
     - every device
     - 0.0515
   * - extracted, one ladder device, 32 base units
     - every device
     - 0.0742 (lv_sigma before this work)
   * - extracted, 16 ladder units, 32 base units
     - every device
     - 0.0948
   * - extracted, 16 ladder units, 32 base units
     - refloop only
     - 0.0742
   * - extracted, 16 ladder units, 38 base units
     - every device
     - 0.0576 (samples 1 to 30 of the 300-sample run)

The extracted runs used the trim bench's deck up to code 16 (scratch
configuration), which gives the trim bench's untrimmed_na exactly (118.034 nA
for sample 2 from both). Without mismatch the two netlists give the same
operating point at slow (V_B 0.5345 V, I_OUT 106.6 and 106.0 nA), and a 5%
wider refloop mirror device XPA moves I_OUT by 3.9% in both. The extracted
run's threshold draws are normal with unit sigma when scaled by the kit's
A_VT (``listing e`` of one sample, 328 devices). The low samples of the extracted run are low
because of V_B, which ranged from 0.489 to 0.559 V over four samples while
the drop across MR stayed within 122 to 128 mV. Each change to the drawn
core reorders the extracted devices and so reassigns every draw, which is
why the 38-unit core's first 30 samples differ so much from the 32-unit
core's. Only the 300-sample figure below is a stable estimate.

Trim range and base count
~~~~~~~~~~~~~~~~~~~~~~~~~

With I(c) near u (N + 0.5 + c), where N is the base count and u one unit's
current, a run at 32 units gives each case's reach at any N. At 32 units and
with the 16-unit ladder (trim bench, three corners and the two crossings of
``bench/crossings.toml``):

.. list-table:: Estimated reach below and above the target, %
   :header-rows: 1

   * - Base units
     - typ
     - slow
     - fast
     - ss MOS, bcs MIM
     - ff MOS, wcs MIM
   * - 36
     - 41.6 / 23.4
     - 37.2 / 25.9
     - 39.5 / 24.2
     - 12.3 / 39.4
     - 70.4 / 7.5
   * - 37
     - 37.8 / 24.5
     - 33.6 / 27.0
     - 35.8 / 25.3
     - 9.3 / 40.2
     - 65.9 / 8.8
   * - 38
     - 34.2 / 25.6
     - 30.1 / 28.0
     - 32.3 / 26.4
     - 6.5 / 41.1
     - 61.6 / 10.1
   * - 39
     - 30.8 / 26.7
     - 26.8 / 29.1
     - 29.0 / 27.5
     - 3.8 / 41.9
     - 57.6 / 11.4
   * - 40
     - 27.6 / 27.7
     - 23.6 / 30.1
     - 25.8 / 28.5
     - 1.2 / 42.8
     - 53.7 / 12.6

39 units give the widest worst reach at the three corners (26.7%) but leave
only 3.8% below the target at ss MOS with the bcs MIM. We chose 38 units.
The worst reach at the three corners is then 25.6%, which covers 400 times
any lv_sigma up to 0.064, so both goals hold for every core that meets the
lv_sigma row. The crossings keep 6.5% and 10.1%. No count covers 4 sigma at
the crossings for a sigma/mean above about 2.3% (37 units), and at 38 units
they cover 1.6%.

The unit array now holds 93 units on a 9 by 11 grid in common centroid, with
b0 at the centre and the full ring of dummies outside it. The drawn core is
281 by 231 um (64,778 um^2). ``signoff run signoff/pienar_core.toml`` passes
with zero DRC errors and an LVS match, and ``make rules`` finds no violation.

.. list-table:: Trim bench at 38 base units, no samples
   :header-rows: 1

   * - Case
     - reach_low
     - reach_high
     - step_max
     - untrimmed
     - target
   * - typ
     - 34.22%
     - 25.62%
     - 2.07 nA
     - 105.5 nA
     - 99.98 nA
   * - slow
     - 30.01%
     - 28.01%
     - 2.24 nA
     - 119.8 nA
     - 109.95 nA
   * - fast
     - 32.09%
     - 26.48%
     - 2.33 nA
     - 96.5 nA
     - 90.02 nA
   * - ss MOS, 0 C, 1.08 V, bcs MIM
     - 6.41%
     - 41.08%
     - 2.24 nA
     - 119.8 nA
     - 90.00 nA
   * - ff MOS, 70 C, 1.32 V, wcs MIM
     - 61.38%
     - 10.18%
     - 2.33 nA
     - 96.5 nA
     - 109.98 nA

Runs: ``build/work/n38_typ``, ``n38_slow``, ``n38_fast`` and
``n38_cross``. The estimate of the first table agreed with these within
0.2% of reach.

Drift at fast
~~~~~~~~~~~~~

The drift section of the same runs gives 468, 495 and 769 ppm/C at typ, slow
and fast, against 458, 482 and 772 before. Fast still misses the 700 ppm/C
aim. Its current rises by about 5 nA between 27 and 70 C, and that rise
stayed about the same in nA when a scratch copy with a smaller M2 to M1
ratio (seven units to two) lowered the current by 5%. An added current
that does not follow the loop is a leak, and so we probed the start-up
kicks with zero-volt sources (scratch transients of the schematic at fast,
code 21):

.. list-table:: Off-state leakage of the kick devices, fast
   :header-rows: 1

   * - Device
     - Node
     - 27 C
     - 70 C
   * - XKI, 0.15u/0.13u
     - VBPI
     - 35 pA
     - 216 pA
   * - XKP, 0.15u/0.13u
     - VBP
     - 31 pA
     - 187 pA
   * - XKC, 0.15u/0.13u
     - VBC
     - 29 pA
     - 174 pA

A leak from VBPI reaches IOUT multiplied by the mirror ratio (about 5), and a
leak from VBP is multiplied again by refloop's loop gain. In a scratch copy
with each of the three kicks stacked as two such devices in series, the
leakage at 70 C fell to 80, 76 and 73 pA and the drift at fast to 574 ppm/C
(typ 486, slow 497, schematic at a fixed code). The kicks belong to
pienar_startup, which is being reworked, so this branch leaves them as they
are. The open output legs were checked as well: lengthening their switches
or the cascode gate selects changed the fast drift by less than 1%.

The smaller M2 to M1 ratio tilts every corner the wrong way (typ 633, slow
649, fast 878 ppm/C, schematic), so it was dropped.

Long run at slow
~~~~~~~~~~~~~~~~

``make trim-300`` now runs bench/untrimmed_300.toml, the trim bench's
transient up to code 16 over 300 slow samples, with two ngspice jobs. It
gives the same per-sample figure as the trim bench, in about 16 s a sample
against 100 to 110 s for the whole trim deck, which would have taken about
4.5 hours on two jobs.

The run (``build/sweeps/trim_300``, 42 minutes on two jobs, extracted core
at 38 base units with the 16-unit ladder) gives a sigma/mean of 0.0722 over
300 samples, with a mean of 120.1 nA. Taken 30 at a time in seed order, the
ten blocks give 0.0576, 0.0802, 0.0843, 0.0631, 0.0543, 0.0576, 0.0758,
0.0728, 0.0838 and 0.0896. The trim bench itself gave the same figures for
samples 1 and 2 (126.541 and 121.357 nA, ``build/work/n38_trim2``).

The lv_sigma row's own 30 seeds are the first block, so the row now reads
0.0576 and passes, but the 300-sample figure is 0.0722. The core does not
meet the 6% row in fact, and the pass on the fixed seeds is luck of the
draw. The goals at the three corners hold with 0.0576 (cover 2.6% above
and 7.0% below) and would fail with 0.0722 (400 times it is 28.9%).
Refloop's terms are the ones to size, and the ladder is no longer the
largest term outside it. We did not rerun the breakdown after the ladder
change, and we did not run the whole trim bench over 30 slow samples on
the final core (about 25 minutes on two jobs).

Kicks, ready and the stability operating point, first refloop
-------------------------------------------------------------

This section covers the start-up block's kicks and ``ready`` at low supply,
and the operating point of the stability bench. Every figure names the run
that made it. Runs are ``signoff sim`` on signoff/pienar.toml or
bench/crossings.toml with the extracted core, unless a scratch deck is named.

Stability bench operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench now keeps both loops closed and probes each one where its diode
drives its gate line, with a series voltage source and a shunt current source
that are both zero at DC (Tian's method). The loop gain is
T = (Tv Ti - 1)/(Tv + Ti + 2), from the voltage injection (Tv) and the current
injection (Ti). A transient from a 10 us supply ramp runs for 300 us first and
records V_B, VBN, VBP, VBC, VBPI and the supply current at 260 us and at
299 us. The AC operating point is then solved by ngspice's transient
operating point alone (``optran 0 0 0 100n 300u 0``, supply stepped on), and
bench/measure.py fails the run when any of these figures differs from the
transient's final value by more than 1%, or when the transient still moved by
more than 0.1% over its last 40 us.

.. list-table:: Stability bench, no samples, with the start-up block below
   :header-rows: 1

   * - Corner
     - V_B
     - Supply current
     - Operating point against transient
     - Refloop peak gain
     - Isrc peak gain
     - Phase margin
   * - typ
     - 0.4715 V
     - 431.8 nA
     - 0.0002%
     - -2.49 dB
     - -12.27 dB
     - 180 deg (no crossing)
   * - slow
     - 0.5343 V
     - 365.3 nA
     - 0.0005%
     - -2.41 dB
     - -15.24 dB
     - 180 deg
   * - fast
     - 0.4272 V
     - 569.0 nA
     - 0.0007%
     - -3.35 dB
     - -10.66 dB
     - 180 deg

Typ agrees with the former bench (V_B 0.471 V, refloop -2.5 dB). Before
the start-up change below, the supply currents were 417.0, 357.8 and
536.7 nA, and the former bench gave 417 nA at typ.
Slow is measured for the first time. Row ``loop_gain`` still misses -3 dB at
typ and slow, which is refloop's own loop gain.

Failures met on the way:

- Nodesets taken from the transient (V_B, VBN, VBP, VBC, VBPI, ``ready``) did
  not converge at slow, with or without the 1 GH and 1 GF loop breaks.
  ngspice's gmin and source stepping failed and its fallback transient
  operating point, with the 1 GH inductors holding each loop open, ended near
  0 V (V_B 0.035 V). measure.py rejects that point: 93% off on V_B.
- A transient operating point cannot close a loop that is broken by a 1 GH
  inductor, which is why the loops now stay closed and are probed by Tian's
  injection.
- ``optran`` evaluated the supply's PWL at time zero (0 V). The control
  section replaces the ramp by a flat PWL at the supply before ``op``.

Each run now simulates 600 us of transient before its AC runs, about 50 s at
slow (-j 2, typ and slow together took 106 s of wall time).

Kicks and ready at low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sample 6 of the slow 1 ms runs stalled at 779.3 us (0.84 V), at node
``xcore.xsrc_ubase``. Its rerun with the start-up block's inner nodes saved
(scratch copy of that run's deck) shows why:

- The supply condition F trips near 0.76 to 0.80 V at slow, and the refloop
  kick fires.
- The kick pulls VBP down, so the sense copy reads the kick as a running loop
  at once, and the kick is released.
- Refloop cannot hold below about 0.86 V at slow. It decays from 34 nA and is
  kicked again. The slow samples show up to six kicks between 0.72 and
  0.86 V (samples 7 and 8), and the stall falls on one of these edges.

At ff, 70 C and 1.08 V on the 10 us ramp, the trickle lags the ramp (its
12 long devices form an RC of several microseconds), so every comparison
against it reads as met. V_B lags the kick as well (0.03 V at 5 us), so the
headroom condition reads as met too, and ``ready`` rose at 0.54 V.

F itself does not track the loops. DC sweeps of the start-up block alone
(scratch decks, loop ports dead) put its trip at:

.. list-table:: Trip of F, DC sweep of the start-up block alone
   :header-rows: 1

   * - Corner
     - Trip
     - Notes
   * - ss, 0 C
     - 0.84 V
     - no false reading below
   * - tt, 27 C
     - 0.44 V
     - reads as met again below 0.42 V
   * - ss, 70 C
     - 0.53 V
     -
   * - ff, 70 C
     - 0.28 V
     -
   * - ff, 0 C
     - 0.23 V
     -

The divider's current against the trickle's is nearly flat at ff and 70 C
(0.30 at 0.5 V, 0.41 at 1.08 V), because the 16 limiter devices carry the
divider there, so no ratio of the two mirrors places the trip well at every
corner. A divider of two short diodes against one of two long diodes gives
no usable ratio either: at typ and fast the short pair conducts more.

Kick supply condition
~~~~~~~~~~~~~~~~~~~~~

The refloop kick now also waits for a second condition, G. G reads a replica
of refloop's V_B branch, a PMOS diode of four 0.15u/40u units over a copy of
the ten-unit gate diode, through a one-to-one mirror against a 1u/200u copy
of the trickle. It trips where the loop can hold at slow and stays at or
near F elsewhere:

.. list-table:: Trip of G, DC sweep of the start-up block alone
   :header-rows: 1

   * - Corner
     - G
     - F
   * - ss, 0 C
     - 0.94 V
     - 0.84 V
   * - tt, 27 C
     - 0.44 V
     - 0.44 V
   * - ss, 70 C
     - 0.66 V
     - 0.53 V
   * - ff, 70 C
     - 0.28 V
     - 0.28 V
   * - ff, 0 C
     - 0.24 V
     - 0.23 V

- Made of ten 1u/20u units in series, the trickle copy moved G's trip at
  slow from 0.94 to 0.65 V, so it is one long device.
- On the samples that stalled or kicked most (2, 6, 7, 8, 19 of the slow
  1 ms run), each kick now fires once, at 0.959 to 0.980 V (scratch reruns
  of those decks).
- A lower trip was tried: 1u/300u puts G at 0.88 V at slow. Sample 10 was
  then kicked twice (0.907 and 0.929 V), and sample 7 stalled at its one kick
  (0.84 ms). It was not kept.

Ready delay
~~~~~~~~~~~

``ready`` follows the four conditions only after they have held for 10 to
30 us. A timer node starts at VDD through a 236 fF MIM capacitor to VDD, is
held there while any condition fails, and is pulled down by an eighth of the
trickle. The trickle is weakest on a fast ramp, so the delay grows when the
conditions are least reliable. The timer draws no current once ``ready`` is
high. With 97 fF the delay was about 10 us, and at slow on the 1 ms ramp
``ready`` then came 50 us after the late kick, with 39% error at the first
window.

Results
~~~~~~~

.. list-table:: Startup bench, no samples, after both changes
   :header-rows: 1

   * - Corner, ramp
     - settle_us
     - ready_v
     - ready after 1.08 V
     - window_err_pct
   * - typ, 10 us
     - 108.6
     - 1.200 V
     - 21.5 us
     - 17.4
   * - typ, 1 ms
     - 5.7
     - 0.882 V
     - before
     - 1.49
   * - slow, 10 us
     - 132.6
     - 1.080 V
     - 37.7 us
     - 22.3
   * - slow, 1 ms
     - 20.7
     - 1.013 V
     - before
     - 16.8
   * - fast, 10 us
     - 58.3
     - 1.320 V
     - 12.6 us
     - 3.05
   * - fast, 1 ms
     - 3.9
     - 0.756 V
     - before
     - 1.70
   * - ff, 70 C, 1.08 V, 10 us
     - 61.2
     - 1.080 V
     - 14.7 us
     - 2.80
   * - ff, 70 C, 1.08 V, 1 ms
     - 2.7
     - 0.737 V
     - before
     - 1.37

Before the change, the same bench gave at ff, 70 C and 1.08 V on the 10 us
ramp 78.8 us, ``ready`` at 0.541 V and 29.8%, and at slow on the 1 ms ramp
5.1 us, ``ready`` at 0.998 V and 1.50%. The pending list gives 31% (typ) and
47% (slow) at the first window on the 10 us ramp.

.. list-table:: Row lv_startup, slow, 30 samples a ramp
   :header-rows: 1

   * - Run
     - Finished
     - settle_us, 1 ms
     - ready_v, 1 ms
     - window_err_pct, 1 ms
     - settle_us, 10 us
   * - before
     - 29 of 30 (1 ms only run)
     - 0.5 to 9.3
     - 0.835 to 1.027 V
     - 0.28 to 86.9
     - up to 148 (pending list)
   * - ready delay alone
     - 58 of 60 (samples 2 and 19 stalled at 0.69 and 0.72 ms)
     - 0.3 to 9.4
     - 0.859 to 1.041 V
     - 0.97 to 79.4
     - not read
   * - G and ready delay
     - 60 of 60
     - 0 to 56.4
     - 0.991 to 1.054 V
     - 0.85 to 44.2
     - 66.1 to 150.0

- Every run finishes, and ``ready`` never rises below 0.99 V at slow on the
  1 ms ramp, nor before the supply is final on any 10 us ramp.
- The later kick costs settling at slow on the 1 ms ramp. Three samples (10,
  27, 29) now take 53 to 56 us after the supply is final, against 9.3 us at
  most before. At the nominal slow corner the first window sees 16.8% error
  against 1.50% before. On the 10 us ramps the first window improves at
  every corner.
- Sample 24 on the 10 us ramp is still 1.2% off at the end of the trace,
  so its settle_us is the whole trace (150 us).

Supply current and calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up block draws 164, 92 and 285 nA after start at typ, slow and
fast, against 149, 85 and 259 nA before (startup bench decks, supply current
less both loop supplies, 300 us after a 1 us supply edge). G's replica path
is the difference. The block was already well over its 60 nA budget before
this change, and that stays open.

The calib bench at slow on the 1 ms ramp gives 0.40% (0.27% at 27 C), with
done 274 us after 1.08 V. On the 10 us ramp it gives 0.41%, and
worst_us of 391.9 us against the 400 us limit, since ``ready`` now comes
37.7 us after 1.08 V there (startup bench). The planted fault (``ready`` without the headroom
condition, patch regenerated for the new netlist) no longer moves the typ
corner (-0.35% on the 1 ms ramp) but still fails row ``function`` at fast on
the 1 ms ramp (11.4%), so its fault check still has a failing corner.

Other things tried
~~~~~~~~~~~~~~~~~~

- The kick held until the loop was sensed running and the headroom condition
  was met, with a half-trickle kick current. On sample 6 the held kick drove
  refloop to its high-current state (V_B 0.73 V, 370 nA) and never let go.
- A kick of a sixteenth of the trickle under a sense threshold of a quarter,
  so that the kick alone cannot read as running. Sample 6 kicked once and
  finished, but the weak kick moves the loop nodes slowly: at slow the 10 us
  ramp took 148 us to the 1% band and ``ready`` came 74 us after 1.08 V,
  against the 46 us that the calibration time allows.
- The ready delay alone left the kicks as they were. Two slow samples still
  stalled (table above).

Still open
~~~~~~~~~~

- The kick still reads itself as a running loop. G keeps it above the loop's
  holding supply at slow with about 80 mV of margin over the highest kick
  seen before (0.859 V), not by construction.
- Below about 0.42 V at typ, F and G read as met, and the kicks may fire
  there. ``ready`` can pulse there too, below the 0.45 V that the SAR's input
  bridge reads as high.

Second refloop sizing and the merged circuit
--------------------------------------------

A closed-loop scratch run of refloop alone at slow (30 samples) gave V_B a
spread of 13.3 mV with the 2u/4u pair. With mismatch on one group at a time
the pair gave 8.6 mV, the gate diode 6.8 mV, the resistor 3.8 mV and the PMOS
mirror 3.3 mV. The pair is now 2u/8u (W/L 1/4, the same diffusion), the gate
diode two strings of four units and the resistor four strings of four, with
the same W/L as before. V_B's spread fell to 7.7 mV, V_B moved by less than
2 mV at each corner, and the pair's longer gates let two of the four VBN
capacitors go.

The branches of the other two helpers were merged on top of it: the 38-unit
base leg and the 16-unit ladder device, the stability bench with Tian's
injection, the start-up block with condition G and the ready delay, and the
same-supply staircase in the startup bench. Two things changed in the merge:

- The SAR's idle period came out again. With the ready delay, ``ready``
  comes up to 38 us after 1.08 V at slow, and one period more put the
  calibration at 409.6 us (calib bench at slow, 10 us ramp). The new refloop
  is within 0.2% one period after ``ready`` without it.
- The middle nodes of the kick stacks floated between kicks. The falling
  edge of a kick left them up to 33 mV below VSS, the kicks leaked more into
  VBP and VBC until they crept back, and isrc sat 0.4% below its value from a
  1 us supply edge at slow. They now rest at VSS through a long NMOS while
  the kick is off. A rest on the trickle diode stalled the solver on the
  1 ms ramp at typ and fast.

Whole ``signoff run`` of signoff/pienar.toml on the working tree, 24 December
2026, before the clean-clone CI (29.7 minutes on 8 cores, extracted core):

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
   * - startup, 10 us ramp
     - 25.1 us
     - 28.9 us
     - 26.6 us
   * - lv_startup, 60 slow runs
     -
     - at most 30.1 us, all finish
     -
   * - loop_gain, refloop / isrc
     - -7.4 / -12.2 dB
     - -7.1 / -15.2 dB
     - -8.7 / -10.6 dB
   * - refloop_equilibria, loop bench gain
     - 1, -7.5 dB
     - 1, -7.1 dB
     - 1, -8.9 dB
   * - ready_settled, 10 us / 1 ms ramp
     - 0.015 / 1.41%
     - 0.009 / 1.15%
     - 0.11 / 2.53%
   * - drift
     - 655 ppm/C
     - 498 ppm/C
     - 330 ppm/C
   * - line
     - 0.75 %/V
     - 1.44 %/V
     - 0.36 %/V
   * - lv_sigma, 30 seeds
     -
     - 0.0565
     -
   * - trim reach low / high
     - 27.6 / 29.3%
     - 26.3 / 30.0%
     - 27.0 / 29.4%

Long run and crossings with the final circuit
---------------------------------------------

``make trim-300`` (trim bench up to code 16, 300 slow samples, extracted
core, 27 minutes on five jobs) gave a sigma/mean of 0.0497 over 299 samples,
with a mean of 123.8 nA. Sample 206 stopped with a timestep too small at
25.6 us, during start-up, at node ``xcore.xsrc_u4`` (an output leg's unit
drain), so it gave no figure. Its 30-sample blocks range from 0.0417 to
0.0565, and the lv_sigma row's own seeds are the block at 0.0565. The stall
is a failure of the run, recorded here and not taken as a pass.

``make crossings`` (extracted core, no samples, 10 us ramp for the startup
bench) gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - reach_low
     - reach_high
     - step
     - startup
     - ready_settled
     - loop gain
   * - ss, 0 C, 1.32 V, wcs MIM
     - 25.9%
     - 30.2%
     - 2.34 nA
     - 21.3 us
     - 0.008%
     - -7.1 dB
   * - ff, 70 C, 1.08 V, bcs MIM
     - 27.4%
     - 29.3%
     - 2.10 nA
     - 29.5 us
     - 0.074%
     - -8.9 dB
   * - ss, 0 C, 1.08 V, bcs MIM
     - 3.4%
     - 42.7%
     - 2.30 nA
     - 28.9 us
     - 0.012%
     - -7.1 dB
   * - ff, 70 C, 1.32 V, wcs MIM
     - 55.1%
     - 13.7%
     - 2.39 nA
     - 26.6 us
     - 0.078%
     - -8.9 dB

- ``ready`` now rises at the final supply at ff, 70 C and 1.08 V (it rose at
  0.54 V before the ready delay), and the first window sees 0.074%.
- Every crossing has one refloop equilibrium, and the comparator's trip
  point stays within 0.26 mV.
- The trim range does not cover the MIM/MOS crossings at 400 times the
  sigma/mean of the long run (19.9%): with the ss MOS and the bcs MIM it
  reaches only 3.4% below the target (the search ends at code 1), and with
  the ff MOS and the wcs MIM only 13.7% above it. The range spans about 57%
  in all, and the two crossings pull the target 20% apart in opposite
  directions, so no base count serves both. A wider range needs more code
  bits or a larger step, and the step is already at 2.39 of 2.5 nA.

The clean-clone ``.ci/run`` of the same commit gave the same table (exit 0,
1,768 s of signoff and 1,809 s in all on 8 cores).

SAR bench around the model
--------------------------

The SAR's RTL runs in Verilator inside the model's top, ``pienar_model``,
with ``pienar_model_analog`` around it (the trimmed source, the integrator on
IOUT_CAL and the comparator fired by ``fire``); the bench reads the inner
nets. The expected code and done time come from the model's equations
(``search()``, ``done_time()``, ``i_calibrated()``), never from the RTL. The
bench sets its own parameters (70 nA base leg, 2.4 nA step, 1.2 nA half leg,
6.1 pF, 2 mV comparator offset, small temperature and supply slopes), picks
each target through VREF, and draws every random choice from one fixed-seed
generator. ``tests/logic/run.sh`` (``make test-logic`` and the ``logic``
bench) builds it and the Icarus reset test afresh and fails on a compile
error, a crash, a run without its figures or a run past 6,000 rising edges.

- Each of the 32 codes with the target 0.01 step below and above that code's
  current, at random temperature, supply, duty cycle (0.4 to 0.6) and phase of
  ``ready``, and 16 random targets, some outside the trim range.
- ``ready`` falling after 1 to 11 rising edges and after done, then rising
  again, once while the clock is held.
- The clock held high or low after each rising edge from 2 to 11, as
  ``ready`` rises, and after done.

Each calibration is checked for its code, its done time against
``done_time()`` and the (11 + D)T bound, 11 rising edges and 5 windows, IOUT
off during the search and equal to the calibrated current after it, and
everything held for four edges after done. While the clock is held nothing
may change. A window that contains the hold integrates over its real length,
and the expected code is the model's search with each window's real length,
so 9 of the 19 held-clock cases end on another code than ``search()`` at one
period. The Icarus test starts three copies of the SAR from unknown
``ready``, ``cmp`` and clock and counts X or Z output bits after reset, after
``ready`` rises, after a spell of unknown ``ready`` mid-search, through a
whole calibration and after done with the clock stopped (63 samples of 8
bits).

``signoff sim signoff/pienar.toml logic`` gave 0 failures in 14,259 checks,
116 cases and 0 reset unknowns, in about 14 s, almost all of it the
Verilator build. No SAR bug was found. Failures of the bench itself:

- The model and the RTL carry no timescale, so Verilator refused the build.
  The script passes ``--timescale 1ns/1ps``.
- The first case expected done one period late, because the bench took time
  zero as the clock's grid while the first edge comes at T/4.
- At first only 2 of the 19 held-clock cases changed the code, because a
  longer window cannot drop a bit that the target drops anyway. The target of
  a window case now has that bit set.

The planted logic fault (``tests/faults/sar_done_one_bit_early.patch``) sets
done with the fourth decision. On a copy the bench gave 510 failures. Eight
other slips tried on copies and not kept gave 328 to 1,420 failures each
(inverted comparator sense, code or capture flop left out of the reset,
``integ`` opening at the falling edge, ``fire`` without the window gate, the
trial bit shifted by two, no done gate on the window, a window closed only
while ``cmp`` is low), and the code left out of the reset also gave 150
reset unknowns.

SAR through the stock flow
--------------------------

``flow/run_flow.sh`` (``make flow`` and the ``flow`` bench) runs the SAR
through ORFS in ``$FLOW_HOME`` on ihp-sg13g2 with sg13g2_stdcell, with every
result under build/flow, then opens ``6_final.odb`` with the flow's SPEF in
one OpenROAD session a corner, each with only that corner's Liberty loaded:
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) for setup, hold and recovery
slack with derates of 1.05 late and 0.95 early and for slew, capacitance and
fanout violations, slow for ``check_antennas``, and typical (1.2 V, 25 C)
for power and area. ``violations`` adds the detailed router's DRC count,
the antenna nets, and the electrical violations at both corners.

- ``CORNERS = slow fast`` with both Liberty files and a hold margin of
  0.1 ns, ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100`` for the
  Liberty fanout limit of 8, tracks at 0.48 by 0.42 um on Metal1 to Metal5 with
  a layer adjustment of 0.3, fill cells without decaps, 30% utilisation (a
  97 um square die, most of it the core margin for the rings).
- CLK runs at 30,517.578 ns. A setup uncertainty of 0.1 T covers half-cycle
  paths at a high fraction of 0.4 to 0.6, so setup slack is about 6,100 ns
  and the figures are set by hold. Ports get 0 to 0.2 T of delay and 10 fF
  of load. ``ready`` keeps its recovery check and has no removal check,
  because only ``armed`` sees it near an edge and then sets one period later.
- ``sta::max_fanout_violation_count`` crashed OpenROAD (signal 11) as the
  first check of a session. The script runs ``report_check_types`` first.

The first routed SAR drew 56 nW after calibration (typical Liberty, CLK
alone toggling): 27 nW of flip-flop clock-pin power, 14 nW in the clock tree
and 17 nW of leakage, against 20 nW in the architecture's budget. The SAR now
gates its own clock with ``done``, which rises at a falling edge while CLK is
low, so the gate cuts no pulse short and ``ready`` falling opens it again.
Synthesis maps it to one NAND2B at the root of the tree. OpenSTA carries the
clock's activity through the gate, so ``power_nw`` is built from the leakage
of every cell and the gate's own power. The whole-macro calib bench at typ
gave the same code, error and time after the change (``signoff sim``, 10 us
ramp).

``make flow`` with the gate gave a slack of 0.373 ns at slow and 0.098 ns at
fast (both hold), no violation, 1,333.6 um^2 of cells (80 cells, 16 of them
flip-flops) and 16.4 nW held (71.8 nW during the search at OpenSTA's default
input activity), in about 62 s on 2 cores. Parasitics are the flow's one
OpenRCX extraction at both corners. Minimum pulse width is not in the slack
figures, and no KLayout DRC or LVS of the routed GDS is run.

Real-number model
-----------------

The model (model/pienar_model.sv) gives I_OUT as a straight line in the code
with a half leg, times a quadratic in temperature and a linear term in the
supply about a reference point, and it integrates that current on c_int for
one clock period and compares the result with VREF plus an offset. The SAR is
the RTL itself. The bench ``model`` fits its parameters at each corner from
block runs of that corner, calibrates the model in Verilator
(model/pienar_model_run.sv, built by ``make model``), runs the whole macro in
transistors on the calib bench's deck, and prints

    error_pct = (I_model - I_transistor) / I_transistor * 100

against the specification's 3%. Every fitted value comes from the same
command's own runs, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core
is the extracted layout. The figures are from the model and from the
extracted core, with the start-up and the front end as schematics.

The block runs, each from a dead supply:

- the core at all 32 codes with done low into IOUT_CAL held at 0.25 V, the
  middle of the integrator's swing, and again with done high into the
  consumer's diode (two 900 us transients, codes read 19 us after each step);
- the half leg, the mean of done high minus done low over the codes;
- the code the SAR would pick, from 0 to 70 C in nine 300 us transients
  (read 285 us after the ramp) and from 1.08 to 1.32 V on the core bench's
  staircase;
- the front end's capacitance on INT by AC, reset off and comparator
  precharged;
- the core's own capacitance on IOUT_CAL, from a 0.1 V triangle on the held
  node after the last code (rising and falling currents at the same voltages
  differ by 2C dV/dt);
- the comparator's trip point against VREF behind 10 kOhm, on the calfe
  bench's staircase with one instance.

i_base and i_unit are a least-squares line through the 32 done-low currents,
tc1 and tc2 a quadratic about the corner temperature, line a straight line
about the corner supply, and c_int the front end's capacitance plus the
core's. Each fit's worst residual is printed.

Results
~~~~~~~

``signoff sim signoff/pienar.toml model --corner C --samples 0 -j 1``, one
corner at a time, before the SAR's clock gate went in (the gate changes
nothing before done):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model code, I_OUT
     - Transistor code, I_OUT
     - error_pct
     - Run time
   * - typ
     - 11, 100.70 nA
     - 11, 100.67 nA
     - 0.031%
     - 3 min 55 s
   * - slow
     - 11, 111.94 nA
     - 11, 111.94 nA
     - 0.004%
     - 4 min 20 s
   * - fast
     - 11, 90.93 nA
     - 11, 90.81 nA
     - 0.126%
     - 2 min 53 s

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Corner
     - i_base
     - i_unit
     - i_half
     - tc1
     - tc2
     - line
     - c_int (front end + core)
     - v_offset
     - worst residual
   * - typ
     - 77.32 nA
     - 2.035 nA
     - 0.999 nA
     - -622 ppm/K
     - -4.31 ppm/K^2
     - 0.56 %/V
     - 6.144 pF + 43 fF
     - 0.26 mV
     - 0.16% (temperature)
   * - slow
     - 85.92 nA
     - 2.263 nA
     - 1.134 nA
     - 76 ppm/K
     - -8.63 ppm/K^2
     - 1.74 %/V
     - 6.751 pF + 43 fF
     - 0.26 mV
     - 0.20% (temperature)
   * - fast
     - 69.95 nA
     - 1.834 nA
     - 0.806 nA
     - 984 ppm/K
     - 13.0 ppm/K^2
     - 0.20 %/V
     - 5.537 pF + 45 fF
     - 0.25 mV
     - 0.35% (temperature)

The largest residual of the code line is 0.31% at fast, so the model's
search can differ from the transistors' by one code only where the target
falls within about that share of a code's current.

The capacitance on the integrator is 85 to 87 fF above the bare MIM at every
corner (42 fF in the front end, 43 to 45 fF in the extracted core). That is
1.4% of the current, above the 0.9% line for 50 fF in the calibration error
budget. It shows as the mean of the 1,000 draws below.

Box and mismatch records
~~~~~~~~~~~~~~~~~~~~~~~~

``make model-box`` runs the model bench at the three corners (-j 2, 6 min
15 s of wall time, 10 min of CPU) into build/sweeps/model, then calibrates the
model at every point of the box (0 to 70 C in 10 C, 1.08 to 1.32 V in 40 mV)
and holds each code across the whole box. Errors are against C*V/T at the
corner's bare MIM, as in the calib bench. The target fails, and the failure
is the record:

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated in place, worst
     - Code held across the box, range
     - Codes
   * - typ
     - +2.22% (60 C, 1.32 V)
     - -2.84 to +6.29%
     - 11 to 13
   * - slow
     - +2.24% (50 C, 1.20 V)
     - -1.95 to +6.37%
     - 11 to 13
   * - fast
     - +2.51% (0 C, 1.32 V)
     - -0.92 to +3.04%
     - 11, 12

Calibrated where it runs, the macro stays within 5% over the box. With the
code from one power-up held while the temperature moves by 60 to 70 C, the
current leaves 5% at typ and slow: a code trimmed hot and read cold runs
6.3% high, because the drift at typ (-622 ppm/K) and slow adds to the 1.4% of
parasitic capacitance. The drift row's 800 ppm/C allows up to 5.6% over the
range on its own, so the held case cannot close inside 5% with that budget.

``make model-1000`` draws 1,000 sets (numpy default_rng, seed 1) from the
same fitted folders. One gain factor with the sigma/mean of 0.0497 from
make trim-300 scales every leg, and the comparator adds an offset with the
sigma of 1.53 mV that the cmp_offset row gives at typ (4.59 mV at 3 sigma
over 30 samples). The model then calibrates each draw at the corner. The
CSVs are build/sweeps/model_1000_CORNER.csv and the plot doc/model_1000.png.
These figures come from ``bench/model_sweeps.py draws`` run by hand on the
same build/sweeps/model folders, because that make run had stopped at
model-box's failure. ``make model-1000`` now depends on the fit alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed, code 16
     - Calibrated mean
     - Sigma
     - Worst
     - Beyond 5%
   * - typ
     - 110.6 nA, sigma/mean 0.0492
     - +1.43%
     - 0.67%
     - +3.21%
     - 0
   * - slow
     - 122.9 nA, 0.0492
     - +1.31%
     - 0.68%
     - +3.13%
     - 0
   * - fast
     - 99.8 nA, 0.0492
     - +1.55%
     - 0.65%
     - +3.31%
     - 0

The draws scale every leg alike. Mismatch between the unit legs, which
widens the steps, is not drawn.

Planted fault
~~~~~~~~~~~~~

tests/faults/calfe_reset_on_fire.patch puts FIRE on the gate of the lower
reset device in pienar_calfe in place of RST. The front end's capacitance and
trip point, as the block runs read them, do not change, but the integrator
is never cleared. The whole macro then clears every bit and ends at code 0.
A run of the patched copy in a scratch clone (``signoff sim`` of the model
bench, one corner at a time) missed the row at every corner, with the fitted
parameters identical to those of the clean tree:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, code 0
     - Model, code 11
     - error_pct
   * - typ
     - 78.42 nA
     - 100.70 nA
     - +28.4%
   * - slow
     - 87.06 nA
     - 111.94 nA
     - +28.6%
   * - fast
     - 71.63 nA
     - 90.93 nA
     - +26.9%

Its [[fault]] entry reruns the row at every corner in each ``signoff run``.

Failures met
~~~~~~~~~~~~

- ngspice loads no OSDI model in a command's folder, since signoff writes no
  .spiceinit there. The bench writes its own, with the OSDI files that sit
  beside the kit's model libraries named in the header.
- The first whole-macro deck included bench/calib.inc after its own control
  section. calib.inc holds the calib bench's control section as well, so the
  macro ran twice, and the schematic core behind its include was dropped by
  ngspice only as a redefinition. The bench now writes a copy of calib.inc
  without the includes of cells that the netlist holds, with the SAR's
  d_cosim path made absolute, and any redefinition fails the run.
- At slow the first fit, with c_int from the front end alone, chose code 10
  where the transistors chose 11 (error_pct -2.0%). The target fell within
  0.2% of I(11). V_INT at the last fire was 0.4993 V on the transistors
  against 0.5009 V predicted, 0.46% apart, which is the 43 fF that the
  extracted core hangs on IOUT_CAL. The triangle run now adds it, and the
  trip point is measured too.
- Icarus left the SAR unknown, because ready sat at 0 from time zero and its
  asynchronous reset saw no edge. The model's top drives ready from unknown
  to 0 at time zero. Verilator starts the flops at zero and needed no change.

Run times with the model, logic and flow
----------------------------------------

The clean-clone ``.ci/run`` of commit 79d4f3e, on 25 December 2026, passed
in 1,629 s on 8 cores, of which 1,581 s were the two ``signoff run`` calls:
1,320 s for the macro's rows, 251 s for its three planted faults (the model
fault reruns the model bench at three corners, the circuit fault the calib
bench at six cases), and about 14 s for the core's own configuration. That
is within the 30 minutes aimed at. Two earlier clean-clone runs of the same
work, on a machine since reset and from commits that did not survive it,
took 2,084 and 2,360 s with the same figures, so the time varies with the
machine by about a third. In this run the model bench took 2.3 to 3
minutes of one core a corner and the flow under one minute on two. Every figure of the
analog rows was the same as in the run before the model, logic and flow
went in. All three macro faults and the core's layout fault were caught.

Held code and wakes in the SAR
------------------------------

The SAR keeps its search flops on the reset of ``ready``, so PD, which pulls
``ready`` low, clears every search at once. The result of a search lives in a
register of its own, ``held_code`` with a flag ``held``, loaded at the falling
edge that stores the fifth decision and cleared only by ``por_n`` low. The
rules of a wake are:

.. list-table::
   :header-rows: 1

   * - Case
     - Behaviour
   * - Power-up (``held`` clear)
     - A search, whatever RECAL says. A result of 0 or 31 is held as before.
   * - Wake, RECAL low at the capture edge
     - No window. The held code drives the legs with the integrator in reset
       and DONE low, and DONE rises at the second falling CLK edge after
       ``ready``, one to two periods after it.
   * - Wake, RECAL high at the capture edge
     - A search. A result of 0 or 31 (VREF not back) leaves the held code
       in place, and DONE rises with it at the usual time.
   * - ``ready`` low (PD or a supply dip)
     - DONE, INTEG and FIRE low, CODE shows the held code.
   * - Supply collapse (``por_n`` low)
     - The held code and its flag clear, so the next wake searches.

RECAL is read once, at the capture edge, the first rising CLK edge after
``ready`` rises, and a change after that edge does nothing. CODE shows the
trial code only between the edge that sets 10000 and DONE. The held-code
DONE comes at a falling edge, while CLK is low, so the clock gate cuts no
pulse. The flop ``woken`` marks the first falling edge after ``ready`` and,
like ``armed``, sees ``ready`` near an edge, which only moves DONE by one
period. The trial bit is now the lowest set bit of the trial code, so the
one-hot trial register is gone.

The model carries the same rules. ``pienar_model_startup`` pulls ``ready``
low at once with PD, raises it t_ready after the supply meets 1.03 V or t_wake
after PD falls on a steady supply, sets ``por_n`` with it and clears
``por_n`` below 0.5 V. The model bench fits both delays from its own
core and start-up run (a 10 us ramp and PD high from 150 to 250 us, t_ready
from the end of the ramp), and the model then wakes once on the held code
and once with RECAL. ``signoff sim signoff/pienar.toml model`` at the three
corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - error_pct
     - t_ready
     - t_wake
     - Model, PD fall to DONE, held code
     - Model, PD fall to DONE, RECAL
   * - typ
     - 0.031%
     - 16.4 us
     - 18.9 us
     - 56.6 us
     - 356.8 us
   * - slow
     - 0.380%
     - 30.0 us
     - 38.5 us
     - 87.1 us
     - 387.3 us
   * - fast
     - 0.121%
     - 10.1 us
     - 14.3 us
     - 56.6 us
     - 356.8 us

Both wakes ended on code 11 at every corner. These runs used the start-up
block as it stood in the working tree, with its PD gates and ``por_n`` latch
not yet committed. A scratch copy of the top with ``por_n`` from a source
calibrated at typ to code 11 (DONE at 358.6 us, 100.66 nA), then woke on the
held code 52.2 us after PD fell at 100.70 nA, and with RECAL high searched
again to code 11, 360.5 us after PD fell.

The logic bench now drives PD, RECAL and the supply of the model's top. Its
new cases are PD in both phases after each rising edge of a search, PD after
each edge of a held-code wake, PD pulses of 0.3 T and 0.05 T, PD with the
clock held and a PD pulse with ``ready`` inside one hold, RECAL changed after
the capture edge, RECAL wakes with VREF absent and above the range, a supply
dip, a collapse during PD and a power-up with PD held high. Half of the
code sweep starts from a power-up and half from a RECAL wake. Every held-code
wake checks its DONE against the edge record and ``wake_done_time()``, and
every falling edge of the gated clock must come with CLK's own.
``signoff sim signoff/pienar.toml logic`` gave 0 failures in 24,781 checks,
173 cases, and 0 unknowns in 254 samples of the Icarus test, which starts one
side with PD low and one with PD high, each with three clocks.

The planted fault tests/faults/sar_held_cleared_by_ready.patch gives the held
code the reset of the search flops. On a copy the bench gave 3,207 failures.
The older fault, done with the fourth decision, gave 3,814 with the new RTL.
Other slips tried on copies and not kept: the held code loaded on every
search (233 failures), the held flag never set (1,621), DONE of a held-code
wake at the first falling edge after the capture edge (67) and RECAL read at
every rising edge (83).

``make flow`` on the new RTL gave slacks of 0.377 ns at slow and 0.098 ns
at fast (hold), no violation, 1,778 um^2 of cells with 19 flip-flops, 21.2 nW
with the code held, 20.7 nW of leakage with CLK stopped (the SAR's part in
power-down, about 17 nA at 1.2 V) and 102 nW during the search at OpenSTA's
default activity.

Failures met:

- The Icarus test left the held code unknown, because ``por_n`` fell from
  unknown at time zero before the SAR's processes waited on it. The start-up
  model now sets its levels after a zero delay, and the Verilator logic bench
  is built without ``--no-sched-zero-delay``.
- RECAL read at every rising edge first passed the bench, because a
  held-code wake with ``ready`` in the high phase raises DONE before the
  second rising edge. The RECAL cases now put ``ready`` in the low phase.
- The bench's own expected held code went stale when PD came after DONE. It
  now takes the search's result before PD rises.
- The first routed SAR with the held code leaked 26.9 nW (24 flip-flops, 12
  port buffers and buf_4 clock buffers). Without the trial register it was
  23.5 nW, and with ``DONT_BUFFER_PORTS`` and a clock tree of buf_1 it is
  20.7 nW. ``ABC_AREA`` gave 22.6 nW and was dropped. The Blocks table's
  20 nW is still missed by 1.2 nW.
- The logic script wiped build/logic, where signoff's own run folders had
  been put, so it now builds in build/logic_bench.

CI run time
-----------

The clean-clone ``.ci/run`` of the landed main before this change took
13,344 s of CPU (2,099 s of wall time on 8 cores). CI has 7,200 s and a later
machine may have two cores, so the CPU of the whole run must stay under
7,000 s. Most of it went to benches that simulated more than their rows read:

- The trim, drift, line and ladder benches shared one deck, which ran the
  code sweep, the code choice at 27 C, the temperature sweep and the supply
  steps every time. Each figure was simulated four times at each corner, and
  each of the 30 slow samples for lv_sigma ran all four transients to read
  code 16.
- The calfe bench stepped three front ends and the parasitic instance through
  41 decisions in each of the 30 typical samples, of which cmp_offset reads
  one trip point.
- The planted reset fault failed the model row, so every ``signoff run``
  reran the model bench at three corners for it.

Each core bench now has its own deck around bench/core.inc:

- bench/trim.sp reads the target and the 32 codes. In a mismatch sample it
  reads code 16 alone, since lv_sigma and lv_sigma_stretch take nothing
  else. It first stopped at 595 us, after the sweep had reached code 16;
  it now holds code 16 from power-up and reads it 295 us on, as the drift
  bench reads its code, which halves a sample's run (23 to 12 s). Over 8
  slow samples the new read lies 0.027% below the old one in every sample
  (0.035 nA), because the old one came 19 us after the switch from code 15
  to 16. A probe device (1 um by 1 um, all terminals at VSS) tells a
  sample from a corner run, because the kit's mismatch model draws every
  device's width and the probe reads exactly 1 um only in a corner run. It is
  the last instance of the deck, so the core's draws are unchanged. The trim
  script prints untrimmed_na alone for a sample and still fails on a missing
  code in a corner run. ``make trim-300`` and ``make mismatch-breakdown`` run
  the same deck.
- bench/drift.sp chooses the code at 27 C and sweeps 0 to 70 C. It also
  writes the ladder tap, so the ladder bench is gone and ladder_beta reads
  ``drift.ladder_beta_mv``.
- bench/line.sp chooses the code at 27 C and steps the supply.

bench/calfe_trip.sp holds one front end with VREF driven directly. A coarse
pass of 2 mV steps from 10 mV below VREF brackets the trip point, and a fine
pass of 0.5 mV steps climbs the bracket from its low end with the step and
fire timing of the calfe bench. It meets the same levels after the same
history as the 41-step staircase, with 16 decisions. cmp_offset reads its
``trip_mv``. The calfe bench keeps its three instances and the parasitic
charge, and runs at typ only, for the r2_trip rows.

The trip deck also checks the integrator's reset. After the fine pass RST
rises with FIRE low, the stack holds INT against the 100 kOhm feed, and the
deck prints the stack's on resistance. Row int_reset holds it to 100 kOhm,
which clears 6.7 pF from 1.32 V to 10 uV within 8 us, inside the SAR's
shortest reset of about 12 us. The planted fault calfe_reset_on_fire (FIRE in
place of RST on the lower device) is now aimed at that row:

.. list-table::
   :header-rows: 1

   * - Corner
     - reset_kohm, clean
     - reset_kohm, fault
   * - typ
     - 4.95
     - 5.0e10 (the deck's 1 nV floor on the feed's drop)
   * - slow
     - 6.68
     - 5.0e10
   * - fast
     - 4.60
     - 5.0e10

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Both decks ran on one frozen copy of spice/ and of the drawn core's GDS,
because the start-up block changed while the runs were made (the same copy
gives drift 335 ppm/C and line 0.50 %/V at fast, against 324 and 0.36 before
that change). The old figures come from the shared deck, the new ones from
the split decks.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, old / new
     - slow, old / new
     - fast, old / new
   * - trim.untrimmed_na
     - 110.95 / 110.95
     - 123.28 / 123.28
     - 100.41 / 100.41
   * - trim.reach_low_pct
     - 27.650 / 27.650
     - 26.330 / 26.330
     - 26.950 / 26.953
   * - trim.reach_high_pct
     - 29.263 / 29.264
     - 30.047 / 30.047
     - 29.363 / 29.363
   * - trim.step_max_na
     - 2.167 / 2.164
     - 2.307 / 2.307
     - 2.392 / 2.392
   * - drift.tc_ppm
     - 655.24 / 655.24
     - 498.20 / 498.19
     - 334.80 / 334.80
   * - ladder_beta, mV
     - 110.25 / 110.25
     - 141.82 / 141.82
     - 76.67 / 76.67
   * - line.reg_pct_per_v
     - 0.7299 / 0.7299
     - 1.4224 / 1.4224
     - 0.5004 / 0.5004
   * - calfe.trip_mv_r0 / calfe_trip.trip_mv
     - 0.2582 / 0.2540
     - not run
     - not run

The trim deck's currents differ from the old deck's by 4e-5 to 6e-5 of their
value at every code, from the probe's presence in the solver, which moves the
typical step by 0.14%. Drift, ladder and line are the same to the printed
digits. Over the 27 slow samples that both decks finished, code 16 agrees
sample for sample within 1 pA and the sigma/mean is 0.04856 in both.

cmp_offset moved from 4.29 to 4.48 mV (3 sigma above the mean, sigma 1.33 and
1.36 mV, 30 typical samples). The trip deck holds one front end and three kit
cells where the calfe bench held four front ends and twelve, so each sample's
front end takes other values from the seed's sequence. That is a new set of 30 draws,
not a change of the circuit, and a 30-sample sigma scatters by about 13%.

Stalled slow samples
~~~~~~~~~~~~~~~~~~~~

On today's netlist some slow samples stop with a timestep too small between
25 and 27 us, during start-up, at node xcore.xsrc_u4 (an output unit's
drain): sample 11 in the old deck before the start-up change, samples 29 and
30 in the old deck and sample 8 in the new one on the frozen copy. Which
sample stalls moves with the solver's time points, so the split did not
cause it and cannot cure it. lv_sigma is not measured while one sample
stalls, and the start-up must be made robust there.

Run times
~~~~~~~~~

Each figure is the user and system time of ``/usr/bin/time signoff sim``
over the runs that it made, on the frozen copy with two runs at a time while
other simulations shared the machine. Note that ``signoff sim`` with several
corners runs a bench's samples at each of them, so samples were run at their
row's corner alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU a run
     - CPU in all
   * - trim, corners
     - 3
     - 39 s
     - 116 s
   * - trim, slow samples
     - 30
     - 31 s
     - 930 s
   * - drift
     - 3
     - 127 s
     - 381 s
   * - line
     - 3
     - 39 s
     - 118 s
   * - calfe
     - 1
     - 46 s
     - 46 s
   * - calfe_trip
     - 33
     - 5.3 s
     - 176 s
   * - calfe_reset_on_fire fault
     - 3
     - 6.4 s
     - 19 s
   * - stability
     - 3
     - 132 s
     - 397 s
   * - loop
     - 3
     - 1.7 s
     - 5 s
   * - ``make calib`` (SAR and core built, two calib runs at typ)
     - 2
     - 72 s
     - 144 s

The commands were ``signoff sim build/cpu/frozen.toml trim --corner typ,fast
--samples 0``, ``... trim --corner slow``, ``... drift`` and ``... line
--corner typ,slow,fast --samples 0`` with ``-j 2`` (a scratch configuration
with this tree's bench entries over the frozen copy),
``signoff sim signoff/pienar.toml calfe --corner typ``,
``signoff sim signoff/pienar.toml loop --corner typ,slow,fast --samples 0``
and the same for stability,
``signoff sim`` of calfe_trip at the three corners with its samples (93 runs
in 495 s), the same on a patched copy for the fault, and ``make calib`` in a
copy of the tree with no build folder and an empty HOME.

On the same copy the old shared deck took 680 s for its three corner runs
(227 s a run), and its first transient alone 1,180 s for the 30 slow
samples. The old trim, drift, line and ladder benches therefore cost about
2,040 s at the corners, and the trim samples several times their first
transient. The changed benches now take about 1,790 s in all, with the
fault. The startup, wake and model benches and the whole CI run were not
measured here. ``.ci/run`` prints its wall time and its total CPU time (the
children's user and system time from bash's ``times``) at the end, whether
it passes or fails.

Power-down
----------

PD reaches the blocks as PD and PDB from two kit inverters at the pin. We
clamp every PMOS gate line to VDD and add nothing on VB or VBN:

- refloop: XQP on VBP and XQC on VBC, isrc: XQI on VBPI (VBPG and VBPIG join
  them at the top), each 0.15u/5u with its gate on PDB;
- calfe: XTPD, 0.5u/0.13u under the comparator's tail, gate PDB;
- start-up: the trickle's and the divider's top devices take PD on their
  gates, the refloop and isrc sense nodes and F are pulled to "failed", and
  the H and G replicas open, so no kick can fire and READY falls with the
  timer reset;
- the SAR sees PD only as ``ready`` low, and PD also stops CLK at the pin
  (a kit NOR2 in place of the first clock inverter).

A short clamp (0.3u/0.13u) leaked 550 pA into its line at ff and 70 C with
the line 0.52 V below VDD, and 0.3u/2u still 23 pA. At 0.15u/5u each clamp
leaks 6.2 pA while running at fast: a schematic transient of the core and
start-up at ff, 70 C and 1.32 V gave VBP 0.884 V, VBC 0.868 V and VBPI
0.919 V after 200 us, and each clamp biased at those voltages in a DC run
leaks 6.19, 6.20 and 6.18 pA into its line, within the 10 pA a line that the
drift and line rows allow.

Kit cells on their own supply
-----------------------------

The 25 kit cells of the top (pin cells, the SAR's input and output cells)
leak far more than the analog blocks in power-down. A DC run of single cells
with the input at either rail gives 0.87 to 2.8 nA for sg13g2_inv_1 and 3.1
to 3.6 nA for sg13g2_buf_1 at ff, 70 C and 1.32 V, against 36 to 96 pA at
typ and under 6 pA at slow. Read on one supply pin, the analog part's
power-down current could not be told from them. The cells now sit on a pin
of their own, VDDD, which the SoC ties to VDD; the benches feed both from one
source and read the analog blocks' current through a 0 V source on VDD. The
wake bench prints both, and the datasheet states the cells' share beside the
SAR's.

Before PD stopped the clock at the pin, the two clock inverters' switching
added about 3.8 nA at typ to the supply current in power-down (wake bench at
typ, mean over one period 100 us after PD, 7.6 nA against 3.8 nA between
edges).

Start-up block in power-down
----------------------------

The start-up block takes PD on the gates of the trickle's and the divider's
top devices, pulls the refloop and isrc sense nodes and F to "failed" (so no
kick fires and ALL falls, which resets the ready timer), and opens the H and
G replicas with PDB. The por_n latch is a skewed pair of inverters with a
97 fF MIM on each node (PORN to VSS, its complement to VDD), set by READY
through a short NMOS so that a READY pulse at low supply cannot set it.

Results from the startup bench's power-down sequence (``signoff sim
signoff/pienar.toml startup`` at the three corners on both ramps, schematic
start-up with the extracted core, with the logic supply below):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - standing current after ready, nA (60)
     - 168
     - 93
     - 322
   * - core and start-up 100 us after PD, nA (5)
     - 2.0
     - 1.3
     - 12.9
   * - PD fall to ready, us
     - 19.5
     - 42.5
     - 12.8
   * - por_reset
     - 1
     - 1
     - 1
   * - supply at ready above the headroom trip, 1 ms ramp, mV
     - 37.5
     - 36.1
     - 35.7

All 60 slow runs finish. A first version also dropped the trickle to a
keep-alive level once READY was high (nine 0.15u/40u PMOS bypassed until
READY), held F met and switched G off after READY, and replaced several
0.5u/0.5u NMOS by short devices to cut their leakage at ff and 70 C. It gave
34, 18 and 104 nA of standing current and 7.4, 1.8 and 68 nA in power-down,
but 9 of the 30 slow samples on the 1 ms ramp stopped with a timestep too
small at 0.92 to 0.95 ms, at the kick, and the typ and slow corner runs on
the 1 ms ramp stalled in the staircase. Removing G's pull-ups cured one
sample but not the rest. Since lv_startup is a locked row, that version was
taken out; the block keeps only its power-down devices and the latch, and
startup_current stays open.

At ff and 70 C the leakage comes from long NMOS whose gates sit at VDD
(gate tunnelling of about 7 nA per um^2) and NMOS of 0.5 to 2 um that are
off (2.5 to 4 nA each): about 5.4 nA for each 10 um rest device and 1.3 to
2.6 nA for each sense inverter. Shorter devices there moved the kicks and
stalled the solver at slow on the 1 ms ramp. The core alone draws about
8 nA in power-down at fast, so the 5 nA budget of the analog part cannot be
met at fast by the start-up block alone.

The gates that read the conditions and drive the kicks and READY now sit on
a supply of their own, VDDS, which a 0.3u/0.5u PMOS on PD cuts, and READY
has a pull-down on PD. Their outputs fall to VSS in power-down, so no long
gate is held at VDD and the off NMOS see no drain voltage. The core and the
start-up block then draw 2.0, 1.3 and 12.9 nA 100 us after PD rises (typ,
slow, fast), against 8.1, 2.0 and 73 nA without it, and PD's fall to READY
takes 19.5, 42.5 and 12.8 us (startup bench at the three corners). The rest
of the fast figure is the core's own leakage, about 8 nA: the clamps hold
the PMOS gate lines at VDD, and the NMOS below them (refloop's mirror and
cascode on V_BN and V_B, the triode resistor, isrc's mirrors) leak from
there to VSS (later attempts, below).

Start-up current and power-down at fast, later attempts
-------------------------------------------------------

Where the start-up block's standing current goes once the loops run (scratch
transient of the start-up block with the schematic core, 1 us supply edge,
device currents read 150 us on, nA):

.. list-table::
   :header-rows: 1

   * - Branch
     - typ
     - fast
   * - trickle
     - 48
     - 61
   * - F (XPEC against XFT, half the trickle)
     - 34
     - 53
   * - H (XHV against XHT, half the trickle)
     - 34
     - 53
   * - supply divider
     - 11
     - 28
   * - G replica and its copy
     - 14
     - 25
   * - refloop and isrc sense copies
     - 20
     - 34
   * - gates on VDDS
     - 5
     - 64

At ff and 70 C the gates alone draw 64 nA, all of it leakage: the off NMOS
of the NOR gates (0.5u/0.5u, about 4.3 nA each), the tunnelling of the long
rest devices' gates held at VDD (5.6 nA each) and the READY stage. The 60 nA
budget therefore cannot be met at fast with these devices, whatever the
analog branches draw. Thick-oxide devices would cut that leakage, but the
kicks fire between 0.28 and 0.44 V at typ and fast, where they would not
switch.

Second attempt: F's and H's trickle copies cut from half to an eighth of the
trickle (0.5u/10u, as XRT), with XPEC cut from eight to two times the
divider so that F trips where it did. With the power-down changes below in
the same netlist, the block drew 123, 66 and 257 nA (typ, slow, fast),
ready_headroom was 42 and 38 mV (typ, slow), and PD fall to ready took 19.9,
34.6 and 12.9 us. The fast corner run on the 1 ms ramp stopped with a
timestep too small at 0.314 ms (0.41 V), with and without the power-down
changes, at an internal node of the ladder's NMOS stack, while every
condition reads met because the trickle is not yet running. It was taken
out.

Third attempt: F's copy alone at an eighth. The block drew 79 nA at slow and
290 nA at fast, and the corner runs on both ramps finished, but with the
power-down changes below, 4 of the 60 slow samples (one on the 10 us ramp,
three on the 1 ms ramp) stopped with a timestep too small at the same ladder
node. It was taken out, and startup_current stays unmet with its figures of
168, 93 and 322 nA.

Power-down at fast, third attempt. With the PMOS lines clamped, V_B kept
72 mV at ff and 70 C, and the NMOS at V_B in refloop (XNC2, the triode
resistor, the bias diode) and isrc leaked 3.5 nA. H's PMOS, with its gate at
V_B, was then fully on and fed 3.4 nA into the tunnelling of its inverter's
gates. A pull-down on V_B in a stack whose middle node sits at VDD while
running (P4), and a PD switch above H's PMOS, brought the core and the
start-up block to 0.69, 0.57 and 6.5 nA 100 us after PD rises (typ, slow,
fast; startup bench corner runs). The fast figure still misses 5 nA, and
the calfe block and the cells on VDD add about 6 nA in the wake bench. Each
change alone ran the first nine slow samples on the 1 ms ramp to the end, but
both together stopped sample 9 at 0.904 ms, at the kick, so they were taken
out. A hv PMOS header on refloop's supply, tried on the schematic, cut
refloop to 9 pA in power-down, but its supply then fell to 0.36 V, and the
start-up block's sense copies and isrc's cascodes, whose gates read the
clamped lines from VDD, drew 1.7 uA. pd_blocks and pd_current stay unmet at
fast.

The power-down slip (the trickle's top device with its gate at VSS) moves
the core and the start-up block from 2.0 to 50.5 nA at typ (startup bench,
10 us ramp). It is judged on a row of the same figure at typ alone, where
pd_blocks is met.

Trim bench solver stall
-----------------------

With the clamps in, one of eight slow samples of the trim deck (seed 5)
stopped at 25.8 us with a timestep too small, during the start-up kicks.
The same sample runs to the end with steps held to 0.5 us (28.7 s against
13 s to the stall), and so the trim deck now sets that limit. All 30 slow
samples then finish: lv_sigma 0.0540 on the present circuit
(``signoff sim signoff/pienar.toml trim --corner slow --samples 30``). The
circuit starts in that sample, so only the solver stalled.

Refloop current at fast
-----------------------

Refloop's branches carry 5.06 times the loop current (the VBN and VBP
branches, three copies into the gate diode and a 1/16 cascode bias branch),
and the ladder two copies more. At ff and 70 C the loop current is about
31 nA (refloop and ladder draw 219 nA together in a schematic transient), so
refloop alone draws about 157 nA, 5% over its 150 nA budget. The three
copies into the gate diode set refloop's loop gain of about -7 dB, which
keeps loop_gain and refloop_equilibria met, and the loop current is set by
the pair ratio and the triode resistor, which drift and the trim range
depend on. The supply power is judged at typ, where the macro draws half its
limit, so we keep refloop as it is.

DONE steering
-------------

The output was steered by moving the gates of two sets of cascodes between
VBC and VDD. At DONE the IOUT-side gates fell from VDD to VBC and dumped
their charge into VBC, whose only holder is the weak cascode bias diode, so
VBC jumped by 50 mV and the isrc loop's cascodes moved their sources
unequally. On the extracted core I_OUT was off by +2.6, +3.4 and -4.3%
1 to 3 us after DONE (typ, slow, fast) and by up to 0.18% one period later,
and the whole macro showed +3.8% at typ at every DONE, at power-up and at a
held-code wake (wake bench, 2.3% at DONE against the 0.5% of wake_error).
Three changes that kept the gate select did not help: a matched dummy PMOS
(16u/1u, gate on VBC, source and drain on DONEB) cut the VBC bump to 8 mV but
left I_OUT 2 to 3.5% high; a separate bias line for the steering cascodes
left VBC still but let the leg nodes swing and kick VBPIG (+7%); weak
pull-ups to VDD in the select changed nothing.

Every leg now keeps one cascode with its gate on VBC, and 1u/0.13u PMOS
switches below the cascodes choose IOUT_CAL or IOUT. The half leg runs into a
dump at VSS while calibrating instead of being opened. At DONE only the two
output-side nodes move. The error 1 to 3 us after DONE fell to -0.09, -0.14
and -0.04%, and under 0.001% one period later (DONE-step deck on the
extracted core). With the switches first drawn at the right end of their
row, DONE coupled 0.52 fF into VBC and I_OUT dipped by 0.24%; at the row's
left end the coupling is 0.02 fF. The old select devices (short PMOS at
V_SG = 0) each leaked 1.3 nA into VBC at ff and 70 C; without them the fast
line figure moved from 0.36 to 0.42 %/V and the fast drift from 330 to
334 ppm/C. The switches cost 1.9 mV at 157 nA with IOUT at 0.7 V, and the
open one leaks 8.5 pA into IOUT while calibrating (70 pA before) and 7 pA
into IOUT_CAL once done (114 pA before), at fast.

Run times of the final circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone ``.ci/run`` of commit c9df4c4 (empty HOME, 8 cores, nothing
else running) took 1,063 s of wall time and 5,628 s of CPU, of which
``signoff run`` took 893 s of wall time. The table gives each bench's runs and
their time from the run folders of that CI run (from the start of a run's
command to the last write of its log, one thread a run, eight at once),
which adds up to 5,752 s; the rest is the builds, the unit and logic tests
and ``make calib``. A fault's runs include its own extraction of the core.

The CI run before it, of commit a8afc9f, took 6,993 s of CPU and failed: the
calib bench's fast run on the 1 ms ramp stopped (calib bench solver stall,
below). Its benches took 10 to 20% longer each than in the CI run of
f4b95c4 (6,082 s), with the same decks and a core whose extraction differed
only in one channel, so the CPU time of nearly the same circuit moves by that
much from run to run on this machine. Two changes
brought it down to the figure above:

- A startup sample reads its running state from its own ramp run, 200 us
  after the ramp ends, instead of from a start-up of its own. The 60 slow
  samples dropped from 2,300 to about 1,250 s. Over samples 1 to 4 on both
  ramps the running currents agree within 2e-5 and settle_us and
  window_err_pct within the step noise (``signoff sim signoff/pienar.toml
  startup --corner slow --samples 4``). Because the reference now comes from the
  trace it judges, the measure fails a sample whose currents still move by
  more than 0.1% over its last 50 us; all 60 slow samples of d28245b's
  circuit pass it with unchanged figures.
- The calib deck's steps of up to 1 us, taken against the stall, cost
  about 150 s over the calib bench's nine runs; calib_offset's six took no
  longer.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time in all
   * - startup
     - 66
     - 1,302 s
   * - model
     - 3
     - 772 s
   * - calib
     - 9
     - 749 s
   * - wake
     - 3
     - 443 s
   * - calib_offset
     - 6
     - 410 s
   * - fault ready_without_headroom
     - 4
     - 395 s
   * - trim
     - 33
     - 390 s
   * - stability
     - 3
     - 307 s
   * - drift
     - 3
     - 273 s
   * - calfe_trip
     - 33
     - 205 s
   * - line
     - 3
     - 103 s
   * - flow
     - 1
     - 91 s
   * - fault startup_trickle_in_power_down
     - 2
     - 76 s
   * - calfe
     - 1
     - 54 s
   * - fault sar_held_cleared_by_ready
     - 2
     - 52 s
   * - fault sar_done_one_bit_early
     - 2
     - 49 s
   * - fault calfe_reset_on_fire
     - 4
     - 40 s
   * - logic
     - 1
     - 29 s
   * - core_alone and the core's fault
     - 4
     - 6 s
   * - loop
     - 3
     - 3 s

A startup sample now takes about 16 s on either ramp. Most of a run's time
goes into the start-up transient and little into the slow ramp itself. The
running state of a slow sample, as the deck solved it before, took 1,228
accepted and 481 rejected steps over its 200 us, and 14.2 of its 15.5 s of
analysis went into loading the devices (scratch run with ngspice's rusage).

Run times with the sequence
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone ``.ci/run`` of commit d28245b (empty HOME, 8 cores, signoff
at four runs at once, nothing else running) took 1,826 s of wall time and
6,530 s of CPU, of which ``signoff run`` took 1,669 s of wall time. Its run
folders add up to 6,438 s:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time in all
   * - startup
     - 66
     - 1,621 s
   * - calib
     - 9
     - 861 s
   * - model
     - 3
     - 723 s
   * - wake
     - 3
     - 573 s
   * - trim
     - 33
     - 564 s
   * - calib_offset
     - 6
     - 441 s
   * - stability
     - 3
     - 321 s
   * - drift
     - 3
     - 319 s
   * - calfe_trip
     - 33
     - 228 s
   * - fault ready_without_headroom, on ready_headroom_typ
     - 2
     - 146 s
   * - line
     - 3
     - 120 s
   * - fault startup_trickle_in_power_down
     - 2
     - 97 s
   * - faults sar_done_one_bit_early and sar_held_cleared_by_ready
     - 4
     - 171 s
   * - fault calfe_reset_on_fire
     - 4
     - 82 s
   * - calfe
     - 1
     - 63 s
   * - flow
     - 1
     - 59 s
   * - logic
     - 1
     - 34 s
   * - core_alone and the core's fault
     - 4
     - 12 s
   * - loop
     - 3
     - 3 s

The headroom slip now reruns the startup bench at typ alone (two runs with
its extraction, 146 s), against three corners before (395 s in the CI run
of c9df4c4).

Where the box drift comes from at typ
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench's drift deck (one code, 0 to 70 C) is fitted at typ with
tc1 = -631 ppm/K and tc2 = -4.3 ppm/K^2 around 27 C (CI run of d28245b).
Over 0 to 70 C the linear term alone spans 4.4% of I_OUT and the quadratic
term 0.8% (0.3% low at 0 C and 0.8% low at 70 C), so the 665 ppm/C of box
drift at typ comes mostly from the offset beta against alpha, which puts
the zero-TC point far from 27 C, and only about a sixth from curvature. At
fast the same deck's current falls from 89.6 nA at 0 C to 88.5 nA at 40 C
and rises to 90.5 nA at 70 C, so there the hot-end leakage, a curvature,
sets the box. Raising M1's current against M2's adds PTAT to V_DSR and cuts
the linear term at typ: P1 to P2 at 13 to 9 gave 508, 446 and 307 ppm/C on
the extracted core (fourth attempt, not in the netlists). More PTAT raises
the figure at fast, so the 400 ppm/C stretch row needs the hot-end rise
removed as well.

Runs at once and CPU time
~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI of ea8be6f (the calibration sequence on alternating
edges, eight runs at once) took 7,955 s of CPU, against 5,628 s
for c9df4c4, although every bench that both commits share took 40 to 70%
longer there, the unchanged ones (line, flow, logic) as well. Side by side,
six runs at once, its drift, stability and startup decks at typ took 105,
124 and 56 s against 112, 128 and 55 s for b8723be, so the sequence costs
no CPU and the machine was slower during that CI. One and the same ngspice
run (the calib deck's stalled fast run, 1 ms ramp, to its stop) took 8.7 s
of CPU alone, 9.3 to 11.3 s with four copies at once and 11.1 to 15.4 s with
eight. ``make test`` therefore runs signoff with four runs at once, which
takes more wall time on this machine and about 15% less CPU, closer to what
a machine with two cores would spend.

Calib bench solver stall
~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of a8afc9f the calib bench's fast run on the 1 ms ramp stopped
at 0.248 ms with a timestep too small, with the supply at 0.33 V. There the
start-up block's refloop sense is switching (SRB falling through 0.28 V and
the inner nodes of the ready NOR rising), and no XSPICE event is due (the
SAR's inputs had last changed at 0.237 ms). The same run had finished in the
CI run of f4b95c4; between the two only the core's channel order changed,
which moved its extracted capacitances. Rerun from its run folder, the run
stopped at the same point with Newton's iteration limit raised to 40, and
finished with steps of up to 1 us (82 s) and with reltol 5e-5 (91 s). The
calib deck, which the calib and calib_offset benches share, now takes steps
of up to 1 us, as the startup deck does. Its nine calib runs then gave the
same codes and figures as before to the printed digits (``signoff sim
signoff/pienar.toml calib --corner typ,slow,fast --samples 0``). The circuit
starts in that run; only the solver stalled.

Margins of the binding rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row's margin is its distance to the limit at its worst corner, as a
share of the limit, from the clean-clone CI run of d28245b (extracted core,
calibration sequence on alternating edges). The CI run of c9df4c4, with the
sequence of 2T a bit, gave cal_time_worst 387.8 us (3%) and cal_time
379.1 us (5%). cal_time_margin and ready_time_samples are the project's
rows that take 20% off cal_time_worst. The ready timer sits between
ready_time_samples at slow and the first window's settling at fast (0.145%
against 0.2%), so 1.4 pF leaves little on either side.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Margin
   * - cal_time_worst
     - at most 400 us
     - 306.3 us
     - slow, 10 us ramp
     - 23%
   * - cal_time_margin
     - at most 320 us
     - 306.3 us
     - slow, 10 us ramp
     - 4%
   * - ready_time_samples
     - at most 57 us
     - 56.9 us
     - slow, 10 us ramp, sample 22
     - 0.2%
   * - cal_time
     - at most 400 us
     - 288.5 us
     - typ, 10 us ramp
     - 28%
   * - trim_step
     - at most 2.5 nA
     - 2.39 nA
     - fast
     - 4%
   * - lv_sigma
     - at most 0.06
     - 0.0540
     - slow, 30 samples
     - 10%
   * - cmp_offset
     - within 5 mV
     - 4.48 mV
     - typ, 30 samples
     - 10%
   * - drift
     - at most 800 ppm/C
     - 665 ppm/C
     - typ
     - 17%
   * - line
     - at most 2 %/V
     - 1.46 %/V
     - slow
     - 27%
   * - lv_startup
     - at most 50 us
     - 35.4 us
     - slow, 10 us ramp, sample 17
     - 29%
   * - wake_time
     - at most 150 us
     - 93.8 us
     - slow
     - 37%
   * - recal_time
     - at most 500 us
     - 301.0 us
     - slow
     - 40%
   * - startup
     - at most 50 us
     - 29.2 us
     - slow, 10 us ramp
     - 42%
   * - power
     - at most 1.2 uW
     - 0.61 uW
     - typ
     - 49%
   * - function
     - within 5%
     - +0.90%
     - fast, 1 ms ramp
     - 82%
   * - model
     - within 3%
     - +0.37%
     - slow
     - 88%
   * - loop_gain
     - at most -3 dB
     - -6.89 dB
     - slow, refloop
     - 3.9 dB

Calibration sequence on alternating edges
-----------------------------------------

The first try of this sequence, with the ready timer below, was held back
on the branch ``margins-sequence``: its clean-clone ``.ci/run`` (commit
58954f3) took 11,038 s of CPU, because the startup deck then ran with
reltol 5e-5 and steps of 0.5 us against stalls, and the calib bench's slow
run on the 1 ms ramp stopped with a timestep too small at 0.906 ms, at the
kick. Since then a startup sample runs one start-up instead of two and the
calib deck takes steps of up to 1 us (run times of the final circuit,
above). With both, the same circuit runs every startup, calib and wake run
to the end with the solver settings of the other decks (startup deck with
steps of up to 1 us and signoff's reltol of 1e-4), and the sequence is now
in the netlists.

Windows alternate between rising-to-rising and falling-to-falling edges,
ONE or ZERO stores the bit, sets the next trial and starts the reset, and
the next edge opens the next window. ``ready`` to DONE is at most (8 + D)T,
262 us at D = 0.6, against (11 + D)T = 354 us. With the ready timer below,
the calib bench (``signoff sim signoff/pienar.toml calib wake``, every corner
and both ramps, extracted core) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - cal_time_worst, 10 us / 1 ms ramp
     - 299.7 / 103.1 us
     - 306.3 / 230.9 us
     - 290.0 / -13.7 us
   * - calibrated error, 10 us / 1 ms ramp
     - 0.56 / 0.56%
     - -0.29 / -0.30%
     - 0.52 / 0.90%
   * - code
     - 11
     - 10
     - 11
   * - held-code wake, PD fall to DONE
     - 93.8 us
     - 93.8 us
     - 63.2 us
   * - wake error
     - -0.03%
     - -0.24%
     - -0.03%
   * - RECAL wake / its error
     - 270.5 us / 0.56%
     - 301.0 us / -0.30%
     - 270.5 us / 0.52%

The worst case, 306.3 us at slow on the 10 us ramp, leaves 4% against the
320 us of cal_time_margin. On the 1 ms ramp at fast, ``ready`` rises at
0.72 V and DONE comes before the supply reaches 1.08 V, so the figure is
negative. The held-code wake takes 30 us longer at typ than before, because
the timer now runs 33 us there against 16 us.

Failures met on the way:

- A register clocked by ONE or ZERO with ONE as its data has to meet setup
  against the edge that ONE itself makes. The search is split so that the
  kept bits are clocked by ZERO and the decision count (a Gray count) by
  either, and each flop reads only state from earlier decisions.
- Clearing the window flops through a reset fed by ONE or ZERO made the
  flow's clock-tree step take that reset for a clock net; it placed 177,446
  delay buffers and crashed. The windows now close on the parity of the
  decision count, with no reset from a decision.
- Separate clocks on ONE and ZERO gave "register pins with multiple clocks"
  and stopped the report script's check_setup. One clock, ``decision``, on
  both ports fixed it.
- With the decision clock placed after rising edges, the clock gate's check
  failed by about half a period. A decision raises DONE only when the
  windows end on falling edges, so the constraint places it after the
  falling edge.
- The held code loads as ONE or ZERO falls, from state that their rise has
  just set, so their high time is that path's budget. With 1 ns assumed the
  flow showed -0.615 ns of slack at slow. ONE and ZERO stay high until FIRE
  has fallen through the kit cells and the comparator has precharged, which
  a transistor deck of those parts put at 1.34 ns at ss, 0 C and 1.08 V and
  0.58 ns at ff, 70 C and 1.32 V with one kit buffer on FIRE. Two
  sg13g2_dlygate4sd3_1 now drive FIRE, which gives 2.60 ns at the slow
  Liberty corner (ss, 125 C, 1.08 V) and 1.07 ns at the fast one (ff,
  -40 C, 1.32 V). The constraint takes 2.5 and 1.0 ns and leaves out the
  SAR's own path from the decision to FIRE. The flow then gives 0.379 ns of
  slack at slow and 0.101 ns at fast, no violation, 2,183 um^2 of cells and
  27.8 nW with the code held.
- The SAR bench first took the trial bit after clearing it, and the logic
  bench mixed seconds and ns in ``done_time()``; both were bench bugs.

Ready timer for the first window at 0.4T
----------------------------------------

With the first window 0.4T after ``ready``, the loops must be within 0.2% of
their settled currents 12.2 us after ``ready``. With the trickle-copy timer
they were 0.26% off at typ and 2.1% off at fast there (the startup bench runs
of the clean-clone CI of f4b95c4, read again at 0.4T), because isrc comes
within 0.2% only about 38 us after the ramp ends at fast while the timer ran
11 us there and 28 us at slow. Scratch runs of the start-up block with the
extracted core (10 us ramp) gave:

.. list-table::
   :header-rows: 1

   * - Timer current
     - Timer, typ / slow / fast (us)
     - Kept
   * - trickle copy (before)
     - 16 / 28 / 11
     - no: fast too short
   * - copy of refloop's NMOS line (0.5u/10u at VBN)
     - 17 / 37 / 9
     - no: the copy follows the loop's overshoot at fast
   * - one isrc unit (VBPI) into an NMOS mirror, 1u/5u
     - 17 / 20 / 17 at 122 fF
     - no: the mirror read 1.4 to 2.6 times its input, and READY spread over
       39 to 80 us after 1.08 V in the 30 slow samples
   * - the same at 2u/10u
     - 31 / 41 / 31 at 255 fF
     - no: slow too long for the samples
   * - ten units at V_B, as refloop's bias diode
     - 33 / 39 / 30 at 1.45 pF
     - yes

A charging timer on a PMOS copy with the capacitor to VSS kept its charge
through a supply collapse, so READY rose at once on the next ramp
(``por_reset`` 0). The bias-diode copy carries 20 to 27 nA over the corners
(refloop's own XD chain carries 23.2, 20.4 and 27.2 nA), so its timer is
flatter than the trickle's. At 1.45 pF the 30 slow samples gave ``ready``
43.4 to 58.5 us after 1.08 V, and at 1.33 pF fast was 0.23% off at the first
window. At 1.4 pF the 30 slow samples gave 41.8 to 56.9 us on the 10 us
ramp, against the 57 us that the sequence leaves.

The READY inverter sees tm fall slowly, and at fast it drew several uA of
crowbar current for tens of us during start-up (scratch run). That current
flows before the loops settle and is not in startup_current; it was there
with the trickle timer as well.

Each of these changes stopped one or more startup runs with a timestep too
small at an internal node of the ladder's NMOS stack, at the kicks or near
READY's rise (for example typ on the 1 ms ramp at 0.50 ms with the
bias-diode timer). Those runs finished with the steps held to 0.5 us, with
cshunt at 10 fF or with reltol 5e-5, but slow sample 11 on the 1 ms ramp
still stopped with 0.5 us steps and needed reltol 5e-5 as well. With both,
a slow sample on the 1 ms ramp took 78 s against 60 s (eight runs at once),
and the startup bench took about twice its earlier time in the CI run
above, which with the rest put CI over its CPU budget.

With one start-up a sample and the deck's usual settings (steps of up to
1 us, reltol 1e-4), all 66 runs of the startup bench finish on the present
circuit (``signoff sim signoff/pienar.toml startup``, every corner and the
30 slow samples on both ramps). ``ready`` came 42.1 to 56.9 us after 1.08 V
over the 30 slow samples on the 10 us ramp, 0.14 us inside the 57 us of
ready_time_samples, and the loops were within 0.052, 0.022 and 0.145% of
their settled currents at the first window at typ, slow and fast (0.022% at
worst over the samples).

Repairs from the review of the drawn core
-----------------------------------------

trim_300_stall. On the present circuit sample 206 is another draw than the
one that stalled: the power-down devices and the redrawn core changed the
order of the mismatch draws. On the circuit of that run (commit 5a9ca99,
rebuilt apart), sample 206 stopped at 25.594 us at the unit drain of the open
leg 4, 0.35 mV below VDD, after both kicks had been released. The same
sample ran to the end with steps of 0.5 us (141.79 nA at code 16) and with
reltol 1e-5 (141.79 nA), and its start-up waveform is normal: the refloop
kick high from 11.7 to 13.2 us, the isrc kick from 11.8 to 12.0 us and 13.2
to 15.5 us, V_B settling at 0.558 V. The circuit starts there; only the
solver stalled, and the trim deck's 0.5 us step limit covers it. On the
present circuit sample 206 gives 118.08 nA (extracted core), and 118.08 nA
with steps of 0.1 us. Counting the stalled sample (about +2.9 sigma) would
move the recorded 300-sample sigma/mean from 0.0497 to about 0.0503, an
estimate from the recorded mean and sigma; the 300 samples were not rerun.

Integrator parasitic capacitance. The 85 to 87 fF were 42 fF in the front end
and 43 to 45 fF from the core, on the circuit before the steering was
rebuilt with one cascode a leg. Now, at typ (AC decks of the front end and
ramped-INT decks of the core with the code held):

.. list-table::
   :header-rows: 1

   * - Contribution
     - fF
   * - XINP gate (5u/3u), 27.6 at 0 V to 22.6 at 0.5 V
     - 25.5
   * - CWINT wire estimate
     - 15.0
   * - XRST1 drain
     - 0.4
   * - IOUT_CAL to VBPI in the core (2.42 fF), through the mirror ratio
     - 14.6 to 19.3
   * - IOUT_CAL to IOUT, other IOUT_CAL wires, XSA's drain and the cascodes
     - 7 to 8

The input pair's capacitance follows its area: 3u/5u gave 24.0 fF but a
3-sigma offset of 4.84 mV against 4.48 mV, so the pair stays. The core's
channel now orders its tracks IOUT, VSS, IOUT_CAL, VDDI and the rest with
VBPI last, beside its own static node, which cut IOUT_CAL to VBPI from 2.42
to 0.03 fF and the core's share to about 10.7 fF, about 50 fF in all at the
held code (DRC and LVS clean). The rest is the pair and the wire estimate; a
switch that keeps the comparator off INT while it integrates would remove
the pair's share but changes the architecture and was not tried.


Untrimmed spread, drift and step on the schematic
-------------------------------------------------

These sizes were tried on the schematic only and are not in the netlists:
the drawn core keeps the sizes above, because the unit array would need a
new common-centroid grid and the stacked N1 stalled the startup bench (end
of this section). Every figure in this section comes from ``signoff sim ...
--schematic`` runs at one or three corners, so none of them is an extracted
figure. The present schematic gives lv_sigma
0.0483 over the 30 slow seeds (the extracted core gives 0.0540), drift 655,
499 and 341 ppm/C, trim_step 2.12, 2.27 and 2.26 nA, and line 0.75, 1.51 and
0.49 %/V at typ, slow and fast.

Breakdown with the present refloop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The breakdown table above was taken with the first refloop, whose gate diode
sat at VSS. We reran ``bench/breakdown.py`` for six groups on the present
schematic (30 slow samples a group):

.. list-table::
   :header-rows: 1

   * - Group
     - sigma/mean
   * - refloop pair (N1, N2)
     - 0.0332
   * - refloop gate diode and cascode bias chain
     - 0.0219
   * - refloop mirror (PA, PB, PC and cascodes)
     - 0.0184
   * - ladder
     - 0.0102
   * - refloop triode resistor
     - 0.0100

The gate diode on the resistor cut the mirror's and the resistor's terms, and
the pair is now about half of the variance. N1 was a single 2u/8u device with
1 mV of threshold sigma, and its error goes straight into V(xr), while N2's
eight units average theirs to 0.35 mV. MR, the unit array and M1 and M2 were
not rerun.

Pair and gate diode
~~~~~~~~~~~~~~~~~~~

N1 is now two parallel strings of two 2u/8u units (W/L 1/4, four times the
gate), and the gate diode four strings of eight units (W/L as before, four
times the gate). N1's own gates replace one of the two VBN capacitors.
lv_sigma fell to 0.0355 on the 30 slow seeds with P1, P2 and base counts of
18, 15 and 50, and to 0.0352 with 22, 16 and 49 (both with the ratios of the
next entries in the same netlist). Refloop's loop gain stayed at -7.6, -7.4 and
-9.2 dB (stability bench) and it kept one equilibrium at every corner (loop
bench).

The same change tilted the drift. With equal P1 and P2 counts the box drift
rose to 922 ppm/C at typ and 839 at slow, with I_OUT falling by 6.3% from 0
to 70 C at typ. The two-unit stacks do not behave exactly as the single
device, so V(xr) and V_B lost some of their PTAT slope. We did not separate
the pair's share from the diode's.

Drift through the P1 to P2 ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Running M1 at a multiple k of M2's current adds n V_T ln(k) to V_DSR. The
added current also flows into the ladder's short devices through VSR, so
V_SR rises a little as well:

.. list-table::
   :header-rows: 1

   * - P1 : P2 units
     - drift typ / slow / fast
     - I_OUT at code 16, slow
   * - 15 : 15
     - 922 / 839 / not finished
     -
   * - 18 : 15
     - 710 / 629 / 311 ppm/C
     - 120.3 nA
   * - 22 : 16
     - 553 / 492 / 335 ppm/C
     - 114.3 nA

Fast rises at the hot end from leakage, so a larger ratio would pass its
figure the other way near a common 450 ppm/C. The 400 ppm/C stretch row
needs that hot-end rise removed as well.

Trim step
~~~~~~~~~

The step is the isrc branch current over P2's unit count, so more units in
both P1 and P2 make it finer, and the base count follows to keep I(16) near
the target. With 22, 16 and 49 units (P1, P2, base) trim_step is 1.67, 1.76
and 1.86 nA at typ, slow and fast, with the worst reaches 25.3% below and
21.5% above the target, which covers 400 times any lv_sigma up to 0.053. The
chosen code at 27 C is 13 or 14, so a 50-unit base would centre the range
slightly better. The array grows from 93 to 119 units, so the common-centroid
grid needs a redraw.

Solver stall with the stacked N1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the four-unit N1 and one VBN capacitor, the startup bench at typ on the
1 ms ramp stopped at 0.49 ms with a timestep too small at ``xcore.xref.pa``,
so startup and the rows on that run were not measured there (schematic, no
samples). The other five runs finished: start-up took 23.5, 25.7 and 17.9 us
on the 10 us ramp at typ, slow and fast, and the first window saw 0.002,
0.003 and 0.046%. With N1 back to one device and both VBN capacitors, and
every other change kept, the same run finishes (24.1 us on the 10 us ramp).
The stall is not cured yet, and the slow samples of the startup bench were
not run on any of these netlists.

Ramp pumping: shielded gate lines and a stronger VBPI diode (not in the netlists)
---------------------------------------------------------------------------------

These are the second and third recorded attempts at ready_floor and
ready_settled on the 1 ms ramp. They sit on the branch ``margins-pumping``
of this repository (commit 9b020d1, on c9df4c4) and are not in the netlists:
they meet both rows at slow only, and the third attempt changes the same
output mirror counts as the sizes that meet the spread, drift and step goals
(next sections), while it grows the core by 24% and adds power-down leakage.

On the 1 ms ramp every PMOS gate line must follow VDD at 1.2 V/ms, and its
diode supplies C*dV/dt to whatever the line sees on the ground side. The
extracted core of c9df4c4 gave the lines these capacitances to VSS, VB, VBN,
VSR and the NMOS internal nodes (``signoff extract``):

.. list-table::
   :header-rows: 1

   * - Line
     - Before
     - Shielded
   * - VBPI with VBPIG
     - 102 fF
     - 21 fF
   * - VBP
     - 26 fF
     - 4 fF
   * - VBPG
     - 7.6 fF
     - 2.2 fF
   * - VBC
     - 41 fF
     - 11 fF

Second attempt, shielded gate lines. A PMOS row's N-well reaches over its
gate channel and over the next row's source and drain channel where that row
shares its rail. In a PMOS row's channel the low nets (VB, VBN, ld_vg and
the outputs) sit at the bottom below the well, then a VSS track, the rail,
the gate lines and the PMOS internal nodes. In the ladder row VBC, VBP and
VBPI sit over a VDDR track and a VDDR Metal1 plate, and the gate lines'
trunks come last, nearest the rows, over a second VDDR plate. Before the
VSS track was added, VB lay beside VDDR with 12 fF to it, and the startup
run at typ on the 1 ms ramp stopped with a timestep too small at 0.50 ms.
N2's drain lies beside the VDDR track in the ladder row with 17.7 fF to it,
which takes part of N2's current while the supply rises and cancels part of
VBP's charging current (a scratch run without it raised refloop's error at
typ from +0.13% to +0.27%).

Third attempt, twice the current in the VBPI diode. P2 has 22 units, M2
eight and MR two parallel strings of six, so every device keeps its current
density, and V_DSR, VBPI and the legs' unit current stay as they were. The
V_B row sets the core's width, so the core grows from 92,292 to
114,620 um^2. MR as one string of three units gave the same ramp figures
at 89,242 um^2, but with twice MR's mismatch variance.

Startup bench on the 1 ms ramp (``signoff sim signoff/pienar.toml startup
--corner CORNER --samples 0 --at ramp=1m``), ready_floor as ready_margin_mv
and ready_settled as window_err_pct:

.. list-table::
   :header-rows: 1

   * - Netlist
     - typ
     - slow
     - fast
   * - extracted, c9df4c4
     - -306.9 mV, 1.439%
     - -39.8 mV, 1.175%
     - -592.9 mV, 2.693%
   * - extracted, second attempt
     - -307.7 mV, 0.401%
     - -40.7 mV, 0.274%
     - -593.6 mV, 1.721%
   * - schematic, c9df4c4
     - -307.5 mV, 0.240%
     - -40.2 mV, 0.207%
     - -593.9 mV, 0.760%
   * - schematic, third attempt (MR three units)
     - +30.2 mV, 0.183%
     - timestep too small at 1.27 ms
     - -168.4 mV, 0.554%
   * - extracted, both, as on the branch
     - -307.8 mV, 0.243%
     - +40.3 mV, 0.167%
     - -594.0 mV, 1.212%

Both rows are met at slow with both attempts. At typ the isrc supply
current still runs 0.20 to 0.22% high from 1.0 V to the final supply, so
the floor stays at 1.2 V. At fast ``ready`` rises at 0.73 V, where the
currents are still 1 to 2% high after the kick and fall to about 0.25% only
near 1.0 V, so less pumping alone cannot meet either row at fast; it needs a
later ``ready`` there or faster settling. With both attempts pd_blocks rose
to 2.30, 1.51 and 13.71 nA, drift at typ to 690 ppm/C and the power at typ
to 0.632 uW, and lv_startup reached 35.5 us over the 60 slow samples. Small
layout changes moved solver stalls around in these runs as well (at 0.50,
1.27 and 1.66 ms in three of the versions on the way).

Untrimmed spread, drift and step in the drawn core (not in the netlists)
------------------------------------------------------------------------

The second to fourth attempts at the margin goals sit on the branch
``margins-sizes`` of this repository (commit 564a710, on c9df4c4). They meet
all three goals on the extracted core with the calibration sequence of 2T a
bit, but together with the present sequence and its ready timer the startup
and calib runs at typ on the 1 ms ramp stopped with a timestep too small at
0.50 ms (at the kick, isrc's VBPIC), the calib run at slow on the 1 ms ramp
at 0.91 ms and the wake run at slow at 0.74 ms. With reltol 5e-5 in the
startup, calib and wake decks and steps of up to 1 us in the wake deck
(commit 5beffb0, the sizes merged with the sequence) those runs finished, and 300 slow samples of ``make trim-300`` gave a sigma/mean of
0.0434 with every sample finished. The whole CI was not run on that
combination, so the sizes stay on the branch, and the goals stay on the
pending list with these figures.

The attempts keep the transistor count below that of the netlists, because
every device costs CI time in every bench. Refloop's N1 is four N2 units, two parallel pairs in series with
a shared middle node. The output mirror's P1, P2 and base leg are 13, 9 and
28 units of 1u/5u, and the binary and half legs use 1u/10u units, which
carry half a 1u/5u unit's current. The binary legs' switches are 0.15u/4u.
The three core cells hold 209 transistors against 216 before, the extracted
core 269 devices against 274, and the drawn core is 86,222 um^2 against
92,292 um^2.

Attempts on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~

All figures below come from ``signoff sim signoff/pienar.toml BENCH --corner
typ,slow,fast --samples 0 --schematic``, and lv_sigma from ``trim --corner
slow --samples 30 --schematic``. Figures are typ, slow and fast, and reach is
the worst corner, low and high.

.. list-table::
   :header-rows: 1

   * - Attempt
     - lv_sigma
     - drift (ppm/C)
     - trim_step (nA)
     - reach (%)
     - line (%/V)
     - transistors
   * - previous netlists
     - 0.0483
     - 655 / 499 / 341
     - 2.12 / 2.27 / 2.26
     - not recorded
     - 0.75 / 1.51 / 0.49
     - 216
   * - 1: N1 as two strings, gate diode 4 x 8, P1 22, P2 16, base 49
     - 0.0352
     - 553 / 492 / 335
     - 1.67 / 1.76 / 1.86
     - 25.3 / 21.5
     - not recorded
     - about 268
   * - 2a: N1 one 4u/16u device, diode units 0.3u/20u, 2u/5u units
     - not run
     - 3358 / 5503 / 5678
     - 1.07 / 4.45 / 2.06
     - below zero
     - 116 / 280 / 1.3
     - 200
   * - 2b: N1 as two strings, P1 12, P2 9, base 29, binary legs 1u/10u
     - 0.0407
     - 598 / 525 / 299
     - 1.53 / 1.61 / 1.72
     - 20.3 / 20.8
     - 0.77 / 1.52 / 0.42
     - 209
   * - 3a: as 2b with P1 14 and base 27
     - not run
     - 425 / 385 / 341
     - 1.60 / 1.66 / 1.81
     - 21.3 / 20.0
     - not run
     - 209
   * - 3: as 2b with P1 13, base 28, N1's middle node shared
     - 0.0423
     - 507 / 446 / 315
     - 1.56 / 1.63 / 1.76
     - 20.6 / 20.6
     - 0.76 / 1.40 / 0.39
     - 209
   * - 4: as 3 with the binary legs' switches at 0.15u/4u
     - not run
     - 507 / 446 / 314
     - 1.55 / 1.63 / 1.64
     - 20.6 / 20.6
     - 0.74 / 1.24 / 0.87
     - 209

Attempt 2a lost the loop's operating point: I(16) was 59 nA at typ and 33 nA
at slow, with V(xr) at 43 mV. DC runs of single devices showed why. At the
same current density a 4u/16u NMOS sits 20 mV lower in V_GS than the 2u/8u
unit at tt and 27 C (8.8 mV from the width and 11.5 mV from the length). The
0.3u/20u diode string moves by +4 mV at tt, -19 mV at ss and +27 mV at ff
against the 0.15u/10u string. A 2u/5u PMOS carries 1.82 times a 1u/5u unit
at tt, 1.90 at ss and 1.69 to 1.74 at ff. A 1u/10u unit carries 0.512 to
0.516 of a 1u/5u unit at every MOS corner from 0 to 70 C, so it gives a
finer step without more transistors while the base leg and P2 stay 1u/5u.
A series pair of N2 units matches the unit within 0.9 mV, which is why N1
keeps the stack.

Larger diode units of the triode unit's geometry would cost 10 or more
transistors, and longer units shift V_GS by -8 to -29 mV depending on the
corner, so the gate diode keeps its eight 0.15u/10u units.

The step is M2's current over about 17.5, and P1's 13 units run M1 at 13/9
of M2's current, which adds about 13 mV of PTAT to V_DSR. More P1 units
lower drift at typ and slow and raise it at fast. P1 14 gave a lower worst
drift (425 ppm/C) but a coarser step at fast (1.81 nA), so we kept 13.

Solver stall with separate N1 strings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With N1 as two separate strings, the startup bench at typ on the 1 ms ramp
stalled at 0.4898 ms (timestep too small at ``xcore.xref.pa``), the same
stall as in the first attempt, and the loop bench at slow found no operating
point at 1 pA. Joining the two strings' middle nodes cured both, with no
solver option changed. In the layout only one of N1's joints is a shared
diffusion, so that the middle node keeps its channel track and LVS matches.

Extracted core
~~~~~~~~~~~~~~

Attempts 3 and 4 were drawn. ``signoff run signoff/pienar_core.toml --only
drc,lvs`` passes, ``make rules`` finds no violation, and the M1 source fault
still fails LVS. The figures below come from ``signoff sim
signoff/pienar.toml BENCH`` on the extracted core with the calibration
sequence of 2T a bit, and the previous core's from the clean-clone CI of
c9df4c4.

.. list-table::
   :header-rows: 1

   * - Figure
     - previous
     - attempt 3
     - attempt 4
   * - lv_sigma, 30 slow samples
     - 0.0540
     - 0.0407
     - 0.0437
   * - drift, typ / slow / fast (ppm/C)
     - 656 / 499 / 333
     - 508 / 446 / 310
     - 508 / 446 / 307
   * - trim_step (nA)
     - 2.16 / 2.30 / 2.39
     - 1.64 / 1.67 / 1.95
     - 1.64 / 1.67 / 1.89
   * - reach_low (%)
     - 27.7 / 26.3 / 27.0
     - 23.5 / 24.4 / 20.6
     - 23.5 / 24.4 / 20.6
   * - reach_high (%)
     - 29.3 / 30.0 / 29.4
     - 21.0 / 20.6 / 22.4
     - 21.0 / 20.6 / 22.5
   * - trim cover, low / high
     - 4.72 / 7.65
     - 4.28 / 4.36
     - 3.17 / 3.15
   * - line (%/V)
     - 0.76 / 1.46 / 0.41
     - 0.76 / 1.38 / 0.35
     - 0.73 / 1.24 / 0.53
   * - refloop peak loop gain (dB)
     - -7.40 / -7.13 / -8.71
     - -7.53 / -7.33 / -8.86
     - -7.53 / -7.33 / -8.86
   * - startup at typ, 10 us ramp (us)
     - 23.4
     - 25.7
     - 25.8
   * - lv_startup, 30 slow samples, worst (us)
     - 29.8
     - 31.0
     - 31.4
   * - core_iout16 (nA)
     - 111.1 / 123.3 / 107.4
     - 104.8 / 114.3 / 102.3
     - 104.8 / 114.3 / 102.3

Every run finished, including the 60 slow startup samples on both ramps.

- The step at fast is largest from code 15 to 16. Every open leg still adds
  current, and the legs that switched off 19 us before the read are still
  settling, so the MSB step exceeds a bit-0 step (about 1.1 nA at fast) by
  0.8 nA. The 0.15u/4u switches moved it from 1.95 to 1.89 nA on the
  extracted core. Bit 0 carries about 18% less than its nominal share at
  fast on the extracted core, against 9% on the schematic; the cause is not
  known.
- lv_sigma moved from 0.0407 to 0.0437 between attempts 3 and 4 although no
  device in the spread changed size. The extracted device order reassigns
  the draws, so the 30-sample figure moves by about 10% on its own.
- Single-threaded CPU time of the same decks, run in pairs, is unchanged:
  trim at typ 23.6 s for both cores, drift at typ 86.0 s against 85.7 s.
