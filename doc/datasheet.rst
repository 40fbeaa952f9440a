PIENAR datasheet
================

PIENAR is a 100 nA current reference hard macro on IHP SG13G2 for the
always-on blocks of micro-power sensor-node SoCs. It trims its own magnitude
at power-up, so an SoC gets a current within 5% of C*V/T from 1.08 to
1.32 V and from 0 to 70 C without fuses or a tester step.

A subthreshold threshold-voltage reference loop (refloop) biases a MOS
resistor MR in deep triode, and a tapped subthreshold ladder puts
V_DSR = alpha*T + beta across it. The current's temperature coefficient then
crosses zero near 27 C ("Temperature Compensated Nano-Ampere CMOS Current
Reference Circuit Using Small Offset Voltage", Section 2). A cascoded PMOS
mirror of repeated unit legs copies the current to the output. At power-up a
5-bit SAR adjusts the legs until the output charges a 6.1 pF MIM integrator
to the 0.5 V reference in one period of the 32.768 kHz clock, which is
I = C*V/T = 99.94 nA at the typical capacitance, then holds the code and
switches the current to IOUT.

- 100 nA output, calibrated within 5% of C*V/T at every corner
- 0.61 uW at 1.2 V and 27 C after calibration
- calibration done at most 400 us after the supply reaches 1.08 V
- no trim storage: the code is found again at every power-up, and held
  through power-down
- PD pin: the current is back within 0.5% of its value before power-down
  at DONE, the second falling CLK edge after ``ready``, at most two clock
  periods after ``ready`` (which comes at most 48.2 us after PD falls)

Block diagram
-------------

::

              VDD
     +---------+----------+-----------------------------+
     |         |          |                             |
   refloop --VB,VBP,VBC-- isrc (M1 M2 MR loop; output mirror: base, 5 binary legs, half leg)
     |   ^        ^            | IOUT_CAL              IOUT --> consumer
   startup     ladder <--VSR   v                         ^
     |  ready             calfe: 6.1 pF integrator, reset, StrongARM, latch
     |                          ^ VREF, with its own 6.1 pF    ^ rst, fire
     v                          | cmp                           |
    SAR <-----------------------+-------------------------------+---- CLK (32.768 kHz)
     |  code[4:0], done --> isrc
     +--> DONE, CODE[4:0]

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Block
     - Function
   * - refloop
     - self-biased threshold-voltage reference loop, gives V_B, VBP and VBC
   * - startup
     - kicks both self-biased loops, gives ``ready`` above its supply
       condition and ``por_n``, which only a supply collapse clears; stops
       in power-down
   * - ladder
     - subthreshold ladder, tap V_SR = gamma*T + beta
   * - isrc
     - M1, M2 and MR loop, output mirror of 38 base units, legs of 1 to 16
       units and a half leg, steered to IOUT_CAL or IOUT
   * - calfe
     - 6.1 pF integrator with its reset switch, 6.1 pF on VREF, StrongARM
       comparator with SR latch
   * - SAR
     - sequencer and 5-bit successive-approximation register on CLK, reset
       by ``ready``, with a held-code register cleared by ``por_n``

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, analog blocks
   * - VDDD
     - supply
     - the kit cells at the pins and of the SAR's interface; tied to VDD on
       the SoC, a pin of its own so that the analog blocks' current can be
       read apart
   * - CLK
     - input
     - 32.768 kHz clock, high fraction 40 to 60%, through kit inverters at
       the pin
   * - VREF
     - input
     - 0.5 V calibration reference, decoupled on the macro by 6.1 pF
   * - PD
     - input
     - high: power-down. CMOS level from the always-on domain, through a kit
       inverter at the pin; it must be driven, never left floating
   * - RECAL
     - input
     - sampled at the first CLK edge after a wake's ``ready``: high
       searches again, low keeps the held code. No effect at power-up, which
       always searches
   * - IOUT
     - output
     - trimmed current, sourced from VDD into a consumer's NMOS diode at 0.2
       to 0.7 V, zero until DONE
   * - DONE
     - output
     - high once the code is held and I_OUT is on IOUT; low in power-down
   * - CODE[4:0]
     - output
     - trim code, for test: the trial code during a search, the held code
       otherwise, also in power-down. 0 or 31 after a power-up means that the
       target was at or beyond the trim range (VREF absent gives 0).

CLK and VREF must come from sources that need no current from IOUT, because
IOUT is zero until DONE. Both must be valid before ``ready`` rises inside the
macro, which on a slow supply ramp happens below 1.08 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Supply ramp from 0 V to VDD
     - 10
     -
     - 1,000
     - us
   * - CLK frequency
     -
     - 32.768
     -
     - kHz
   * - CLK high fraction
     - 40
     - 50
     - 60
     - %
   * - VREF
     -
     - 0.5
     -
     - V
   * - VREF source resistance
     -
     -
     - 100
     - kOhm
   * - IOUT voltage (consumer's NMOS diode)
     - 0.2
     -
     - 0.7
     - V

Calibration
-----------

Each window integrates for exactly one period, between two edges of CLK of
one polarity, so its length does not depend on the duty cycle. Windows
alternate between rising-to-rising and falling-to-falling edges. The
comparator fires on the edge that ends a window, and its resolved outputs
ONE and ZERO (kit AND cells at the latch) tell the SAR as soon as the latch
holds a decision. On ONE or ZERO the SAR stores the bit, sets the next trial
code, drops FIRE so that the comparator precharges, and puts the integrator
in reset. The next edge, of the other polarity, ends the reset and opens the
next window, so the code settles for at least 0.4T less the decision time
(at most 0.3 us) before its window opens. A bit keeps its trial value when
V_INT is still below VREF at the end of the window, so the search ends on
the largest code whose current is below the target. The half-unit leg then
switches on with DONE and centres the quantisation error.

::

                ready
  CLK      ^^^^^^^^\_____/^^^^^^^^^\_____/^^^^^^^^^\_____/^^^^^^^^^\_____
                   e1    e2        e3    e4        e5    e6
  ready    ___/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
  integ    ______________/^^^^^^^^^^^^^^^^\________/^^^^^^^^^^^^^^^^\___
  fire     ______________________________/\________________________/\___
  ONE/ZERO _______________________________/\________________________/\__
  CODE     ========X======================X=========================X===
            00000   10000                  11000 or 01000

.. list-table::
   :header-rows: 1
   :widths: 45 30

   * - Step
     - Time
   * - ``ready`` captured, trial 10000 set
     - the first CLK edge after ``ready`` (e1), of either polarity, at most 0.6T
   * - first window opens (integ high)
     - the next edge (e2), 0.4T to 0.6T after e1
   * - each window
     - one period, e2 to e4, then e5 to e7, and so on
   * - decision (ONE or ZERO), next trial code, reset
     - at most 0.3 us after the edge that ends the window
   * - gap before the next window
     - D*T and (1 - D)*T in turn; five windows and four gaps take 7T
   * - DONE high
     - windows on rising edges: the falling edge after the fifth decision;
       windows on falling edges: the fifth decision itself
   * - ``ready`` to DONE
     - at most (8 + D)T = 262 us at D = 0.6

T is the clock period and D its high fraction (0.4 to 0.6). ``ready`` is
internal, from the start-up block, and is not a port. It rises once both
loops run, the supply clears a condition that tracks the loops' headroom,
and a timer of 30 to 50 us has run, so that the loops have settled to 0.2%
where the first window opens. DONE comes at most 320 us after the supply
reaches 1.08 V. A fall of ``ready`` resets the SAR at once, and the search
starts again from the next edge. A comparator that never resolves leaves
the search waiting with FIRE high until ``ready`` falls. DONE rises only
while CLK is low, and the SAR then gates its own clock off until ``ready``
falls, so the gate cuts no pulse.

Power-down and wake-up
----------------------

PD high stops every branch of the macro within one clock period. Clamps pull
every PMOS gate line of refloop, the ladder and isrc to VDD, so no loop
branch conducts and the loops' own diodes take VB and VBN to VSS. The
start-up block's trickle and conditions stop, its ``ready`` falls, and the
comparator's tail opens. ``ready`` low resets the SAR's search, so DONE falls,
IOUT carries no current and the integrator is held in reset. PD also stops
CLK at the pin, so the SAR and its cells are static. The trim code is kept in
the SAR's held-code register, which only a supply collapse clears (through
``por_n``, a start-up latch that powers up low and is set by the first
``ready``).

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 12 32

   * - Mode
     - Entered by
     - DONE
     - IOUT
     - CODE[4:0]
   * - Power-up
     - supply ramp, PD low
     - low
     - zero
     - 0 until the search starts, then the trial code
   * - Run
     - end of a search
     - high
     - I_OUT
     - held code
   * - Power-down
     - PD high
     - low within one period
     - zero
     - held code
   * - Wake with the held code
     - PD low, RECAL low
     - high at the second falling CLK edge after ``ready``
     - zero, then I_OUT at DONE
     - held code
   * - Wake with RECAL
     - PD low, RECAL high
     - high when the new search ends
     - zero until DONE
     - trial code, then the new code; a search that ends at 0 or 31 keeps the
       held code
   * - Supply loss
     - VDD collapses (0 V for 100 us in the startup bench), in PD or not
     - low
     - zero
     - 0; the next power-up or wake searches

A wake with the held code follows PD's fall as below. The start-up block
restarts as at power-up from a steady supply (kicks, conditions, ready
delay). The loops' current flows to IOUT_CAL, where the integrator is held
in reset, until the second falling CLK edge after ``ready`` (f2), where DONE
rises and switches it to IOUT. RECAL is taken at the first CLK edge after
``ready``, of either polarity. DONE rises at a falling edge, so the SAR's clock gate cuts
no pulse.

::

                PD falls       ready
  PD       ^^^^^\_____________________________________________________________
  ready    ____________________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^
  CLK      ___/^^^^^^\______/^^^^^^\______/^^^^^^\______/^^^^^^\______/^^^^^^\
                                   f1     r1     f2
  IOUT_CAL _____________/^^^^^^^^^^^^^^^^^^^^^^^^\____________________________
  DONE     ______________________________________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^
  IOUT     ______________________________________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^
  CODE     ===================== held code ===================================

A wake with RECAL high searches as at power-up, and DONE rises when the
search ends. A search started by a wake that ends at code 0 or 31 (VREF not
yet back, or beyond the trim range) keeps the held code, and DONE rises with
it.

Rules for the SoC after PD falls:

- CLK must run within 10 us of PD's fall, because ``ready`` can come
  12.8 us after it (fast corner); the macro stops CLK at the pin while PD is
  high.
- RECAL must be set before PD falls and held until DONE.
- For a RECAL wake, VREF must be within 0.5 mV of its value 70 us after PD
  falls, where the first window can end at the earliest (``ready`` at
  12.8 us and two clock periods). The macro's 6.1 pF behind the source
  resistance of at most 100 kOhm (Operating conditions) is a time constant
  of 0.61 us, 4.2 us to 0.5 mV of 0.5 V (calculated), so a VREF source that
  restarts with PD's fall meets the deadline if it is itself within 0.5 mV
  some 5 us before it.
- A held-code wake needs no VREF.
- The held code is kept while VDD stays within 1.08 to 1.32 V. The start-up
  block is off in power-down and cannot see the supply, so a supply collapse
  during PD clears ``por_n``, and the next wake searches.

Electrical characteristics
--------------------------

Corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, MIM wcs) and fast
(ff, 1.32 V, 70 C, MIM bcs). Min and max are taken over the three corners
and, where stated, over the supply ramps or mismatch samples. The runs are
listed under `Runs`_. A figure marked extracted comes from the drawn and
extracted core (refloop, ladder, isrc), with start-up, the calibration front
end and the SAR's interface cells as schematics with estimated wire loads.
A figure marked model comes from the real-number model, fitted to block runs
of the same kind at that corner.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Calibration target C*V/T
     - MIM at the corner
     - 89.95
     - 99.94
     - 109.94
     - nA
     - A, extracted
   * - Calibrated I_OUT against C*V/T
     - 10 us and 1 ms ramps
     - -0.30
     - 0.56
     - 0.90
     - %
     - A, extracted
   * - Calibrated I_OUT at 27 C against C*V/T
     - 10 us ramp
     - -0.25
     - 0.56
     - 0.75
     - %
     - A, extracted
   * - Calibrated I_OUT against C*V/T, calibrated at each point
     - 0 to 70 C, 1.08 to 1.32 V
     - 2.22
     - 2.22
     - 2.51
     - % worst
     - F, model
   * - I_OUT with the power-up code held across the box
     - the code found at one point of the box (0 to 70 C, 1.08 to 1.32 V),
       held at every other; figures on the circuit of commit 79d4f3e. The
       present circuit reads further below C*V/T at 70 C with a code found
       at 0 C (one tt run, not a project bench)
     - -2.84
     -
     - 6.37
     - %
     - F, model
   * - Calibrated error over mismatch, mean / sigma
     - untrimmed sigma/mean 0.0497, offset sigma 1.53 mV
     - 1.31 / 0.65
     - 1.43 / 0.67
     - 1.55 / 0.68
     - %
     - E, model
   * - Calibrated error over mismatch, worst of 1,000 draws
     - same
     - 3.13
     - 3.21
     - 3.31
     - %
     - E, model
   * - Model against transistors, calibrated I_OUT
     - 10 us ramp
     - 0.03
     - 0.03
     - 0.37
     - %
     - A, model and extracted
   * - Calibration error with VREF 5 mV high
     - 27 C
     - 1.81
     - 2.63
     - 2.63
     - %
     - A, extracted
   * - Calibration error with VREF 5 mV low
     - 27 C
     - -0.25
     - 0.56
     - 0.75
     - %
     - A, extracted
   * - Calibration done after VDD reaches 1.08 V
     - 10 us and 1 ms ramps
     - -33
     - 289
     - 289
     - us
     - A, extracted
   * - Same, worst clock phase, 60% high fraction
     - 10 us and 1 ms ramps
     - -14
     - 300
     - 306
     - us
     - A, extracted
   * - Temperature drift, box method
     - 0 to 70 C after trim
     - 324
     - 665
     - 665
     - ppm/C
     - A, extracted
   * - Line regulation
     - 1.08 to 1.32 V after trim
     - 0.43
     - 0.76
     - 1.46
     - %/V
     - A, extracted
   * - Untrimmed I_OUT at code 16
     - core alone
     - 107.4
     - 111.1
     - 123.3
     - nA
     - B, extracted
   * - Untrimmed sigma/mean at code 16
     - slow, 300 mismatch samples
     -
     - 0.0497
     -
     -
     - C, extracted
   * - Same, 30 samples
     - slow, mismatch
     -
     - 0.0540
     -
     -
     - A, extracted
   * - Trim range below the target
     - C*V/T against I(0)
     - 26.4
     - 27.8
     - 27.8
     - %
     - A, extracted
   * - Trim range above the target
     - C*V/T against I(31)
     - 29.1
     - 29.2
     - 30.0
     - %
     - A, extracted
   * - Trim step
     - adjacent codes
     - 2.16
     - 2.16
     - 2.39
     - nA
     - A, extracted
   * - Comparator trip point against VREF
     - VREF behind 0 to 100 kOhm
     -
     - 0.26
     -
     - mV
     - A, extracted
   * - Comparator offset, 3 sigma
     - 30 mismatch samples, typ
     -
     - 4.48
     -
     - mV
     - A, extracted
   * - Start-up, I_OUT within 1% after the supply is final
     - 10 us and 1 ms ramps
     - 0.0
     - 23.4
     - 29.2
     - us
     - A, extracted
   * - Start-up over 30 slow mismatch samples a ramp
     - 10 us and 1 ms ramps
     - 0.0
     -
     - 35.4
     - us
     - A, extracted
   * - Peak loop gain, refloop / isrc loop
     - loop broken with its operating point kept
     - -8.3 / -15.2
     - -7.1 / -12.2
     - -6.9 / -10.6
     - dB
     - A, extracted
   * - Analog supply current in power-down
     - 100 us after PD rises, mean over one period
     - 1.33
     - 2.52
     - 18.9
     - nA
     - A, extracted
   * - Kit cells' supply current in power-down (VDDD)
     - same
     - 0.24
     - 2.39
     - 76.7
     - nA
     - A, schematic
   * - PD fall to ``ready``
     - startup bench
     - 27.6
     - 35.5
     - 48.2
     - us
     - A, extracted
   * - PD fall to DONE, held code
     - RECAL low, at the clock phase of run A; up to ``ready`` + 2T at other
       phases
     - 63.2
     - 93.8
     - 93.8
     - us
     - A, extracted
   * - I_OUT after a held-code wake against I_OUT before PD
     - 1 to 3 us after DONE and one period later, the larger
     - -0.24
     - -0.03
     - -0.03
     - %
     - A, extracted
   * - PD fall to DONE, new search
     - RECAL high
     - 271
     - 271
     - 301
     - us
     - A, extracted
   * - Calibration error after a RECAL wake
     - against C*V/T
     - -0.30
     - 0.56
     - 0.52
     - %
     - A, extracted
   * - Start-up block's standing current
     - once the loops run
     - 93
     - 168
     - 318
     - nA
     - A, schematic

