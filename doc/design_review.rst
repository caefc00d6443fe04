=====================================
Hebline Design Review Findings
=====================================

1. Scope
========

The plan was reviewed twice before circuit work, its second revision once more after the
first whole-stage circuit, and its third revision after the estimator, model and flow, by
reading the specification, the plan and the records of the circuit and working concrete
cases by hand. No simulation was part of the reviews. Each
finding below is a case that fails the plan as first written, with the fix that was taken
and the test or bench run that covers it in this release. A finding whose case is still open
stands in ``signoff/pending``.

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
     - ``stage`` bench, every corner: a staircase of 10 levels to +/-0.5 V, two conversions
       each with the logic's dither bits, ``peak_residue_mv`` printed. The end levels take
       the forced sign whatever the bit. The 0 dBFS model run comes with the model.
   * - R2
     - The main pair's 3 sigma offset (about 8 mV) pushes the inner-code worst case to
       about 135 mV, past the 131 mV that reaches 0.5 V.
     - high
     - Comparator mismatch and pair offset share 26 mV in quadrature, so each must stay
       at 8 mV sigma or less.
     - ``threshold`` bench, 50 mismatch samples, and the ``range`` bench, which puts the
       whole comparator and offset budget past each threshold at the fast corner.
   * - R3
     - With weight y^2 - m and y still holding the dither, the cubic loop settles at
       2d E[x^2] away from the answer (SNDR near 4 dB in an arithmetic model).
     - high
     - The cubic weight uses the dither-free x = y - t Vr/16.
     - ``logic`` bench known-answer cases (an ideal stage holds the cubic weight near
       zero, a known cubic is returned), the planted fault that takes the weight on the
       dithered y, and the ``model`` bench's SNDR at tt and slow.
   * - R4
     - A quarter-scale replica (offset sigma about 5 mV) at a 60 to 100 mV step gives 5 to
       8% gain error at 1 sigma, and a quarter of parts exceed 4.1.
     - high
     - Half-scale replica and a TRIM[3:0] target selector (about 2% a step), moved by the
       estimator's outer loop and held through power-down.
     - The replica is half scale in ``amp_core`` and the trim divider is in ``ladder``.
       The ``trim`` bench (``make trim``, outside CI) runs 50 mismatch samples and holds
       each trimmed gain to 3.9 +/- 1.5% (row ``trim_search``). It leaves 23 of 50 samples
       outside, so the case is open again (pending).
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
     - ``stage`` bench gain at every corner, with ``amp_core`` drawn and extracted.
   * - R8
     - The replica sets the chord gain at its step, 0.3 to 1.6% (60 mV step) or up to 5.9%
       (100 mV step) below the linear gain.
     - medium
     - Step of 50 mV since the gain terms of R23 were measured, and the gap is taken into
       the trim divider ratio.
     - ``gain_terms`` bench prints the gap at every corner, ``stage`` bench gain at every
       corner.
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
     - ``stage`` bench reads THERM 1 ns before each rising edge, and hebline_digital
       captures it at the rising edge. The ``flow`` bench times THERM with its input delay
       of 0 to 5 ns after the falling edge (rows ``slack_slow`` and ``slack_fast``).
   * - R11
     - DITHER driven by the bench leaves the logic out of the whole-circuit runs.
     - medium
     - A seeded bench source until the logic exists, then the LFSR through d_cosim.
     - ``stage`` bench, every corner: DITHER and TRIM come from hebline_digital, run in
       Icarus through d_cosim with CLK, EN and THERM from the stage. The settle, wake and
       near-Nyquist benches keep a seeded bench source.
   * - R12
     - With the input on one pair and the taps on the other, the outer comparators hold
       312 mV on each pair at the decision.
     - medium
     - One pair takes VINP against the positive tap and the other VINN against the
       negative tap.
     - ``threshold`` bench at every corner, six comparators printed separately, and row
       ``threshold_cm`` at vcm +/- 100 mV.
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
     - ``model`` bench, which injects the noise of the noise bench's deck run at its own
       corner (row ``sndr``).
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
     - ``nyquist`` bench at slow: a -1 dBFS sine at 4.84 MHz through the whole stage,
       each decision checked against the input held on the top plates (row
       ``near_nyquist_code``), peak residue printed.
   * - R19
     - The TRIM step (about 2.3% near code 2) is wider than the 2% window, so the outer
       loop can hunt without end, and each move is applied to the coefficient before the
       replica has settled.
     - medium
     - Move TRIM only outside 3.9 +/- 1.5%, and hold the estimator and delay the
       coefficient change while the replica loop settles.
     - ``logic`` bench cases with the mid-code gain 3% high and 3% low, where TRIM must
       settle on the one code inside the window and stay there, and the ``model`` bench's
       tone at every corner (final TRIM printed).
   * - R20
     - With CLK stopped through power-down, the logic sees EN high on both sides of the
       sleep, so the 32-conversion hold-off never starts and unsettled conversions enter
       the estimator.
     - medium
     - EN low restarts the hold-off counter asynchronously, with a synchronised release,
       and leaves the coefficients untouched. The stopped-clock sequence joins the logic
       bench.
     - ``logic`` bench stopped-clock power-down and running-clock sleep: the coefficients
       are unchanged and the first coefficient change comes after the hold-off.
   * - R21
     - The gain estimate takes the dither unit as exactly Vr/16. A 1% small unit gives a
       1% gain error that the loop cannot see (55.2 dB against 56 dB), and DAC unit
       mismatch is not modelled either.
     - medium
     - A mismatch run of the array passes its dither and DAC steps to the model.
     - ``array_mismatch`` bench, 50 samples, three-sigma dither-step error (row
       ``dither_step``). The ``model`` bench takes the dither unit's three-sigma error from
       its area and the kit's matching, and runs its tone with it. DAC unit mismatch is
       not in the model, so it is covered by the stage benches at the nominal sample alone.
   * - R22
     - At fast the pair compresses by only 1.3% at 131 mV, so at G = 3.94 the residue
       reaches about 509 mV. The threshold row allows 31 mV where the range needs 25 mV.
     - medium
     - Budget the range at the fast corner and the highest accepted gain, with comparator
       mismatch near 21 mV at three sigma. The project keeps rows for that figure and
       for the peak residue.
     - A project bound of 21 mV on the ``threshold`` row, and the ``range`` bench at fast
       (row ``peak_residue_fast``), which R26 extends.

