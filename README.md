# Hebline

Hebline is the 2.5-bit front-end stage of a 10-bit, 10 MS/s pipeline ADC on SKY130 at 1.8 V.
The sampled charge stays on a bottom-plate MIM array, and an open-loop cascoded NMOS pair with a
res_high_po pi-load amplifies the residue by a nominal 3.9. A replica of the amplifier,
held by a Miller two-stage OTA, sets the gain, and a second replica loop sets the output common mode.
The amplifier's tail, cascode and common-mode source gates are sampled while the array tracks and
held while it amplifies, so the top-plate step at the start of amplification cannot reach the
replica's lines. The amplifier core is drawn in Magic and every whole-stage figure below is taken
with its extracted netlist.

## 1. Block diagram

```
 VINP/VINN ──► sample_array (16+1 units a side) ──► top plates ──► amp_core (main pair) ──► VRESP/VRESN
                   ▲ DAC and dither switches                           ▲ held tail, cascode, CM lines
 VREFP/VREFN ─► ladder ──► comparator x6 ──► THERM[6:1]     gain_ota ◄── amp_core (replica) ──► cm_amp
 CLK, EN ─────► clockgen (phases, strobe, switch drivers)    bias ──► gain_ota, cm_amp
 DITHER, TRIM[4:0] ◄── hebline_digital (LFSR, correction, estimator, trim) ◄── THERM, backend code
```

Every analog block is a hand-written SPICE subcircuit in `cells/`, and `cells/hebline_stage.sp`
instantiates them. The benches in `benches/` are plain ngspice decks, and the Python package
`measure/` takes the figures that need a fit, an integration or a search from the records the
decks write.

## 2. Views

Each view of the stage is held in the files below.