Supply power
------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Power
     - Conditions
     - Source
   * - Analog, calibrated, integrator idle
     - 0.61 uW
     - typ, from a transient
     - A, extracted
   * - SAR, code held
     - 0.028 uW
     - typical Liberty, 1.2 V, 25 C
     - D, flow
   * - Sum, code held
     - 0.63 uW
     - typ
     -
   * - SAR during the search
     - at most 0.063 uW
     - default input activity
     - D, flow
   * - Analog blocks in power-down
     - 3.0 nW (2.5 nA)
     - typ, 100 us after PD rises, from a transient
     - A, extracted
   * - Kit cells in power-down (VDDD)
     - 2.9 nW (2.4 nA)
     - typ, same transient
     - A, schematic
   * - SAR in power-down, clock stopped
     - 27.8 nW (23 nA)
     - typical Liberty, leakage only
     - D, flow
   * - Sum in power-down
     - 33.7 nW (28 nA)
     - typ
     -

The transient cannot see the SAR, because d_cosim draws no current, so its
share comes from the flow's power report of the routed SAR. The SAR gates
its own clock once DONE is high, so in use it draws its leakage and the
gate's share. In power-down PD also stops CLK at the pin, so the SAR draws
its leakage alone, which the flow reports with the clock stopped. At fast
(ff, 1.32 V, 70 C) the analog blocks draw 18.9 nA and the kit cells 77 nA
in power-down, mostly leakage of the core's long PMOS and of the kit cells,
so the 5 nA of the analog part is met at typ and slow only (run A).

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 30

   * - Part
     - Area
     - Source
   * - Drawn core (refloop, ladder, isrc), 394.4 by 234.0 um
     - 92,292 um^2
     - Magic layout, layout/pienar_core.tcl
   * - Two 6.1 pF MIMs, 63.72 by 63.72 um each
     - 8,120 um^2
     - device geometry
   * - SAR with its held-code register, routed at 30% core utilisation
     - 2,183 um^2 of cells
     - D, flow
   * - Start-up and calibration front end
     - not drawn
     -

