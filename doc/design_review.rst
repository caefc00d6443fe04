=====================================
Hebline Design Review Findings
=====================================

1. Scope
========

The plan was reviewed twice before circuit work, by reading the specification and the
plan and working concrete cases by hand. No simulation was part of either review. Each
finding below is a case that fails the plan as first written, with the fix that was taken
and the test or bench run that covers it in this release. A finding whose part is not built
yet names that part, and its open case stands in ``signoff/pending``.

2. First review
===============

The table below holds the findings of the first review (R1 to R17).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At Vin = +0.5 V the code is +3 and a dither of +1 gives v = 156 mV, so the
       residue reaches about 585 mV against the backend's 500 mV.
     - high
     - On the end codes the switch drivers force t = -sign(D). The correction uses that
       t and the estimator skips those conversions.
     - ``stage`` bench, every corner: staircase to +/-0.5 V with both dither bits on the
       end codes, ``peak_residue_mv`` printed. The 0 dBFS model run comes with the model.
   * - R2
     - The main pair's 3 sigma offset (about 8 mV) pushes the inner-code worst case to
       about 135 mV, past the 131 mV that reaches 0.5 V.
     - high
     - Comparator mismatch and pair offset share 26 mV in quadrature, so each must stay
       at 8 mV sigma or less.
     - ``threshold`` bench, 50 mismatch samples. The mismatch run of the stage's peak
       residue is pending.
   * - R3
     - With weight y^2 - m and y still holding the dither, the cubic loop settles at
       2d E[x^2] away from the answer (SNDR near 4 dB in an arithmetic model).
     - high
     - The cubic weight uses the dither-free x = y - t Vr/16.
     - Logic known-answer cases and model SNDR. Not built yet (pending).
   * - R4
     - A quarter-scale replica (offset sigma about 5 mV) at a 60 to 100 mV step gives 5 to
       8% gain error at 1 sigma, and a quarter of parts exceed 4.1.
     - high
     - Half-scale replica and a TRIM[3:0] target selector (about 2% a step), moved by the
       estimator's outer loop and held through power-down.
     - The replica is half scale in ``amp_core`` and the trim divider is in ``ladder``.
       The 50-sample stage-gain run before and after a trim search is pending.
   * - R5
     - With the tail gate forced to VDD the replica tail sinks several times its current,
       pair and cascode drop into triode, the replica gain falls to about 2.3 and the OTA
       holds the line high.
     - high
     - The OTA output sets the tail current through a PMOS limiter whose ceiling is about
       twice the fast-corner need.
     - ``startup`` bench, every corner: each loop node forced to either rail.
       ``loops`` and ``stage`` print the tail line.
   * - R6
     - The pair current runs from about 55 uA a side at slow to 160 uA at fast. With loads
       to VDD only, the PMOS sources would need negative current at slow and the CM loop
       rails.
     - high
     - Pi-load whose resistors to VDD drop at least 0.5 V at the smallest current, so the
       sources always carry positive current.
     - ``loops`` bench, every corner: ``cm_source_ua`` printed and ``cm_pm_deg`` judged.
   * - R7
     - With A = 4.4 fixed and a realistic Cp of 30 to 35 fF, G reaches 3.98 to 4.00, and
       4.06 at slow.
     - medium
     - G is the target. A follows from Cp, and the trim divider ratio is set from the
       stage gain measured on the whole circuit.
     - ``stage`` bench gain at every corner. The extracted core is not drawn yet.
   * - R8
     - The replica sets the chord gain at its step, 0.3 to 1.6% (60 mV step) or up to 5.9%
       (100 mV step) below the linear gain.
     - medium
     - Step of 62.5 mV, and the gap is taken into the trim divider ratio.
     - ``stage`` bench gain at slow and fast.
   * - R9
     - At fast the tail carries about 320 uA with its drain near 0.23 V and falls into
       triode.
     - medium
     - Low-threshold pair and a wide tail.
     - ``loops`` bench prints ``main_tail_drain_v`` at every corner.
   * - R10
     - With the latches reset on the rising CLK edge, the logic samples THERM as it resets.
     - medium
     - The latches reset at the strobe, so THERM holds from about 1 ns after a falling
       edge to the next falling edge.
     - ``stage`` bench reads THERM 1 ns before each rising edge. Flow slack with THERM
       constrained is pending with the logic.
   * - R11
     - DITHER driven by the bench leaves the logic out of the whole-circuit runs.
     - medium
     - A seeded bench source until the logic exists, then the LFSR through d_cosim.
     - Pending: the benches drive DITHER from a seeded LFSR sequence.
   * - R12
     - With the input on one pair and the taps on the other, the outer comparators hold
       312 mV on each pair at the decision.
     - medium
     - One pair takes VINP against the positive tap and the other VINN against the
       negative tap.
     - ``threshold`` bench at every corner, six comparators printed separately.
   * - R13
     - Tracking delay and edge skew give 11 to 17 mV at a full-scale 4.9 MHz input,
       against 7 mV planned.
     - medium
     - See R18, which replaces the timing of this fix.
     - See R18.
   * - R14
     - In the amplify .noise the top plates have no DC path, so the pair may sit far from
       VCMI.
     - medium
     - The amplify configuration holds the top plates at VCMI through their own switch,
       and the bench fails if they sit more than 10 mV away.
     - ``noise`` bench at every corner.
   * - R15
     - The residue sits near VDD - 0.45 V while the next stage's DAC is centred on vcm,
       so its top plates would fall at its charge redistribution.
     - medium
     - The port table gives the residue common mode, and the bench's next-stage copy has
       its own amplification phase and top-plate reset level.
     - ``stage``, ``settle`` and ``wake`` benches load the residue with that copy.
   * - R16
     - With 200 uV of injected noise and an ideal 8-bit backend, the model cannot pass
       about 59.1 dB.
     - low
     - The model injects the noise measured at its own corner.
     - Model bench, not built yet (pending).
   * - R17
     - error_lsb taken after the 8-bit backend has a step of 1.025 LSB at G = 3.9.
     - low
     - error_lsb is taken on the unquantised residue.
     - ``tests/test_transfer.py``.

