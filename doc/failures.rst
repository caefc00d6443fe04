=========================
Hebline Design Failures
=========================

1. Notes
========

Each failure below was met while the first whole-stage circuit was designed on the
schematic. Each entry gives what was seen, the cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Block
     - Symptom
     - Cause
     - Fix
   * - amp_core
     - Amplifier gain about twice too high at the planned current.
     - The low-threshold pair at W = 20 um, L = 0.25 um ran near weak inversion.
     - Pair cut to W = 8 um, L = 0.5 um.
   * - amp_core
     - At slow the CM sources turned off and the CM line went to VDD.
     - The load resistors to VDD dropped less than 0.5 V at the slow-corner current.
     - 12 kohm to VDD and 2 x 12 kohm across the outputs.
   * - amp_core
     - Fast-corner replica gain stalled at 4.56.
     - The PMOS CM sources were in triode at 85 uA.
     - Sources widened to W = 40 um.
   * - gain_ota
     - The gain loop latched with the OTA output at 0 V and a replica gain of 5.35.
     - A PMOS diode load (|Vth| about 1 V) put the drains of the 1.35 V input pair below
       its sources.
     - Input stage folded with PMOS cascodes and an NMOS mirror, NMOS second stage.
       cm_amp was folded the same way.
   * - gain_ota
     - Start-up took 1.7 us at tt and 2.3 us at fast.
     - The first-stage output wound up to the rail and unwound slowly through the Miller
       capacitor.
     - Miller capacitor cut from 0.29 to 0.128 pF and a low-threshold clamp added on the
       first-stage output. Fast start-up is now 1.66 us.
   * - clockgen
     - Every phase inverted (TOP low while CLK high).
     - The RC delay cell had three inversions.
     - Output tap moved so that the cell does not invert.
   * - sample_array
     - Input switches near 170 kohm um at slow around 0.95 V.
     - Body effect with a 1.7 V gate at -40 C left a dead zone at mid-rail.
     - The input switches' wells follow the input while tracking (about 23 kohm um).
   * - sample_array
     - Conversion errors up to 0.84 mV at fast.
     - Wells left at the input forward-biased the junctions of plates driven to VREFP or
       VREFN, and the leakage flowed through the reference switches.
     - The wells return to the rails while the array holds. Error now 0.14 mV.
   * - clockgen
     - TRK fell 1.32 ns after TOP at slow, and AMP fell 0.95 ns after the CLK edge at tt.
     - Minimum-size drivers on an RC delay, and an RC in the AMP path.
     - Stronger driver and shorter resistor for TRK (0.97 ns at slow), three inverters
       for AMP (0.48 ns at tt).
   * - sample_array
     - Residue of the wrong sign, and the dither adding to the residue on the end codes
       (up to 609 mV).
     - Bottom-plate sampling inverts, so the bank that tracks VINP moves its top plate
       against VINP.
     - The bank that tracks VINP drives TOPN and the bank that tracks VINN drives TOPP.
   * - ladder
     - Every comparator threshold outside the +/-45 mV search window.
     - Kickback from the strobed input gates pulled the taps down about 0.3 V.
     - MIM decoupling on every comparator tap, 3.2 pF each.
   * - ladder
     - Thresholds scaled down by 1.3%.
     - Power-down switches at both ends had 172 ohm and 90 ohm.
     - One 200 um NMOS switch at the bottom, 9 ohm.
   * - nextstage (bench)
     - Stage gain of 1.70 and residue common mode 0.32 V low during amplification.
     - The next-stage copy's own amplification switch was driven from the inverted
       phase, so it tied the residue to vcm through 100 ohm.
     - NOR output named as the amplification phase and inverted for the PMOS gates.
   * - ladder
     - Residue wandering by about 1% for 100 ns after the main step at tt, with the
       replica gain and the tail line moving together.
     - RIP and RIN sat on the main string, which takes a 50 mV kick on VCMI from the
       top-plate switch at every sampling edge.
     - RIP and RIN moved to an 80-unit string of their own with 0.5 pF on each tap. The
       residue at tt then settles within 0.1 mV by 16 ns after AMP rises.
   * - amp_core
     - Settling of 57 ns at slow, with the tail line dipping 15 mV and the replica gain
       ringing for 100 ns.
     - The top plates fall some 0.3 V in common mode between TRK falling and AMP rising,
       and the main tail's drain kicked the shared tail line through its Cgd.
     - The main tail gate is fed from the tail line through 20 kohm with 0.5 pF. Settling
       at slow is 50.7 ns, still over the limit (pending).
   * - amp_core
     - A 100 kohm, 1 pF filter on the main CM source gates left settling at slow unchanged
       and slowed wake from 0.99 to 1.49 us at tt.
     - The main CM line started from VDD after power-down through the filter's 100 ns.
     - Filter removed.
   * - ladder, gain_ota
     - Gain spread of 3.827 to 4.034 over the corners. A 31.25 mV replica step (to shrink
       the chord-to-linear gap) gave 3.760 to 3.975, a spread no smaller, and a slower wake.
     - The spread is set mainly by beta over the MIM corners (top-plate parasitic near
       110 fF), not by the chord gap.
     - The 62.5 mV step was kept. The gain row stays pending at slow.
   * - cm_amp
     - CM loop phase margin of 48.6 deg at fast once the loop was opened by a series
       voltage source.
     - The earlier inductor break left the cm_amp input's gate load off the replica
       midpoint, which flattered the margin by about 11 deg.
     - 0.5 pF MIM from the CM line to VDD and twice the cm_amp currents for slew. 71 to 88
       deg over the corners.
   * - loops (bench)
     - Operating points of a latched loop (CM line at 36 mV, replica gain 0.24), and at
       another run no crossover at all.
     - Gmin and source stepping failed, and the fallback transient op froze the 1 kH and
       1 F loop breaks. The 1 F break was also ill-conditioned at GHz.
     - Loops opened with series voltage sources into the gates, so the operating point is
       that of the closed loops.
   * - noise (bench)
     - 289 uVrms at tt, with the track noise still growing at 100 GHz.
     - The top-plate node voltage was integrated instead of the voltage across the sampling
       capacitors, and the next stage's own sampling noise was counted as the stage's.
     - The track noise is taken across the capacitors with a noiseless probe, and the next
       stage is its sampling capacitance in this bench.
   * - stage (measurement)
     - error_lsb of 0.55 LSB at tt, growing with the code.
     - The reference at the stage's pins sits 0.46 mV below 0.5 V (ladder current through
       the 10 ohm sources), and the reconstruction used 0.5 V.
     - The reconstruction uses the mean reference measured at the pins, 0.116 LSB then.
   * - comparator
     - Threshold errors of 39 to 42 mV on the outer comparators at an input common mode
       of vcm + 50 mV, and no threshold within +/-150 mV at vcm - 100 mV.
     - The clocked tail switches ran in triode, so each pair's current followed its own
       common mode, and the two pairs of a comparator sit a threshold apart.
     - Each pair got a tail source mirrored from a bias diode, below its clock switch.
       First try (threshold_cm): native input pairs for headroom. They gave no decision
       before AMP, because their sources floated above the gates during reset and the
       tail spent some 2 ns pulling them down. With keep-alive sources they decided, but
       an ideal tail still left 15 to 32 mV at +/-100 mV (body effect of the pairs).
   * - comparator
     - A bypass switch under the pairs, turned on by an inverter on each X node, held the
       X nodes low in the operating point.
     - The bypass and the pairs latch through the X nodes when nothing resets them.
     - The bypass gates were gated by the strobe. The bypass was removed later, once the
       tail current alone met the decision time.
   * - comparator
     - Second try (threshold_cm): low-threshold pairs with their wells on their sources,
       tail sources and keep-alive sources. Outer thresholds 16 mV off at +/-100 mV at tt
       and 25 mV at slow.
     - The two tail sources see drain voltages a threshold apart (0.3 V on the outer
       comparators), so their currents differ by 5 to 7%, and the pairs are steered by the
       whole common-mode offset, which makes the threshold sensitive to that ratio. With
       the tail drains held at a fixed voltage by an ideal instrument the error falls to
       about 4 mV.
     - Longer or wider tail sources made it worse (more drain capacitance), shorter ones
       too (lower output resistance).
   * - comparator
     - Third try (threshold_cm): cascoded tails. A low-threshold cascode with its gate on
       the bias line gave 19 and -9 mV at tt and 31 and -12 mV at slow. A cascode made of
       a copy of the other pair delayed the decision past AMP.
     - At vcm - 100 mV the low pair of an outer comparator leaves about 0.1 V (slow) to
       0.2 V (tt) under its sources, too little for a cascode and a tail source.
     - Not kept. The row stays missed with the second design.
   * - comparator
     - Decision 2.67 ns after the strobe at slow and vcm + 100 mV, 0.3 ns before AMP.
     - A 1 : 48 tail mirror left some 30 uA a tail, and without the bypass the latch
       finishes at the tail current.
     - The bias diode was lengthened to 4 um, which doubles the tail current at the same
       bias current. The slow decision time is now near 1.7 ns, and the slow threshold at
       vcm - 100 mV moved from 25 to 30 mV.
   * - threshold (bench)
     - 65 s a mismatch sample, then 25 s after the search went to one strobe a run.
     - Eleven runs of 118 ns each, then 9 s of subcircuit expansion, most of it the
       comparators' devices.
     - Six halvings of a +/-16 mV window and one check run, each 4.5 ns long, with the
       decision read as AMP rises. About 19.5 s a sample on one core.
   * - comparator
     - Ladder taps dip by 19 to 26 mV at the strobe at tt, against 4 to 6 mV with the
       former comparator.
     - The pairs have about four times the gate area, and their sources step down from the
       keep-alive level when the tails turn on.
     - Not fixed. The dips are nearly common to REFP and REFN, and the thresholds at vcm
       stay within 1.75 mV at every corner. Doubling the tap decoupling would halve them.