The macro is not drawn as a whole. The core does not yet fit under the MIMs.

Curves
------

.. figure:: iout_temp.png

   I_OUT against temperature at each corner's process and supply, at the code
   chosen at 27 C (run A, drift bench).

.. figure:: iout_supply.png

   I_OUT against supply at each corner's process and temperature (run A, line
   bench).

.. figure:: iout_code.png

   I_OUT over the 32 codes with the half leg on; dashed lines are each
   corner's C*V/T (run A, trim bench).

.. figure:: calib_typ.png

   V_INT and the code during calibration at typ on the 10 us ramp
   (``make calib``; this one from run A). The spikes to 24 and 14 are
   single trace points, less than 10 ps long, where one code pin crosses
   half supply before the other.

.. figure:: model_1000.png

   Untrimmed I_OUT at code 16 and calibrated I_OUT over 1,000 draws at each
   corner, from the model with the measured sigmas (run E).

.. figure:: pienar_core.png

   The drawn core.

Limitations
-----------

- On the 1 ms supply ramp, ``ready`` rises below the supply at which the
  loops are within 0.2% of their settled current, and the loops run 0.5 to
  1.3% high at the first window. Calibration still ends within 1.1% of
  C*V/T there, but the rows ``ready_floor`` and ``ready_settled`` are open.