3. Second review
================

The cases below came from a second reading of the plan. Each was worked again against
the circuits of this release, and every one of them held.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The array holds the input from the tracking delay before the top-plate edge, so a
       strobe placed that delay after the edge doubles the skew. At 0.5 ns and a full-scale
       5 MHz input that is 15.7 mV, and an inner code reaches about 135 mV.
     - high
     - The strobe rises with the top-plate edge and no added delay. The tracking delay and
       the comparator aperture are budgeted as skew.
     - ``clockgen`` timing. The near-Nyquist peak-residue run is pending.
   * - R19
     - The TRIM step (about 2.3% near code 2) is wider than the 2% window, so the outer
       loop can hunt without end, and each move is applied to the coefficient before the
       replica has settled.
     - medium
     - Move TRIM only outside 3.9 +/- 1.5%, and hold the estimator and delay the
       coefficient change while the replica loop settles.
     - Rule for the logic, not built yet (pending).
   * - R20
     - With CLK stopped through power-down, the logic sees EN high on both sides of the
       sleep, so the 32-conversion hold-off never starts and unsettled conversions enter
       the estimator.
     - medium
     - EN low restarts the hold-off counter asynchronously, with a synchronised release,
       and leaves the coefficients untouched. The stopped-clock sequence joins the logic
       bench.
     - Rule for the logic, not built yet (pending).
   * - R21
     - The gain estimate takes the dither unit as exactly Vr/16. A 1% small unit gives a
       1% gain error that the loop cannot see (55.2 dB against 56 dB), and DAC unit
       mismatch is not modelled either.
     - medium
     - A mismatch run of the array passes its dither and DAC steps to the model.
     - Model and array mismatch run, not built yet (pending).
   * - R22
     - At fast the pair compresses by only 1.3% at 131 mV, so at G = 3.94 the residue
       reaches about 509 mV. The threshold row allows 31 mV where the range needs 25 mV.
     - medium
     - Budget the range at the fast corner and the highest accepted gain, with comparator
       mismatch near 21 mV at three sigma. The project keeps rows for that figure and
       for the peak residue.
     - A project bound of 21 mV on the ``threshold`` row (22.75 mV measured, pending),
       and the ``peak_residue_fast`` row in ``signoff/pending`` until its run exists.