| View | Files |
|---|---|
| Schematics, one block a file | `cells/*.sp` |
| Drawn amplifier core | `layout/amp_core.tcl` (Magic script, writes `build/amp_core.gds`), `doc/plots/amp_core_layout.png` |
| Extracted core | written by `signoff` into its run folder, never committed |
| Benches | `benches/*.sp`, seeded stimulus from `benches/stimulus.py` |
| Measurements and their tests | `measure/`, `tests/` |
| Sign-off configurations | `signoff/hebline.toml` (stage, kind models), `signoff/amp_core.toml` (drawn core, kind analog) |
| Sweeps outside CI | `sweeps/hebline_sweeps.toml` (crossing corners, trim search, trim taps) |
| Design records | `doc/design_review.rst`, `doc/failures.rst`, `doc/crossings.rst`, `doc/gain_mismatch.rst` |
| Estimator RTL | `rtl/hebline_digital.sv` (synthesisable SystemVerilog) |
| Logic benches | `benches/estimator_tb.sv` (self-checking, around the model), `benches/reset_tb.sv` (Icarus reset test) |
| Real-number model | `model/hebline_stage.sv` (stage), `model/backend.sv` (ideal 8-bit backend), `benches/model_tb.sv`, `measure/model.py` (parameters from this corner's transistor runs) |
| Estimator flow | `flow/` (ORFS settings, SDC, hooks and the timing script), routed GDS in `build/flow/results/sky130hd/hebline_digital/base/6_final.gds` |
| Datasheet | `doc/datasheet.rst`, plots drawn by `doc/plots.py` from the records of a `make test` run |

## 3. Results

The table below gives every row of the specification and the project's own rows at each corner
(tt is typical at 1.8 V and 27 C, slow is ss at 1.7 V and -40 C, fast is ff at 1.9 V and 85 C; the
noise row runs each corner at 85 C). It was written by `doc/results.py` from the values of the
`.ci/run` that ran from a fresh clone of commit 58e4aea, whose circuits, logic, benches and
configurations are those of this release. Each cell is the worst figure of its corner. "ext core"
marks a figure of the whole stage with amp_core drawn and extracted and the other blocks on their
schematics, "ext" the drawn core's own configuration, "sch" a bench that holds no amplifier,
"model" the real-number model with the estimator RTL, "rtl" the logic benches in Icarus and
"routed" the estimator after the ORFS flow. The logic and flow rows have no corner of their own and
are listed under tt. The mismatch rows (threshold, dither_step) are three sigma of 50 samples at tt.
The loop rows gain_loop_pm and cm_loop_pm are taken while the array tracks (TOP high), and the rows
gain_loop_pm_amplify and cm_loop_pm_amplify while the stage amplifies (TOP low), with the main
amplifier's tail, cascode and CM-source gates on their hold capacitors.

<!-- results-begin -->
| Configuration | Row | Limit | Unit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|---|
| hebline | gain | 3.8 to 4 | V/V | 3.883 ext core | 3.965 ext core | 3.818 ext core | met |
| hebline | settling | <= 40 | ns | 16.53 ext core | 29.55 ext core | 12.17 ext core | met |
| hebline | noise | <= 200 | uVrms | 149.3 ext core | 142.7 ext core | 158.7 ext core | met |
| hebline | threshold | <= 31 | mV | 13.71 sch |  |  | met |
| hebline | wake | <= 1 | us | 0.594 ext core | 0.594 ext core | 0.694 ext core | met |
| hebline | power | <= 1.5 | mW | 1.289 ext core |  |  | met |
| hebline | function_tt | <= 0.5 | LSB | 0.07496 ext core |  |  | met |
| hebline | function | <= 0.5 | LSB | 0.07496 ext core | 0.07811 ext core | 0.1319 ext core | met |
| hebline | gain_loop_pm | >= 50 | deg | 71.69 ext core | 56.93 ext core | 81.29 ext core | met |
| hebline | cm_loop_pm | >= 50 | deg | 96.36 ext core | 92.53 ext core | 91.71 ext core | met |
| hebline | startup | <= 2 | us | 0.7651 ext core | 0.806 ext core | 0.922 ext core | met |
| hebline | power_down | <= 1 | uA |  |  | 5.055 ext core | stretch, missed |
| hebline | sndr | >= 56 | dB | 58.52 model | 58.09 model |  | met |
| hebline | sndr_stretch | >= 59 | dB | 58.52 model | 58.09 model |  | stretch, missed |
| hebline | model_match | <= 0.25 | % FS | 0.0319 model | 0.02727 model | 0.04826 model | met |
| hebline | estimator_bench | <= 0 |  | 0 rtl |  |  | met |
| hebline | estimator_reset | <= 0 |  | 0 rtl |  |  | met |
| hebline | flow_violations | <= 0 |  | 0 routed |  |  | met |
| hebline | slack_slow | >= 0 | ns | 0.9221 routed |  |  | met |
| hebline | slack_fast | >= 0 | ns | 0.2932 routed |  |  | met |
| hebline | midtrim_gain | -30 to 28 | % | -21.22 to 20.71 ext core |  |  | met |
| hebline | cm_loop_pm_amplify | >= 50 | deg | 86.8 ext core | 93.74 ext core | 75.89 ext core | met |
| hebline | gain_loop_pm_amplify | >= 50 | deg | 78.8 ext core | 65.46 ext core | 83.31 ext core | met |
| hebline | threshold_cm | <= 3 | mV | 16.75 sch | 27.75 sch | 12.75 sch | pending |
| hebline | threshold_vcm | <= 3 | mV | 1.25 sch | 1.25 sch | 1.75 sch | met |
| hebline | peak_residue_fast | <= 500 | mV |  |  | 494.1 ext core | met |
| hebline | near_nyquist_code | <= 73.5 | mV |  | 67.75 ext core |  | met |
| hebline | tracking_hd3 | <= -65 | dBc | -86.61 sch | -65.17 sch | -95.41 sch | met |
| hebline | dither_step | -0.5 to 0.5 | % | -0.2456 to 0.1689 sch |  |  | met |
| hebline | register_arrival_slow | <= 50 | ns | 40.8 routed |  |  | met |
| amp_core | settling_core | <= 40 | ns | 16.53 ext | 29.55 ext | 12.17 ext | met |
<!-- results-end -->

The following figures and budgets are not rows, or come from runs outside CI.

- The gain lies within the row at every corner (3.883, 3.965 and 3.818 at tt, slow and fast), and
  at fast it misses the 3.82 to 3.98 mid-trim budget by 0.05%. The replica is a full copy of the
  main amplifier, which took the power at tt from 1.03 to 1.29 mW.
- The mid-trim gain over 50 mismatch samples at tt lies within -21.2% to +20.7% of 3.9 at three
  sigma (midtrim_gain row). Its terms at one sigma are 7.4% for the replica pair's offset, 0.98%
  for the gain OTA's, 0.40% for the target divider and 0.86% for the main-to-replica match
  (`doc/gain_mismatch.rst`, from the `signoff sim` run of the bench at commit 03431b1, before the
  gain OTA's output stage was widened; the midtrim bench of the CI run below gives the OTA's term
  as 2.23 mV, 0.98%, as before).
- The trim search (`make trim`, the same 50 dies at tt, commit 03431b1) lands every die within
  3.9 +/- 1.5% (worst 1.497%) from the power-on code 7, with one move on 41 dies and two on 9.
  The largest step between adjacent TRIM codes is 2.44% nominal and 2.54% over those dies.
- The output time constant at slow is near 4.1 ns over the first 10 ns of the step and longer
  after, while the main tail drain recovers, so the 4.2 ns aim is missed in the tail. The settling
  time itself is 29.55 ns at slow on the extracted core, inside the 30 ns budget.
- The wake is 0.594, 0.594 and 0.694 us at tt, slow and fast, within the 0.7 us budget, and at
  most 0.994 us at the crossing corners (below).
- On the threshold bench, where the ladder and the six comparators stand alone, each comparator
  driven from its own 50 ohm source with an ideal strobe and AMP 3.5 ns after it, every threshold
  stays within the 3 mV of the threshold_cm row from vcm - 30 mV to vcm + 17 mV at slow,
  vcm - 37 mV to vcm + 28 mV at tt and vcm - 47 mV to vcm + 29 mV at fast (swept in 25 mV steps with
  `signoff sim signoff/hebline.toml threshold --samples 0 --corner tt,slow,fast --at
  cm_offset=-0.1,...,0.1 --at window=0.064`, before the replica target change, which does not
  touch the comparators' taps). In the stage the comparators share VINP and VINN with the sampling
  array and take STRB and AMP from clockgen, which the bench does not hold, so these ranges and the
  threshold_cm figures are the bench's. The range of vcm +/- 100 mV that the project's threshold_cm
  row asks for is not met, and the row stays pending.
- The model at each corner takes its transfer from the transistor conversions at 10 MS/s with
  the extracted core and the gain at TRIM codes 0, 7, 16 and 31. From the power-on code 7 its
  estimator settles TRIM at 16 at tt, 15 at slow and 17 at fast, near conversion 270,500. SNDR on
  the last 16384 samples is 58.52 dB at tt, 58.09 dB at slow and 57.67 dB at fast, so the 59 dB
  stretch is missed. At fast the measured gain at code 31 is 1.196 times that at code 16, against
  the divider's 1.30 (pending `trim_range_fast`).
- The estimator maps to 6,817 cells on a short list of sky130_fd_sc_hd cells, on a 382.2 um square
  die. The flow bench took 391 s of CPU and 252 s of wall time in the CI run of commit bf48fe5,
  within the 8 CPU minutes planned for it.
- The crossing runs (`make crossings`) meet every row of the settle, loops, startup, wake,
  threshold and tracking benches at the five crossing corners but threshold_cm, which they miss
  as above. The wake there is 0.694 to 0.994 us, 0.994 us at fast_low (ff, 1.7 V, 85 C, R and C
  low), and startup 0.671 to 1.602 us. `doc/crossings.rst` holds the table.
- The range bench puts the peak residue at 494.1 mV at fast, from code 18 scaled to a gain of
  3.98, and at 492.8 mV at code 18 itself, the highest code that the trim window accepts.
- CI (`time .ci/run` from a fresh clone of commit 58e4aea, the run of the tables above, with an
  empty HOME) took 10 min 9 s on 8 cores and 53.2 CPU minutes (51.7 user, 1.5 sys), within the
  30 minutes and 160 CPU minutes it is held to.

Figure 1 shows the residue of the 10 fitted staircase conversions and the error of the reconstructed
input at tt, drawn by `doc/plots.py` from the stage bench record at tt of the same `.ci/run`.
Figure 2 is the drawn core, rendered by `layout/render.py` (area 30,831 um2), with the input pairs in
one common-centroid row at the bottom, the tail and cascode rows above them, the two interleaved
res_high_po arrays and the held-line capacitors at the top. The datasheet, `doc/datasheet.rst`,
holds the settling, spectrum and convergence curves of the same run.

![Stage transfer at tt](doc/plots/transfer_tt.png)

![Drawn amplifier core](doc/plots/amp_core_layout.png)

Rows marked pending are listed in `signoff/pending` with their reason.

## 4. Commands

The machine needs ngspice with its Icarus bridge for d_cosim (`ivlng`), Icarus Verilog
(`iverilog`), Verilator, Magic, OpenROAD, Yosys and KLayout with the ORFS flow under `$FLOW_HOME`,
the SKY130 PDK under `$PDK_ROOT`, and the project's sign-off tool `signoff` on the PATH. Only
SIGNOFF PASS, the last line of `signoff run`, counts as signed off.
Each command below installs the Python packages it uses into `build/venv` first.

| Command | What it does |
|---|---|
| `make stage` | compiles `rtl/hebline_digital.sv` for d_cosim into `build/hebline_digital.vvp`, then runs the whole stage at typical through `signoff sim` and prints its figures |
| `make layout` | draws the amplifier core into `build/amp_core.gds` |
| `make test` | unit tests of `measure/`, the layout and the logic for d_cosim, then `signoff run` on each configuration in `signoff/` side by side, then prints `signoff/pending` |
| `make crossings` | each block's shortest bench at the crossing corners, and `doc/crossings.rst` from its figures |
| `make trim` | the trim search over 50 mismatch samples at tt |
| `make taps` | the replica target ratio and step at every TRIM code, nominal and over 50 mismatch samples at tt |
| `make stimulus` | regenerates the seeded bench stimulus files `benches/*_stimulus.inc` |
| `make plots` | redraws the datasheet's plots in `doc/plots/` from the records of the last `make test` |
| `make docs` | writes the results tables of this README and the datasheet from the values of the last `make test` |
| `make layout-plot` | redraws `doc/plots/amp_core_layout.png` with KLayout through `$PYTHON_EXE` |
| `make flow` | takes `rtl/hebline_digital.sv` through the ORFS flow on sky130hd into `build/flow/` (about 9 minutes on two cores) |
| `make lock` | copies the locked limits into `signoff/` (only where the shared lock is present) |

CI runs `.ci/run`, which installs the Debian packages it needs and calls `make test`.

## 5. Measurement conventions

- The residue is read 1 ns before each rising CLK edge, the decisions at the same instant and the
  input at the falling edge. The first two conversions of a record are warm-up and are not fitted.
  The stage bench runs a staircase of 10 levels from -0.5 V to +0.5 V, one conversion each.
  Every row but threshold_cm is measured with the input common mode at vcm; at vcm +/- 100 mV the
  gain row and the comparator thresholds fail.
- In the stage bench DITHER and TRIM come from hebline_digital, which runs in Icarus through d_cosim
  and sees CLK, EN and THERM of the stage, a reset pulse at the start and BACKEND held at code 128.
  The logic sets DITHER for the next conversion at the rising CLK edge, so the bit is read with
  the residue and must not change between the falling edge and that instant. TRIM must hold one
  code over the fitted conversions, and the bench prints it as `trim_code`. The bench stands for a
  typical die that wakes with its trim found and held, so make builds the logic for it with its
  power-on code at mid code 16 (`-P hebline_digital.TRIM_RESET=16`). The product's power-on code
  is 7, which the estimator leaves only after some 41,000 conversions.
- error_lsb fits residue = c0 + c1 v + c3 v^3 over the conversions, where v = Vin - D Vr/4 + t Vr/16,
  clips the residue to the backend's +/-0.5 V, inverts the fit and reports the largest error of the
  reconstructed input in 10-bit LSB. Vr is the mean reference measured at the stage's pins, because
  the converter's full scale is the reference that reaches it. The residue is not quantised.
- gain is c1 of the same fit.
- The settle bench steps the input to both ends of full scale, where the forced dither gives the
  largest nominal residue (v = +/-93.75 mV), and holds each step for 150 ns of amplification, the
  negative step after a short conversion and the positive one after the negative. The
  figure is the time from AMP rising until the residue stays within 1 mV of its value 1 ns before
  the next CLK edge.
- The wake bench starts from a long power-down, with one conversion before EN rises, and
  alternates +/-50 mV inputs for 1.5 us after it. The figure is the time from EN rising after which
  every gain estimate stays within 1% of the last.
- The noise figure is an estimate from .noise at 85 C: the noise across the sampling capacitors in
  the track configuration adds one for one, and the amplifier's output noise in the amplify
  configuration (top plates held at VCMI through their switch) is divided by the amplifier gain and
  by beta. Both are integrated from 1 Hz to 100 GHz. In this bench the next stage is its 265 fF
  sampling capacitance, because its own sampled noise belongs to it.
- The threshold bench searches each comparator's threshold with six halvings of a +/-16 mV window
  and one strobe a run (0.5 mV resolution). Its command builds the ladder and comparator lines
  from `cells/hebline_stage.sp`, so the comparators see their taps as the stage wires them. Each
  comparator is driven from its own 50 ohm source, with an ideal strobe and AMP 3.5 ns after it. A
  comparator that decides one way over the whole window reports the window's end, a lower bound
  of its error. The threshold_vcm row runs it at vcm, and the threshold_cm row moves the input
  common mode by +/-100 mV with the reference held on vcm.
- The range bench runs the stage without its comparators, the code of each conversion set by the
  bench, at the fast corner. It predicts every TRIM code's gain from a mid-code run and the
  replica targets, and runs two codes: the one with the highest gain that the trim window
  (3.9 +/- 1.5%) accepts, and the one just below 3.98, whose transfer is scaled up to 3.98 with
  its compression in proportion, because the power-on code puts a die at +3 sigma at or below
  that gain. Each puts Vr/8 + Vr/16 + 33.5 mV on the amplifier input past every threshold
  (tracking, comparator mismatch and pair offset from the range budget), and peak_residue_mv is
  the larger peak of the two.
- The near-Nyquist bench drives a -1 dBFS sine at 4.84375 MHz (31/64 of the clock) through the whole
  stage at slow. The top plates during amplification give the held input back through a fitted
  beta, and code_span_mv is its largest distance from the centre of the chosen code. The 73.5 mV
  row is the code's 62.5 mV plus the 11 mV tracking and aperture term of the range budget.
- The tracking bench drives the array alone with a -1 dBFS tone at 4.6875 MHz (bin 15 of 32
  coherent conversions, the nearest odd bin below 4.9 MHz) and takes HD3 of the held top-plate
  difference after its delay is removed.
- The trim search starts at the power-on code 7 and moves, as the estimator's outer loop does,
  only while the gain lies outside 3.9 +/- 1.5%, to the code that the replica targets predict
  from the last measured gain. It prints the measured gain at mid code, at the power-on code and
  at the code that it picks, and runs with a relative tolerance of 1e-3, which moved a sample's
  gain by 0.04%.
- The midtrim bench holds the replica loop at its operating point with TRIM at mid code 16 and
  the top switch closed, as while the array tracks. It then holds the tail line there and runs two
  slow ramps in one transient: one across the main pair's inputs, whose slope at zero is the
  pair's small-signal gain, and one in series with the replica's inputs, whose zero crossing is
  the replica's offset. The stage gain is 0.85895 times the pair's gain, the ratio of the stage
  bench's fitted gain to it on the nominal die (gain_terms bench at tt), and error_pct is its
  distance from 3.9. The OTA's offset is the replica output less the target, and the divider and
  main-to-replica match terms follow from the same run. The clock generator and the array stand
  idle before the amplifier, as in the trim search's deck, so that a seed draws the same die in
  both. `doc/gain_mismatch.rst` gives the terms and the bench's check against the stage bench.
- The taps bench reads the replica target through the trim mux at every TRIM code against the
  replica input step, with the ladder alone, and prints each code's ratio and the largest and
  smallest step between adjacent codes. The trim_step row holds the largest step at or below 3%
  on every mismatch sample, which the window of 3.9 +/- 1.5% needs.
- Ideal elements appear only in benches, as instruments: 0 V series sources that open the loops
  for their loop gain, a noiseless probe across the sampling capacitors, the switches that force
  loop nodes in the startup bench, the static phase levels of the noise bench, the bench-set
  codes of the range and trim benches, and the XSPICE bridges between the stage and
  hebline_digital in the stage bench, which also hold TRIM4 high until 30 ns after the start
  because d_cosim outputs are zero in the operating point. No cell holds one.
- The settle, wake and near-Nyquist benches take DITHER from a seeded 31-bit LFSR sequence and
  hold TRIM at mid code 16 with bench sources.
- The flow bench runs the ORFS flow on sky130hd with slow (ss, 1.60 V, -40 C) and fast (ff,
  1.95 V, -40 C) Liberty, which bound the specification's slow and fast corners. It then times the
  final database once for each corner, with that corner's Liberty alone, parasitics extracted with
  the kit's maximum (slow) or minimum (fast) rules and derates of 0.95 early and 1.05 late. Each
  slack figure is the worse of setup and hold at its corner, and violations counts the router's
  remaining DRC markers and the nets that break the antenna rule.

- The logic bench runs both Icarus benches. The estimator bench drives the real-number model, whose
  gain follows the five-bit TRIM, with paired inner-code inputs (one with each dither sign) in four
  known-answer cases, an ideal stage, a known gain and cubic, and mid-code gains that put 3.9 at
  codes 13 and 19. Every case starts at the power-on code 7 and must move up into the window and
  hold there. A stopped-clock power-down and a sleep with the clock running follow. It prints the number of
  failed checks. The reset bench counts X or Z on every output bit after reset and after an EN
  toggle.
- The model bench runs at each corner. It fits offset, gain and cubic to four conversions of the
  stage at mid code and the converter's own 100 ns clock with bench-set codes, and converts seven
  more that the fit does not use (both dither signs at the codes -2, -1 and +1, and an end code).
  It measures the stage gain at TRIM codes 0, 7, 16 and 31 from a pair of conversions of one
  dither sign at each, and gives the model every other code's gain by linear interpolation in the
  replica target, read at every code from the same runs. It runs the noise bench's deck and the
  tracking bench's deck at that corner, and takes the
  dither unit's three-sigma mismatch from its area and the kit's cap_mim matching (0.47 %um). The
  model then runs with the estimator RTL on Verilator for 2^20 + 2^14 conversions of a -1 dBFS
  tone at 4.9005 MHz (bin 8029 of 16384) with the measured noise as seeded Gaussian input noise,
  from the power-on TRIM code. sndr_db is taken on the last 16384 DOUT samples.
  residue_error_pct is the largest difference between the model's residue and the transistor
  residue at the seven check conversions, in percent of the 1 V full scale.

## 6. Documents

- `doc/design_review.rst` holds the review findings with their fixes and the runs that cover them.
- `doc/failures.rst` keeps each design failure met, with its cause and fix.
- `doc/crossings.rst` holds the crossing runs, generated by `doc/crossings.py`.
- `doc/datasheet.rst` is the stage's datasheet, with its characteristics table written by
  `doc/results.py` and its plots drawn by `doc/plots.py` from the records of one `make test` run.
