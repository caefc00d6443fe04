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
     - A PMOS diode load (threshold near -1 V) put the drains of the 1.35 V input pair below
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
   * - amp_core
     - Stage gain of 4.063 at slow against 3.828 at fast, while the noise bench read a
       main small-signal gain of 4.48 to 4.50 at every corner.
     - The gain terms bench split the stage gain at each corner. The operating point
       during amplification moved the gain by 0.1% and the cubic fit folded in less than
       0.02%. The replica's chord at its 62.5 mV step lay 6.1% below the main pair's
       small-signal gain at slow and 1.4% at fast, because the pair ran near 0.12 V of
       overdrive at -40 C. The noise bench runs every corner at 85 C, so it hid this.
     - Replica step cut to 50 mV, pair units at W/L 32 and L = 0.35 um, top-plate switch
       folded into four fingers (beta 0.885 to 0.867), target divider recentred. The
       gain terms bench predicts 3.96, 3.89 and 3.84 at slow, tt and fast.
   * - amp_core
     - With the pair current doubled for noise, the gain loop railed at fast with a replica
       gain of 4.31 at 1 mA in the core.
     - At W/L 20 the fast-corner pair needed more overdrive than its tail and cascode
       headroom allowed, so the gain stopped rising with current.
     - Pair at W/L 28, then 32. The loop holds the gain at fast with 0.34 V on the tail
       drain.
   * - amp_core
     - Amplifier noise rose from 170 to 188 uV when the load resistance was cut by 1.6 for
       a larger gm.
     - The output pole moved out with the lower resistance, and nothing loaded the
       outputs more.
     - A MIM capacitor across the outputs sets the noise bandwidth. 152, 144 and 162 uV
       in all at tt, slow and fast (85 C).
   * - amp_core
     - Residue excursion of +1.3 mV peaking 40 ns into the step at slow, with the replica
       gain dipping 1.4% and the cascode line rising 18 mV and recovering over 40 ns.
     - The top-plate common-mode dip between TRK falling and AMP rising kicked the shared
       cascode, tail and CM lines through the main amplifier's gates, and the replica and
       its loop carried the kick into the main gain.
     - The main tail, cascode and CM-source gates are sampled while the array tracks and
       held while it amplifies. The residue at slow now approaches its final value
       monotonically.
   * - gain_terms (bench)
     - The operating point after the beta transient failed to converge, with gmin and
       source stepping each failing, and the run did not finish in 10 minutes.
     - An operating point solved after a transient in the same run. The same deck
       converged when run alone with its cells in another order.
     - The bench is one transient: both transfer sweeps are slow ramps of the drive, one
       while tracking and one while amplifying. 35 s at tt.
   * - ladder
     - After a wake at slow the replica gain crept by 0.8% with a time constant near
       0.5 us, long after both loops had settled.
     - TGTN reached the OTA through the trim mux, whose standard-threshold gates are
       nearly off at 0.93 V at slow and -40 C, so it settled through some megohms.
     - Trim mux on low-threshold switches. TGTN settles within 0.25 us of EN at slow.
   * - gain_ota
     - After a wake at slow the replica had no gain for 0.8 us, then overshot to a gain of
       6.9.
     - The folding nodes started low and charged through the large input devices in
       some 300 ns, the output stage sat at its clamp, and y had to slew down from VDD.
       The OTA then wound up against the empty replica.
     - Folding nodes preset to VDD and y held low in power-down, so the tail line is driven
       from its limiter as soon as the bias lines are up. Limiter cut to about 40 uA.
       The replica gain is within 1% 0.42 to 0.50 us after EN on the loop-only bench.
   * - gain_ota
     - Wake of 0.79 us at fast after the fixes above, with the stage gain 16% high at
       0.39 us and falling slowly.
     - With y released from 0 V the wide tail line driver held the line on its limiter
       until y had integrated up to near 0.5 V, at only 2 V/us once the error was small.
     - Driver narrowed to W = 2.5 um, so y runs near 0.2 to 0.3 V, and the Miller
       capacitor cut to 72 fF to keep the crossover above 3 MHz. Wake 0.59, 0.69 and
       0.69 us at tt, slow and fast.
   * - amp_core (layout)
     - LVS refused the first drawn core: the replica tail was W = 18 um against 24 um.
     - The tail row's pattern held six replica units instead of eight.
     - Pattern rewritten as two mirrored halves of eight main and four replica units each
       around the diode.
   * - amp_core (layout)
     - Metal3 minimum area errors in both DRC decks.
     - Columns of nets with a single track, and the MIM drops that landed on their own
       track, were no more than a via pad.
     - Columns extended 0.5 um past their end tracks, and the MIM drop moved 2 um below
       the capacitor.
   * - amp_core (layout)
     - Settling on the extracted core of 40.4 ns at tt, against 32.6 ns on the schematic.
     - Tracks in name order put vresp beside vresn and rop beside vresn at 0.8 um pitch.
       vresp and vresn carried 53 and 58 fF, with 15 fF between them.
     - No two outputs share a neighbouring track or column, and the track pitch is 1.2 um.
       The outputs carry 44 and 47 fF and the extracted core settles in 34.4 ns at tt.
   * - sample_array (tracking bench)
     - HD3 of the held tone of -25.5 dBc at slow, against -85.4 dBc at tt and -78.7 dBc at
       fast.
     - The PMOS-only top-plate switch barely conducts at slow with its source on VCMI, so
       the top plates follow the input by up to 96 mV while tracking, most when their own
       input is low.
     - Not in the input switches. A run with the top-plate switches as low-threshold PMOS
       (W = 120 um, L = 0.35 um) in a scratch copy gave 0.3 mV of top-plate error and
       -59.3 dBc. With the four-finger 48 um PMOS top-plate switch the slow figure is
       -22.6 dBc. The row stays missed at slow.
   * - sample_array (tracking bench)
     - Attempt 1 at the slow HD3: input switches widened from 20 to 40 um left -25.5 dBc.
     - The top-plate error comes from the top-plate switch, so the input switches cannot
       remove it.
     - Kept for attempt 3. In a scratch copy with low-threshold top-plate switches
       (W = 120 um, L = 0.35 um), 40 um input switches gave -63.9 dBc against -59.3 dBc
       at 20 um.
   * - sample_array (tracking bench)
     - Attempt 2 at the slow HD3: only the PMOS input switches widened to 40 um, with the
       same scratch top-plate switches, gave -62.0 dBc.
     - Both halves of each input switch vary with the signal at slow.
     - Not kept. A scratch top-plate switch of W = 240 um gave -48.2 dBc, because its
       larger channel charge splits between VCMI and plates whose impedance moves with
       the signal.
   * - sample_array (tracking bench)
     - Attempt 3 at the slow HD3: input switches at 40 um, well-follow switches at 4 um
       and well loads of 80 fF. -25.5 dBc at slow with the present top-plate switch,
       -90.8 dBc at tt and -78.4 dBc at fast.
     - The well follows a 4.9 MHz input only if its switch grows with its load.
     - Not kept. With low-threshold top-plate switches of W = 60 um, L = 0.35 um in a
       scratch copy the slow figure is -69.7 dBc (-65.0 dBc with 20 um input switches),
       but the settle bench on the schematic at tt went from 32.5 to 36.1 ns (34.8 ns with
       the well-reset switches at 2 um), because the wells and the larger bottom-plate
       junctions are kicked when the plates go to the references. The input switches stay
       at 20 um and the row stays missed at slow until the top-plate switch conducts there.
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
   * - sample_array (tracking bench)
     - Attempt 4 at the slow HD3: low-threshold PMOS top-plate switches (W = 36 um,
       L = 0.35 um, four fingers) gave -65.7, -87.1 and -85.6 dBc at slow, tt and fast,
       but the stage's conversion error at slow rose from 0.05 to 1.08 LSB on the
       extracted core (0.93 LSB on the schematic), growing with the code.
     - Not found in the time given. The error is linear in the code, so the sampled input
       and the DAC steps no longer scale alike at slow with that switch.
     - Not kept. The four-finger 48 um PMOS stays, and the row stays missed at slow with
       -22.6 dBc.
   * - comparator
     - Wake of 1.09 us at slow on the whole stage, with nonsense gains for the first
       microsecond, once the common-mode tolerant comparator was in.
     - Its 0.7 uA bias charged the tail bias line and its 0.5 pF hold capacitor in about
       1 us at slow, so the comparators decided wrongly until then.
     - Bias raised to about 2.8 uA with a diode four times wider, so VB and the tail
       currents stay where they were. Wake at slow 0.694 us, thresholds unchanged.
   * - gain_ota (trim bench)
     - One of two mismatch samples at tt kept a stage gain of 4.68 at every TRIM code.
     - The replica chord sat at 3.67 against its 4.44 target, with the OTA output at the
       rail and the tail line on its limiter. A replica pair offset near 15 mV against
       the 50 mV step (about 6 mV at one sigma for two 2.8/0.35 low-threshold units a
       side) leaves the main pair far above the replica, and the narrowed limiter stops
       the loop before it reaches the target.
     - Not fixed. The 50-sample run (make trim) then left 23 samples outside the window,
       with mid-code gains from 2.61 to 5.01, also after the limiter was widened for the
       crossing runs. The trim search row stays missed (pending). A replica pair of larger
       area is the next step.
   * - gain_ota (crossing runs)
     - At the fast process with 1.7 V, 85 C and low resistance the gain loop railed: OTA
       output at 21 mV, replica gain 4.28 against its 4.44 target, loop gain -21 dB. At
       the slow process with low resistance the loop kept only 5.6 dB of gain.
     - The limiter mirrors the bias line, which is low at 1.7 V, so its 40 uA fell to
       some 25 uA there, below what the low-resistance load needs.
     - Limiter widened from 10 to 16 um. Both crossings hold the replica at 4.38, and the
       wake at fast went from 0.694 to 0.794 us (row 1.0 us).
   * - hebline_digital
     - The first cut synthesised to some 11,200 Yosys gates, against a few thousand cells
       planned for the estimator.
     - Full-width signed multipliers on every term, and two combinational multipliers for
       the trim step ratio.
     - Terms formed on abs(r) with a 128-entry table of abs(r)^3, coefficient and weight
       widths cut to what the loops resolve, and the step ratio multiplied bit-serially in
       the trim hold. About 4,350 sky130_fd_sc_hd cells after ABC mapping, before buffering.
   * - hebline_digital
     - With y at 2^-9 V and x at 2^-10 V in the cubic correlation, the two loop equations
       solved over a fine grid of inner-code inputs settled w3 up to 0.02 away from the
       unquantised solution (20% at c3 = -25 V^-2).
     - The coarse grid beats with the backend's own, so its error correlates with the
       weight.
     - x at 2^-12 V, and t y w formed as t x w + (Vr/16) w from that x. The settled w3 is
       then within 0.002 of the unquantised solution.
   * - hebline_digital (estimator bench)
     - About 190 us of CPU a conversion on Icarus, so the known-answer cases did not fit
       the minute planned for the bench.
     - The datapath was a net of continuous assignments that vvp evaluated several times a
       conversion, and every signal read costs a dynamic cast in the installed vvp.
     - One always_comb block on registers alone (BACKEND is registered, so DOUT comes one
       conversion later) that reads the accumulators rather than wires derived from them.
       The logic takes about 46 us a conversion and the whole bench 38 to 48 s.
   * - hebline_digital (estimator bench)
     - With independent random inputs, w3 still sat 0.008 to 0.03 below its settled value
       (up to half of it) after 2 to 4 x 10^5 conversions.
     - The input's own term t x (x^2 - m) dominates the cubic correlation, so w3 spreads by
       about 7/sqrt(N) after N conversions, by estimate.
     - The bench pairs every inner-code input with both dither signs, which cancels that
       term, and the cases settle within 8 x 10^4 conversions. The product keeps the
       spread, and the model's SNDR run sees it.
   * - hebline_digital (estimator bench)
     - The cubic weight ran to its -0.25 clamp with an ideal stage, and TRIM stepped to 5.
     - The datapath took a slice of the signed w3 accumulator, which is unsigned in
       SystemVerilog, so a negative w3 became a large positive term.
     - $signed on the slice.
   * - sample_array (tracking bench)
     - Attempt 5 at the slow HD3: a low-threshold NMOS top-plate switch beside the PMOS
       (36 um and 24 um a side, TOP driven by a 4 um inverter) gave -65.2, -86.6 and
       -94.9 dBc at slow, tt and fast on the schematic, with the conversion error at slow
       at 0.063 LSB, but the stage gain fell by about 1% at every corner, to 3.772 at fast.
     - The NMOS channel charge at the sampling edge lowers the top-plate common mode, and
       the main pair's gain follows its input common mode during amplification.
     - Kept. The replica target divider's bottom leg went from 54.28 to 52 units (target
       +2.1%), which gave 3.967 at slow and 3.819 at fast with the same switches.
   * - stage bench (d_cosim)
     - In a short deck with the logic on d_cosim, TRIM read code 0 in the operating point
       and rose to 8 only about 1 ns into the run, so the replica loop would have started
       from the wrong target.
     - d_cosim sets its outputs to zero in the operating point and runs Icarus only from the
       first time step.
     - TRIM3 passes through an OR with a bench hold that is high until 30 ns, after the
       reset pulse and before the first sampling edge.
   * - stage bench (d_cosim)
     - The first stage run with the logic on d_cosim converged its operating point only by
       ngspice's transient fallback.
     - XSPICE solves the operating point again once the bridges change, and a dac_bridge
       output is a fixed voltage that source stepping does not scale. With TRIM3 at 1.8 V
       while the supply was stepped up from zero, source stepping failed.
     - The bridges give 0 to 1 and a B source scales each level by VDD. Both operating
       points then converge by source stepping, as in the bench with fixed sources.
   * - hebline_digital (model tone)
     - At tt, TRIM stepped 8 to 7 near conversion 1.3 x 10^5 and back near 6.5 x 10^5,
       with w3 still 30 to 60% above its settled value at 2^20 conversions and SNDR at
       57.6 dB.
     - On a tone the gain loop wanders by a few percent in the early gears, and a gain
       error e leaves e t Vr/16 in the dither-free x, so the weight x^2 - m correlates
       with t x and the cubic error gains 2 m e Vr/16 on average. That pull is about 40
       times e in units of w3, so w3 followed the gain loop's wander, and its pull on w1
       then read the gain 2% high at the first TRIM decision.
     - The cubic error subtracts 2 m (t y - Vr/16), with m at LSB 2^-16. The cubic steps
       start 2 to 4 times smaller, the gain and cubic steps fall over nine gears to
       5 x 10^5 conversions (accumulators two bits wider for the last steps), and TRIM
       decides from 2^18 conversions on the mean of w1 over blocks of 2^15 conversions.
   * - hebline_digital (model tone)
     - With the gain steps halved at each gear from 2^11 on, the 3%-high stage stepped
       TRIM 8 to 7 and then 7 to 6, reading 3.97 at code 7 where the stage had 3.92.
     - The gain steps lay below the 1/n schedule that the loop's measured rate asks for,
       so the early error of the gain loop decayed over some 4 x 10^5 conversions and
       still read 1.2% high at the second decision.
     - Gain steps doubled in every gear after the second, close to that schedule.
   * - hebline_digital (model tone)
     - After the fixes, w3 at 2^20 conversions sat 21% above its settled value at tt and
       9% above at slow, and 1/w1 read 0.6% above it at tt.
     - With a single tone the input's own terms t x and t x (x^2 - m) do not cancel. By
       estimate from the tone's samples, even a plain average over 2^20 conversions leaves
       w3 about 19% off at one sigma, and the error of any one dither sequence persists.
     - Open. Runs of the model with other dither phases gave w3 within 10% in most cases.
       A lower spread needs a correlation that cancels the input's share.
   * - hebline_digital (flow)
     - Detailed placement stopped with DPL-0039, no master matched.
     - set_placement_padding -masters takes master names, and the tie-cell padding passed
       Liberty cell objects.
     - The padding script names sky130_fd_sc_hd__conb_1 directly.
   * - hebline_digital (flow)
     - A stand-in with the same ports (1096 instances) took 7.4 CPU minutes through the
       flow, above the 5 planned.
     - Pin access ran twice, before global routing and again in the detailed router, at
       about two CPU minutes each on this kit.
     - The detailed router takes the access points that global routing stored
       (-no_pin_access). The stand-in then took 6.6 CPU minutes for the whole bench.
   * - hebline_digital (flow)
     - The estimator RTL took 2096 s of CPU (1281 s on two cores) through the flow bench,
       against about 5 minutes planned.
     - 4953 cells. Pin access over 226 distinct cell and orientation pairs took about
       8 CPU minutes, and four full detailed-routing passes from 2213 violations after
       the first took about 20. Area-oriented mapping (ABC_AREA) cut the cell area by
       3.7% only. Preloading jemalloc cut pin access by 27% and the router not at all.
     - Not fixed, and neither change was kept. The flow figures meet their rows, and the
       bench is given 60 minutes.
   * - planted faults (model bench)
     - The first planted model fault, a dither unit wired to the wrong top plate, stopped
       the model bench with beta at -0.04, so it was a crash and no catch.
     - The noise bench's deck takes beta from a dither step, which that slip cancels.
     - The planted slip moved to the dither gate of the clock generator (THERM6 in place of
       its complement). The model bench then runs to the end at tt with 26.1 dB of SNDR
       and 26.5% of residue error.
   * - hebline_digital (flow)
     - With the library cut to 37 kept cells, pin access still took 356 s of CPU (183 s on
       two cores) before global routing.
     - The distinct cell placements fell from 226 to 55, but the cost follows the
       placed instances (8746 scanned, 4103 abutting groups), and synthesis on the short
       list gives 6548 cells. malloc and free took about half of the samples in a
       20-second profile of this step.
     - The short list is kept. The access point count is cut instead (next entry).
   * - hebline_digital (flow)
     - With one access point a pin and both placer loops off, the flow bench took 1379 s
       of CPU (816 s on two cores), against about 8 CPU minutes planned.
     - Pin access fell to 92 s of CPU, but the detailed router took 15.3 CPU minutes. It
       left 3044 violations after the first pass, 1379 and 1425 after the next two full
       passes and 95 after the fourth, mostly met1 shorts and spacing near the pins. With
       three access points and timing-driven placement the first pass alone took 3.4
       minutes on two cores and left 2062.
     - Open. The router alone stays above the whole bench's plan. Floorplan and layer
       settings that might start it from fewer violations were not run.
   * - hebline_digital (flow)
     - Without -no_pin_access, the detailed router on the same global route computed its
       own access (three points a pin, 6.3 CPU minutes) and left 2951 violations after
       the first pass, which took 8.0 CPU minutes.
     - The stored access points are not the cause of the first-pass violations. Three
       points a pin make the first pass about 3.7 times slower than one.
     - -no_pin_access with one access point a pin is kept.
   * - hebline_digital (flow)
     - With the short cell list and one access point a pin, the detailed router still
       started from 3044 violations, mostly met1 shorts and spacing near the pins, and the
       bench took 1379 s of CPU.
     - No cell padding, so abutting cells put their pins side by side on met1.
     - Two sites of padding in global placement and one in detailed placement: 1957
       violations after the first pass and 791 s of CPU for the bench, all three figures
       met. Four and two sites crashed the router in its guide step, and three and two
       sites at a placement density of 0.45 took 888 s.
   * - hebline_digital (model tone)
     - Attempt 1 at the power-on start: a walk of single trim steps from code 7, started
       at the first block end (40,960 conversions) and run while the gain that the scaled
       w1 gives lay below 3.9 - 1 %, stopped one code short of the nearest code at tt, slow and fast (15, 14
       and 16). The block decisions from 2^18 finished tt and slow at about conversion
       270,500, but held code 16 at fast (stage gain 3.819) until conversion 598,231.
     - Before the seventh gear 1/w1 read the gain 1.7 to 3.0 % high on the model's tone.
       With w3 frozen at its settled value it still read 2.4 to 2.6 % high, and tones at
       bins 4001, 8191 and 1001 read 0.0, -0.2 and -1.6 %, so the error comes from the
       gain loop's early steps on the tone, with either sign. At fast 1/w1 settles about
       0.5 % above the fitted gain, so code 16 (2.1 % low) sat at the window's edge.
     - An early walk starts only outside 3.9 +/- 5 % and aims at 3.9 - 3 % to - 1 %, so
       the gain stays below 3.98 for either sign of that error, and the walks from 2^18
       aim at 3.9 +/- 1 %. Every corner then settled from the power-on code near
       conversion 270,500 (codes 16, 15 and 17), and the tone at bin 1001 reached code 16
       at conversion 41,143.
   * - hebline_digital (synthesis)
     - The registered datapath synthesised to 6,794 cells against 6,344 before it.
     - 94 more flops, the walk's comparators, and a second adder on each accumulator for
       the trim step's scaling beside the learning update.
     - Learning and scaling share one adder an accumulator, which takes the step or its
       complement: 6,130 cells at synthesis.
   * - hebline_digital (estimator bench)
     - The known-answer case failed its TRIM check although TRIM ended on the expected
       code inside the window.
     - The check allowed no move after the first code inside the window, while a walk
       passes through code 15 (inside) on its way to code 16.
     - The check fails on a move down, on a code that leaves the window once inside, and
       on a last move after conversion 294,912.
   * - hebline_digital (flow)
     - The detailed router stopped with DRT-0218 (guide not connected for net
       gear_count[18]) in its second pass.
     - Two nets broke the antenna rule after the first pass, and the repair placed diodes
       that had no access points, while the pass ran with -no_pin_access.
     - A pre-route hook drops -no_pin_access from every pass after the first and asks for
       one access point a pin, and global routing repairs antennas with a 20 % margin on
       the ratio. The next run placed one diode after the first pass and routed clean.
   * - hebline_digital (flow)
     - slack_slow at -1.337 ns: RST_N reached the reset pin of block_count[14] at
       11.8 ns against its 10 ns bound, through a chain of 45 buffers.
     - The registered datapath raised the flops with an asynchronous reset from 286 to
       380, all on the RST_N net.
     - RST_N still clears every register without a clock, but its release goes through
       two flops (the LFSR alone keeps RST_N, so DITHER's sequence is unchanged), and the
       correlation registers lost their reset. slack_slow 0.970 ns (hold; setup 5.40 ns),
       slack_fast 0.290 ns, no violation, 6,659 cells.
   * - planted faults (model bench)
     - With the fit cut to four conversions at D = 0, the dither gate fault stopped the
       model bench on a negative fitted gain (a crash, not a catch).
     - The fault applies t = -1 at every inner code, so the fit's pairs of opposite signs
       lost their spread, while the fit takes the design signs.
     - The first two fit conversions, which also give the gain at the other TRIM codes,
       share one dither sign. The faulty stage then runs to the end at tt with 35.3 dB of
       SNDR and 21.4 % of residue error.
   * - hebline_digital (model tone)
     - Attempt 2 at the power-on start: at fast a second early walk, at conversion
       237,751 from code 14 (1/w1 at -5.0 %), ended on code 16 (stage gain 2.3 % low),
       where the block decisions read the gain inside the window until conversion
       499,944.
     - An early walk aims 1 to 3 % low, and at fast the code it reached lies at the
       window's edge once 1/w1 reads about 0.8 % high, so the walks from the seventh
       gear never started.
     - One early decision only, at the first block's end. A die left below the window
       then waits for the walks from the seventh gear, which start below it. From the
       power-on code the model settles on code 16 at conversion 270,536 at tt, on 15 at
       270,519 at slow and on 17 at 270,553 at fast, and tones at bins 1001, 4001 and
       6007 end on the same codes between conversions 41,128 and 368,857.
   * - model bench
     - At slow the bench took 5 min 8 s of CPU (ngspice 193 s) against 3 min 32 s
       (ngspice 104 s) for the bench of commit aabff2a run beside it, so the bench is
       about 45 % above its earlier CPU time. Other runs took 2 min 9 s at tt, 1 min 52 s
       at slow and 2 min 56 s at fast, with the machine's load changing between them.
     - 17 transistor conversions at the 100 ns clock against 9: both dither signs at three
       inner codes for the residue check, and two conversions at each of codes 0, 7 and 31
       for their gain.
     - The fit went from six conversions to four (the D = +/-2 pair left to the check
       conversions). Not met otherwise: each further conversion costs 4 to 11 s of ngspice
       CPU, and the rows that need them stand.
   * - settle (bench)
     - With device bypass on (``.option bypass=1``) the bench at tt took 27% less CPU, but
       source stepping failed, the operating point came from the transient fallback, and
       the settling time moved from 16.455 to 16.842 ns.
     - Bypass reuses a transistor's last evaluation while its voltages move less than the
       tolerances, which changed both the operating point search and the residue's tail.
     - Bypass is not used. Gmin stepping, which never converges on the stage, is skipped
       instead, with the same settling times at every corner.
   * - settle (bench)
     - A maximum step of 1 ns or 2 ns in place of 0.5 ns saved only 5% of the CPU at tt and
       moved the settling time to 16.387 and 16.269 ns.
     - The flat stretches cost one or two iterations a point, and the coarser points in the
       settling tail moved the band entry.
     - The 0.5 ns step is kept. The record lost the short conversion before the second
       long step instead.
   * - settle (bench)
     - Gear integration took 25% more CPU at tt and moved the settling time to 16.379 ns.
     - Gear took more and smaller steps at the clock edges of the whole stage.
     - Trapezoidal integration is kept.
   * - array_mismatch (bench)
     - Trapezoidal steps of up to 0.5 ns or 1 ns in place of 0.2 ns moved the dither step
       error of one sample by 0.003% to 0.008% (-0.087% to -0.090%).
     - Trapezoidal integration rings at the switch edges and needs short steps for the
       charge that the plates hold.
     - Gear steps of up to 1 ns, 0.0003% from trapezoidal steps of 0.05 ns in that sample
       and at most 0.002% from the 0.2 ns steps over the 50 samples.
   * - stage (bench)
     - Ending the record at 1201 ns in place of 1210 ns moved error_lsb at tt from 0.0715 to
       0.0746 LSB with every residue unchanged.
     - vref_mv is the mean over the record's points, which crowd at the clock edges, so
       dropping the points after the last edge moved it by 0.01 mV.
     - The stage, wake and near-Nyquist records keep the time after their last edge.
   * - threshold (bench)
     - Reading the search's levels with ``.csparam`` in place of a first operating point
       moved comparator 6 at tt and vcm + 100 mV from -10.25 to -9.75 mV, and the decision
       time at slow and vcm - 100 mV from 1.838 to 1.818 ns.
     - Taking out the three level sources renumbered the circuit's equations. The rounding
       then differed, which moves decision times by some picoseconds, and that threshold
       lay within it of the -10 mV point of the search grid.
     - The level sources and the operating point are kept, and every decision of the 50
       samples and the common-mode runs is as before.
   * - amp_core (mid-trim bench)
     - Over 50 mismatch samples at tt the mid-trim gain spread 12.7% at one sigma (mean
       -3.0%), so its three-sigma band of -41% to +35% lay outside the trim range.
     - The half-scale replica's pair (two units a side) held 4.6 mV of offset against its
       50 mV step (9.1% of gain), and the gain OTA 20.9 mV against its 227 mV target (9.2%).
     - The replica became a full copy of the main amplifier (four pair units a side, 16
       tail units, single loads), so its offset fell to 3.65 mV (7.4%), inside its 8%
       budget. The stage power at tt rose from 1.03 to 1.28 mW.
   * - midtrim (bench)
     - A run took 8.5 minutes at tt, and the mismatch samples longer.
     - The DC sweeps of the pair drives fell back on source stepping at nearly every point,
       and the held tail line left the OTA's inner nodes against their rails.
     - The operating point starts from node sets, and both drives are slow ramps of one
       transient with the tail line held: 10 to 20 s a sample.
   * - midtrim (bench)
     - The mid-trim bench and the trim search gave different dies for the same seed.
     - The kit draws each device's mismatch as its instance is expanded, in netlist order,
       and the first bench held only the loop's blocks.
     - The clock generator and the array stand before the amplifier as in the trim search's
       deck. The same-die check against the stage bench uses a deck whose devices come in
       the stage bench's order (tail lines of the three dies within 0.13 mV).
   * - ladder (taps bench)
     - The relative step between the two lowest TRIM codes was 2.94% nominal and up to
       3.05% over 50 mismatch samples (3 samples over 3%), so the search could not be sure
       of landing a die in 3.9 +/- 1.5% there.
     - With equal units the step is 1/(34 + K) of the target, largest at code 0.
     - The taps from code 0 to code 16 are geometric, 2.44% apart, on unequal segments
       that still add up to 16 units, so codes 0, 16 and 31 stay where they were. The
       largest step over the same 50 samples is 2.54%.
   * - ladder (taps bench)
     - The divider's comment gave 997 ohm a unit and 1.12 um of end resistance, where the
       kit's tt model gives 1015 ohm and 1.207 um at w = 1.41 um.
     - The figures came from an earlier reading of another width.
     - The segment lengths are worked out from the simulated head. Every segment has one
       head, so code 16 does not move with it.
   * - measure.trim (unit test)
     - The test of a search that corrects a missed prediction found no correction move
       under the geometric taps.
     - At a gain of 4.35 the first pick, code 11, already lands inside the window with
       2.44% steps, so the case no longer needs a second move.
     - The case starts at a gain of 4.40, whose first move lands 2.5% high, and its
       assertion is unchanged.
   * - gain_ota (mid-trim bench)
     - The OTA's offset against its 227 mV target was 20.9 to 23.6 mV at one sigma over 50
       samples at tt, 9 to 10% of gain against the 1.5% budget.
     - The degenerated pairs give a transconductance of only about five times a side
       current, and the 3/1 folding sources on pb alone put 22.8 mV at the input.
     - One tail a pair at the midpoint of its split degeneration, folding sources and
       mirror held by source resistors (the mirror's bypassed by MIM above 2 MHz), larger
       input devices. 2.23 mV at one sigma (0.98%), 1.95 mV predicted term by term.
   * - gain_ota (loops bench)
     - With one tail a pair and the replica dark, both folding nodes sat near 0.3 V and the
       output at VDD, and at slow the loop did not regulate.
     - The replica pair in triode ties both folding nodes to its tail, and tails on nb drew
       as much as the folding sources, with some 0.2 uA of margin at slow.
     - The tails are set from a 0.4-size copy of a folding source, so they take 0.8 of a
       folding current at every corner.
   * - gain_ota (loops bench)
     - Gain loop phase margin of -44 degrees at tt, then 18 degrees at slow with the CM loop
       at 26 degrees and a resonance near 7 MHz.
     - The first stage's transconductance doubled under the 72 fF Miller capacitor, the
       2 um split resistors' capacitance lifted it further at high frequency, and a 1/4
       mirror at 0.5 uA put a pole near 10 MHz.
     - Miller capacitor 144 fF, 1 um resistors, a faster mirror and more cascode current:
       59.1 degrees at slow.
   * - gain_ota (mid-trim bench)
     - The mirror was the largest offset term (3.6 mV a device as a fast 1/2 pair), while a
       slow 0.5/4 mirror cost 10 to 20 degrees of margin at slow. A first try with 0.39 V
       on its source resistors put the cascodes in triode.
     - The mirror sits in the signal path, so matching and speed pull against each other.
     - 2/2 devices on 0.2 V source resistors bypassed by 0.5 pF of MIM.
   * - gain_ota (wake bench)
     - Wake of 1.09 / 1.09 / 1.29 us, the gain near 4.8 for 0.5 us, then 0.89 us at slow.
     - 1.2 pF of tail gates charged from a 1.3 uA line while the folding current charged
       the mirror's bypass capacitors and held x high through the clamp, and the folding
       source gates put about 1 pF on pcas, which the bias block pulled down in 0.3 us.
     - Tail line at 2.5 uA with smaller tails, diodes across the mirror's source resistors,
       and a 0.39 pF MIM from enb to pcas: 0.694 / 0.694 / 0.794 us.
   * - gain_ota (mid-trim bench)
     - Measured offset 2.87 mV against 1.95 mV predicted.
     - Tails written as m = 8 copies of a 2/4 unit share one mismatch draw at the unit's
       sigma.
     - Single 16/4 devices.
   * - gain_ota (crossing runs)
     - At fast_low (ff, 1.7 V, 85 C, low R and C) the OTA's output sat at 26 mV and the loop
       gain was -2.5 dB at 100 kHz, so the loops bench found no crossover there. The
       half-scale replica with the first OTA had sat in the same place (2.5 dB at 100 kHz,
       a crossover at 160 kHz), which the earlier crossing table passed at 122 degrees.
     - The tail line driver (2.5/1 um under a 16/0.5 um limiter on pb) needs nearly its
       whole gate drive to pass the line's current at the fast process with a 1.7 V supply,
       so the output stage leaves its high-gain region.
     - Not mended (pending). A 24 um limiter brought fast_low into regulation (14 dB at
       100 kHz, 89.9 degrees) but its startup took 2.1 us and the slow margin fell from 59
       to 56 degrees. A 5/1 um driver gave 86 degrees at fast_low and 43 at slow.
   * - crossings (table)
     - The crossing table left out the loop rows, whose bench failed at one corner, and the
       threshold_cm row, which runs at two input common modes.
     - The table listed only the rows with values at the crossing corners, keyed on the whole
       place name, which carries the row's own settings after the corner.
     - The table lists every row of the benches that ran, a missing value as not run, and
       the worst value over a row's own settings at each corner.
   * - CI (whole run)
     - `time .ci/run` from a fresh clone of commit 27b70aa took 34 min 8 s on 8 cores and
       162.9 CPU minutes, over the 30 minutes and 160 CPU minutes that CI is held to.
     - The mid-trim row's 50 samples took 1232 s in their run folders, most samples
       finding their operating point twice by source stepping, and the full replica
       lengthened every whole-stage bench. The drawn core's configuration held two cores
       that sat idle for the last 20 minutes of the run.
     - The mid-trim bench starts its operating point from the typical node voltages of the
       loops (no source stepping on the samples tried, the same figures), and the drawn
       core's configuration runs on one core, which gives the stage's seven.
   * - flow (bench)
     - The CI run of commit 400f6b2 failed every flow row: the routing log read 1809
       violations against none in the DRC report.
     - The new register_arrival_slow row named no corner, so the flow bench ran at tt, slow
       and fast at once, and the three flows wrote over each other in build/flow.
     - The row runs at tt alone, as the other flow rows do, because the flow takes its own
       slow and fast Liberty.
   * - cm_amp, loops (bench)
     - The CM loop kept 49.36 degrees at 19.0 MHz at tt and 50.92 at fast while the stage
       amplifies (TOP low, TOPB high), against 87.71 and 82.79 while it tracks. The loops
       bench tied TOP high, so it only ran the track phase.
     - While the array tracks, the CM line also carries the main CM sources' gates and
       their hold capacitor, which set the loop's dominant pole. While the stage
       amplifies, the hold switches take them off, and only 32 fF of compensation, the
       wiring and the replica's gates remain, so the crossover doubles.
     - The bench opens both loops in both phases (rows cm_loop_pm_amplify and
       gain_loop_pm_amplify). A fixed 0.65 pF MIM (18 x 18 um) on the CM line, and the
       cm_amp tails at 4.5 uA a side to slew it: 74.0, 94.0 and 65.5 degrees amplifying,
       92.9, 92.6 and 86.0 tracking at tt, slow and fast. A 0.51 pF MIM with the tails at
       3 uA took the wake to 0.894 us at tt and fast, and 120 um of degeneration in place
       of 60 took startup at fast to 0.975 us; neither was kept. The kept line still reaches
       its level about 100 ns later after a wake (probe of the wake deck at tt), so the wake
       at tt is 0.794 us, over the 0.7 us budget, from 0.694.
   * - gain_ota, cm_amp, bias (wake bench)
     - The wake took 1.294 us at slow_hot (ss, 1.7 V, 85 C) and at tt, 1.7 V, 85 C, against
       0.794, 0.594 and 0.794 us at tt, slow and fast. The gain stayed 12 to 16% high from
       0.6 to 1.0 us after EN. The project's wake bench ran at tt, slow and fast only.
     - After a wake the CM line fell from VDD only once the tail had pulled the replica's
       outputs below VCMO, so the outputs collapsed to about 0.5 V, the OTA saw no replica
       gain and its first stage wound up. It unwound at the rate of a gain error of a few
       percent, and at 1.7 V and 85 C its output then crept up from a rail only 0.15 V below
       its operating point, where the driver left the loop a 1.7 MHz crossover.
     - The CM line's 0.65 pF MIM now hangs from a node that falls with EN, which kicks the line to
       near its level; VCMO is held at VDD in power-down and comes within 30 mV of its tap 0.2 to
       0.4 us after EN, so the CM amplifier does not pull the line back up while the tail is off;
       the tail line driver is 4/1 um for 2.5/1 um, the OTA's output device 8/1 um for 4/2 um and
       its Miller capacitor 160 fF for 144 fF. Wake 0.594 to 0.994 us over tt, slow, fast and the
       five crossing corners (0.994 us at fast_low, where the gain loop now regulates). Attempts
       not kept, each run on a copy of the wake deck with the cells edited: the kick alone (1.094
       us at slow_hot); the kick with VCMO lifted by 1.5 pF from EN instead of the preset (1.094
       and 1.194 us at slow_hot and tt, 1.7 V, 85 C); a 2 pF preset with the old driver (0.894 and
       0.994 us at tt, 1.7 V, 85 C and slow_low_rc); a 10/1 um driver, which lifted the OTA's
       output off the rail but left the gain ringing by 1% from one conversion to the next at
       slow. A clamp on the OTA's first stage near its operating point would save a further 0.1 to
       0.2 us (ideal clamp in a copy of the deck), but a transistor clamp must sit some 0.3 V
       higher to keep its leakage out of the OTA's offset.
   * - datasheet, README
     - The pin table gave the input common mode as vcm +/- 100 mV, and the README gave the
       comparators' common-mode range with no conditions.
     - Every row is measured at vcm, and at vcm +/- 100 mV the gain row and the thresholds
       fail; the threshold bench drives each comparator alone, with an ideal strobe.
     - The pin table gives vcm, and the threshold figures name their bench's conditions.