- At the crossings of process and MIM corner, the trim range reaches only
  3.4% below the target (ss MOS, bcs MIM) and 13.7% above it (ff MOS, wcs
  MIM).
- The code is found at power-up and, on request, at a wake with RECAL high.
  At nominal devices a part calibrated at 70 C and read at 0 C runs up to
  6.4% above C*V/T, where the drift adds to the 1.4% that the integrator's
  parasitic capacitance gives (model, run F, on the circuit of commit
  79d4f3e). The present circuit's drift at typ is 665 ppm/C (table, run A).
  Mismatch moves the zero-TC point, so single parts drift further: some
  beyond 800 ppm/C in 10 fixed-seed samples at typ with code 11 held, a run
  that no project bench repeats. An SoC that wakes at another temperature
  can ask for a new search with RECAL.
- In power-down the analog blocks draw 18.8 nA at fast against the 5 nA
  aimed at, because the core's long PMOS leak with their gates at VDD, and
  the kit cells draw 60 nA more there. At typ and slow the analog part is
  within 5 nA.
- The start-up block draws 93 to 322 nA once the loops run, against the
  60 nA aimed at.
- The noise of the output current is not characterised.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 8 60 20

   * - Run
     - What
     - Made by
   * - A
     - the whole ``signoff run`` of the clean-clone CI of commit d28245b, 25 December 2026
     - ``signoff run signoff/pienar.toml``
   * - B
     - the core alone at the three corners, same run
     - ``signoff run signoff/pienar_core.toml``
   * - C
     - the trim bench up to code 16 over 300 slow samples (299 finish), on the
       circuit of commit 79d4f3e, before the power-down devices; not run again
     - ``make trim-300``
   * - D
     - the SAR through the stock flow with its clock gate
     - ``make flow``, also the ``flow`` bench of run A
   * - E
     - 1,000 draws a corner (seed 1) from the fitted parameters of run F, on
       the circuit of commit 79d4f3e; not run again
     - ``make model-1000``
   * - F
     - the model bench at the three corners, then the model calibrated at
       every point of the box and the code held across it, on the circuit of
       commit 79d4f3e; not run again
     - ``make model-box``