4. Third review
===============

The cases below came from a reading of the second revision of the plan against the
records of the first whole-stage circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Closing the gain spread by raising the overdrive and cutting the amplifier noise to
       130 uV together need 1.6 to 1.8 mW against the 1.5 mW limit.
     - high
     - The overdrive target was dropped. A bench split the stage gain at each corner and
       found the replica's chord at its step, 6.1% below the main pair's small-signal
       gain at slow, to be the main term. The step went to 50 mV with wider pair units,
       and the power went to noise only.
     - ``gain_terms`` bench at every corner (beta, replica chord, chord-to-small-signal
       gap, operating-point term, the part folded by the cubic fit), and the gain, noise
       and power rows.
   * - R24
     - The input switches' resistance moves with the signal, so HD3 near Nyquist could
       take the corrected SNDR below 56 dB while the model fits only static transfers.
     - high
     - A tracking bench of the array with a -1 dBFS tone. It found -22.6 dBc at slow,
       because the PMOS top-plate switch barely conducts there with its source on VCMI.
       A low-threshold NMOS top-plate switch beside a smaller PMOS one holds the plates
       at slow, and the replica target was raised 2.1% for the gain that its injection
       costs.
     - ``tracking`` bench at every corner (row ``tracking_hd3``) and at the crossings, and
       the ``model`` bench, which takes the in-phase and quadrature third-order terms of
       the held tone at its corner.
   * - R25
     - The model ignores TRIM, so the estimator's outer loop steps to the end code in the
       SNDR run at slow.
     - medium
     - The gain at every TRIM code is taken from a run at each corner, for the model.
     - ``model`` bench, whose stage takes the transistor gain at the lowest, power-on,
       middle and highest TRIM codes from its own transfer runs (R28 widened TRIM to five
       bits), so the outer loop acts in the tone as on silicon.
   * - R26
     - Before the trim acts the stage may sit at 3.98, where the inner worst case reaches
       the backend's 0.5 V unless the fast-corner compression stays.
     - low
     - The range is checked at the fast corner with the highest gain that the trim
       window accepts and inputs 33.5 mV past each threshold (tracking, comparator
       mismatch and pair offset), and at a gain of 3.98 (R29).
     - ``range`` bench at fast (row ``peak_residue_fast`` on the larger of
       ``peak_residue_top_mv`` and ``peak_residue_reset_mv``).
   * - R27
     - The settle bench stepped to 344 mV, not the largest nominal residue, and a time
       constant of 5 ns at slow needs about 30 ns before extraction adds capacitance.
     - low
     - The settle bench steps to full scale on the end codes (v = +/-93.75 mV). The
       amplifier's bias lines are held while it amplifies, which removed the excursion.
       The time constant at slow is 4.1 ns for the first 10 ns and 5.0 to 5.5 ns after,
       while the main tail drain recovers, so the 4.2 ns aim is missed in the tail.
     - ``settle`` bench at every corner on the extracted core (rows ``settling`` and
       ``settling_core``).

5. Fourth review
================

Cases R28 to R31 came from a reading of the third revision of the plan, the specification,
the earlier findings and the nine cell files, against the records of commit 7f52e2c, R32
from the loops bench run in the amplify phase, and R33 from the wake bench at the crossing
corners.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - The replica pair's offset (about 5.6 mV against its 50 mV step, 11% of gain) and
       the gain OTA's offset against its 227 mV target (several percent, because its
       degenerated input pairs have a transconductance near 14 uS) spread the mid-trim
       gain by 15% at one sigma, while a four-bit trim reaches -16% to +14%.
     - high
     - Separate budgets at one sigma: replica pair at most 8% (at most twice its area),
       gain OTA at most 1.5%, load and target-divider resistors at most 1%. TRIM widened
       to five bits, 2% a step, about -32% to +30%.
     - ``midtrim`` bench over 50 samples at tt (row ``midtrim_gain``, the mid-trim gain
       within -30% to +28% of 3.9 at three sigma), its term figures in the note on gain
       over mismatch, and ``make trim`` over the same dies. The ``taps`` bench (row
       ``trim_step``, outside CI) holds every step of the trim at or below 3%.
   * - R29
     - A die at +3 sigma starts far above 3.98 at the fast corner and overranges the
       backend at every power-up until the trim has moved.
     - medium
     - TRIM resets to the code that puts a die at +3 sigma at or below 3.98 at fast, and
       the estimator's outer loop moves up from there.
     - ``range`` bench at fast at the highest accepted gain and at 3.98 (row
       ``peak_residue_fast``), the ``logic`` bench case that starts from the power-on
       code, and the ``model`` bench, whose tone starts there (row ``sndr``).
   * - R30
     - The estimator stays powered through the sleep, and its leakage (about 34 uA at ff,
       1.95 V and 100 C) is missing from the sleep budget.
     - medium
     - The stage's sleep row stays the analog stage's. The estimator's leakage and active
       power are to be listed beside it from the flow's power report, and its cell count
       brought to 4,000 or fewer.
     - Not covered in this release: the flow bench does not yet print power, and the
       estimator holds more than 4,000 cells. Listed in ``signoff/pending``.
   * - R31
     - A comparator that weighs each input against its own tap keeps two pairs a threshold
       apart in common mode, so its thresholds follow the input common mode.
     - medium
     - A switched-capacitor input with one pair, whose tap charge is budgeted inside the
       3 mV row.
     - Not covered in this release. The rows ``threshold_cm`` (pending) and
       ``threshold_vcm`` hold the present comparator, and the switched-capacitor input
       comes with the input common-mode work.
   * - R32
     - The CM loop's margin was taken only while tracking; amplifying, its line loses the
       main sources' gates (49 degrees at tt).
     - medium
     - 0.65 pF fixed on the CM line.
     - ``loops`` bench in both phases (row ``cm_loop_pm_amplify``).
   * - R33
     - After a wake the CM line lagged the tail at 1.7 V and 85 C; the OTA wound up and the
       wake took 1.29 us.
     - high
     - CM line kicked at wake, VCMO preset, wider driver.
     - ``wake`` bench at the crossing corners (``make crossings``).
