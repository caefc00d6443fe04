=========================================================
Hebline 2.5-bit Pipeline Front-End Stage, SKY130, 1.8 V
=========================================================

1. Description
==============

Hebline is the first stage of a 10-bit, 10 MS/s pipeline ADC. It resolves 2.5 bits with six
comparators and passes an amplified residue with a nominal gain of 3.9 to an 8-bit backend. The
sampled charge stays on a bottom-plate MIM array, and an open-loop cascoded NMOS pair with a
res_high_po pi-load amplifies the top-plate voltage. A replica of the amplifier, held by a
Miller two-stage OTA, sets the gain, and a second replica loop sets the output common mode. The
gain error and the cubic compression that remain are removed in the digital domain by a background
estimator, which correlates a pseudo-random dither bit with the backend output and also trims the
replica so that the analog gain stays in its window over mismatch.

The stage needs no calibration burst after power-down. The estimator's registers hold through a
sleep with the clock stopped, and the analog loops reach their operating point within a microsecond
of enable.

.. code-block:: text

   VINP/VINN --> sample_array (16+1 units a side) --> top plates --> amp_core (main pair) --> VRESP/VRESN
                     ^ DAC and dither switches                          ^ held tail, cascode, CM lines
   VREFP/VREFN -> ladder --> comparator x6 --> THERM[6:1]     gain_ota <-- amp_core (replica) --> cm_amp
   CLK, EN -----> clockgen (phases, strobe, switch drivers)    bias --> gain_ota, cm_amp
   DITHER, TRIM[4:0] <-- hebline_digital (LFSR, correction, estimator, trim) <-- THERM, backend code

The figures of this datasheet come from three kinds of view, named in each table: the model
(real-number SystemVerilog with the estimator RTL), the schematic, and the extracted core (the
whole stage on its schematics with the amplifier core ``amp_core`` drawn in Magic and extracted).

2. Pins
=======

The analog stage ``hebline_stage`` has the pins below.

==========  =========  =====================================================================
Pin         Direction  Function
==========  =========  =====================================================================
VDD, VSS    supply     1.7 to 1.9 V
VINP/VINN   input      differential input, 1.0 Vpp full scale, common mode vcm
VREFP/N     input      reference, Vr = VREFP - VREFN = 0.5 V centred on vcm = 0.9 V
CLK         input      10 MHz, high tracks, the falling edge samples
EN          input      high operates, low powers the stage down
DITHER      input      dither sign for the next conversion, from hebline_digital
TRIM[4:0]   input      replica gain target, 1.6 to 2.4% a step, from hebline_digital
THERM[6:1]  output     comparator decisions, valid from 5 ns after a falling CLK edge to the next
VRESP/N     output     residue, +/-0.5 V differential, common mode about VDD - 0.45 V
==========  =========  =====================================================================

The rows of section 3 other than threshold_cm are measured with the input common mode at vcm; at
vcm +/- 100 mV the gain row and the comparator thresholds fail.

The estimator ``hebline_digital`` is clocked by CLK and has the pins below.

=============  =========  =================================================================
Pin            Direction  Function
=============  =========  =================================================================
CLK            input      stage clock
RST_N          input      power-on reset, low asserted, loads the typical-corner coefficients
EN             input      low restarts the 32-conversion hold-off, registers are kept
THERM[6:1]     input      captured at the rising CLK edge, inside their valid window
BACKEND[7:0]   input      backend code of the previous conversion, offset binary
DITHER         output     pseudo-random dither bit, changes at the rising CLK edge
TRIM[4:0]      output     replica target code, reset value 7
DOUT[11:0]     output     corrected output, two's complement, 1 LSB = 1 V / 4096
=============  =========  =================================================================

3. Electrical Characteristics
=============================

The table below gives every row of the specification and the project's own rows over the three
corners (tt: 1.8 V, 27 C; slow: ss, 1.7 V, -40 C, high R and C; fast: ff, 1.9 V, 85 C, low R and C).
Typ is the tt figure, and min and max span the corners and, for threshold_cm, the row's two input
common modes, vcm - 100 mV and vcm + 100 mV. For the mismatch rows (threshold, dither_step) min and
max are the mean minus and plus three sigma of 50 samples at tt. Source names the view: model, sch
(a bench that holds no amplifier), ext core (whole stage with the extracted core), ext (the drawn
core's own configuration), rtl (the logic benches) or routed (the estimator after the ORFS flow).
The table was written by ``doc/results.py`` from the values of the ``.ci/run`` that ran from a fresh
clone of commit 58e4aea, and the README's results table comes from the same values. The loop rows
gain_loop_pm and cm_loop_pm are taken while the array tracks (TOP high), and gain_loop_pm_amplify
and cm_loop_pm_amplify while the stage amplifies (TOP low), with the main amplifier's tail, cascode
and CM-source gates on their hold capacitors.

.. results-begin

=====================  ===============================  ===========  =========  ========  =======  =====  ========
Row                    Figure                           Limit        Min        Typ       Max      Unit   Source  
=====================  ===============================  ===========  =========  ========  =======  =====  ========
gain                   stage.gain                       3.8 to 4     3.818      3.883     3.965    V/V    ext core
settling               settle.time_ns                   <= 40        12.17      16.53     29.55    ns     ext core
noise                  noise.input_uv                   <= 200       142.7      149.3     158.7    uVrms  ext core
threshold              threshold.error_mv               <= 31        -0.007143  6.85      13.71    mV     sch
wake                   wake.settle_us                   <= 1         0.594      0.594     0.694    us     ext core
power                  stage.power_mw                   <= 1.5       1.289      1.289     1.289    mW     ext core
function_tt            stage.error_lsb                  <= 0.5       0.07496    0.07496   0.07496  LSB    ext core
function               stage.error_lsb                  <= 0.5       0.07496    0.07496   0.1319   LSB    ext core
gain_loop_pm           loops.gain_pm_deg                >= 50        56.93      71.69     81.29    deg    ext core
cm_loop_pm             loops.cm_pm_deg                  >= 50        91.71      96.36     96.36    deg    ext core
startup                startup.time_us                  <= 2         0.7651     0.7651    0.922    us     ext core
power_down             pd.current_ua                    <= 1         5.055                5.055    uA     ext core
sndr                   model.sndr_db                    >= 56        58.09      58.52     58.52    dB     model
sndr_stretch           model.sndr_db                    >= 59        58.09      58.52     58.52    dB     model
model_match            model.residue_error_pct          <= 0.25      0.02727    0.0319    0.04826  % FS   model
estimator_bench        logic.failures                   <= 0         0          0         0               rtl
estimator_reset        logic.unknown_outputs            <= 0         0          0         0               rtl
flow_violations        flow.violations                  <= 0         0          0         0               routed
slack_slow             flow.slack_slow_ns               >= 0         0.9221     0.9221    0.9221   ns     routed
slack_fast             flow.slack_fast_ns               >= 0         0.2932     0.2932    0.2932   ns     routed
midtrim_gain           midtrim.error_pct                -30 to 28    -21.22     -0.255    20.71    %      ext core
cm_loop_pm_amplify     loops.amp_cm_pm_deg              >= 50        75.89      86.8      93.74    deg    ext core
gain_loop_pm_amplify   loops.amp_gain_pm_deg            >= 50        65.46      78.8      83.31    deg    ext core
threshold_cm           threshold.error_mv               <= 3         7.75       16.75     27.75    mV     sch
threshold_vcm          threshold.error_mv               <= 3         1.25       1.25      1.75     mV     sch
peak_residue_fast      range.peak_residue_mv            <= 500       494.1                494.1    mV     ext core
near_nyquist_code      nyquist.code_span_mv             <= 73.5      67.75                67.75    mV     ext core
tracking_hd3           tracking.hd3_dbc                 <= -65       -95.41     -86.61    -65.17   dBc    sch
dither_step            array_mismatch.dither_error_pct  -0.5 to 0.5  -0.2456    -0.03837  0.1689   %      sch
register_arrival_slow  flow.arrival_slow_ns             <= 50        40.8       40.8      40.8     ns     routed
=====================  ===============================  ===========  =========  ========  =======  =====  ========

=============  ==============  =====  =====  =====  =====  ====  ======
Row            Figure          Limit  Min    Typ    Max    Unit  Source
=============  ==============  =====  =====  =====  =====  ====  ======
settling_core  settle.time_ns  <= 40  12.17  16.53  29.55  ns    ext
=============  ==============  =====  =====  =====  =====  ====  ======

.. results-end

4. Typical Performance Curves
=============================

The curves below are drawn by ``doc/plots.py`` from the bench records of the same ``make test`` run
as the table in section 3.

.. figure:: plots/transfer_tt.png

   Residue of the fitted staircase conversions and error of the reconstructed input, whole stage
   with the extracted core at tt (stage bench).

.. figure:: plots/settling.png

   Residue error after the start of amplification for the slowest of the largest steps at each
   corner, extracted core (settle bench).

.. figure:: plots/spectrum.png

   Corrected output spectrum, last 16384 samples of the model with the estimator RTL at tt and
   slow, Hann window for the plot (the SNDR figure uses the coherent record unwindowed).

.. figure:: plots/convergence.png

   Linear weight, relative to its final value, and TRIM code over the 2^20 conversions of the
   model's tone at each corner.

5. Timing
=========

A conversion lasts one CLK period of 100 ns. The array tracks while CLK is high. The falling edge
opens the top plates and strobes the comparators at the same instant, and amplification starts
about 3 ns later. The residue must settle to 1 mV within 40 ns of that start, and the next stage
samples it at the rising edge.

============================================  ==========  ==========================
Event                                         Time        Reference
============================================  ==========  ==========================
Top plates open, comparators strobed          0           falling CLK edge
THERM valid                                   5 ns        falling CLK edge
Amplification starts                          about 3 ns  falling CLK edge
Residue within 0.1% of full scale             40 ns max   start of amplification
THERM, t and residue captured                 50 ns       rising CLK edge
DITHER and TRIM for the next conversion       50 ns       rising CLK edge
============================================  ==========  ==========================

6. Power-Down and Wake
======================

EN low cuts the ladder strings, the bias generator and both replica loops, and the clock may be
stopped. The power-down current at the fast corner and 85 C is the stretch row power_down in
section 3, which is not met: the drawn core and the comparators leak several microamperes there.

At EN high the bias loops start from any state of their nodes (startup row). The CM line's
compensation capacitor hangs from a node that falls with EN, so the line drops from VDD to near its
level at once, and VCMO, held at VDD in power-down, comes within 30 mV of its tap 0.2 to 0.4 us
later. The CM amplifier therefore does not pull the line back up while the replica's outputs still
sit at VDD, and the line is in place when the tail comes on. The gain reaches 1% of its final value
within the wake row's time at tt, slow and fast and at the five crossing corners of the crossing
runs, at most 0.994 us (at fast_low, ff, 1.7 V, 85 C, R and C low, from ``make crossings``). The
wake bench starts from a long power-down with every loop node at its power-down level, so the
figure holds for any sleep length. The estimator keeps its coefficients and TRIM through the sleep,
because EN never resets them. EN low restarts a 32-conversion hold-off, released in step with CLK,
so adaptation waits until the replica loops have settled after wake. No calibration burst is
needed.

7. Calibration
==============

The estimator ``hebline_digital`` corrects every conversion and adapts in the background, with no
test signal other than the dither. A 31-bit LFSR (x^31 + x^28 + 1) gives the dither bit, and the
dither unit adds t Vr/16 to the amplifier input, with t forced toward the middle of the range on the
end codes. The backend code r (in volts of residue) is mapped to the corrected amplifier input
y = w1 r + w3 r^3, the dither-free estimate x = y - t Vr/16, and the output
DOUT = 4096 (D Vr/4 + x), saturated to 12 bits.

Two sign-data LMS loops adapt the weights. The gain loop drives the mean of t y to the known dither
step Vr/16, and the cubic loop drives the mean of t y (x^2 - mean x^2) to zero. The cubic weight uses
the dither-free x, because with y the dither itself would bias the loop. End-code conversions are
skipped by both loops, and the step sizes shrink in gears counted in conversions.

An outer loop keeps the analog gain in its window. TRIM moves by one step only when the gain
estimate leaves 3.9 +/- 1.5%, the weights take the nominal step ratio of the replica target at the
move, and adaptation holds for 16 conversions while the replica loop settles. The replica gain
rises 2.44% a code from 0.68 of its mid-code value at code 0 to code 16, then one divider unit
of 50 a code, 2.0% falling to 1.56%, to 1.30 at code 31. At fast the measured stage gain at code 31
is only 1.196 times that at code 16 (model bench of the CI run of commit 58e4aea).

The reset values are the typical-corner weights. EN never resets a register, and EN low restarts a
32-conversion hold-off whose release is synchronised to CLK, so the weights found before a sleep
are used at once after it.

The gears below are counted in conversions outside the hold-off since reset. The weights move by
2^(s-16) and 2^(s-4) of their error terms for gain and cubic, so each step of s halves a loop's step.

=========================  ============  =============
Conversions                Gain step s   Cubic step s
=========================  ============  =============
0 to 2,047                 8             7
2,048 to 8,191             8             6
8,192 to 16,383            7             5
16,384 to 32,767           6             4
32,768 to 65,535           5             4
65,536 to 131,071          4             3
131,072 to 262,143         3             3
262,144 to 524,287         2             2
from 524,288               1             1
=========================  ============  =============

TRIM decides only from 262,144 conversions on, on the mean of w1 over blocks of 32,768
conversions, and each move needs a fresh block. Before that the cubic weight is still far from
its value, and the gain read from w1 alone moves with it. The cubic error is corrected for the
part that a residual gain error leaves in x through the dither (2 m (t y - Vr/16)), because that
term would otherwise pull w3 by about 40 times the gain error.

The registers that hold the estimator's state are listed below.

==============  ======  ==========  =========================================================
Register        Bits    LSB         Function
==============  ======  ==========  =========================================================
w1_acc          34      2^-32       linear weight, reset 1/c1 of the typical stage (0.257586)
w3_acc          31      2^-32       cubic weight, reset -c3/c1^4 of the typical stage (0.049012)
m_acc           30      2^-34 V^2   running mean of x^2 over about 1024 conversions
gear_count      20      conversion  gear counter, saturates at 524,288
hold_count      6       conversion  hold-off after reset or EN low, 32 conversions
lfsr            31                  dither LFSR, seed 0x2A5FC3E1
TRIM            5                   replica target code, reset 7
==============  ======  ==========  =========================================================

The model bench of the same ``make test`` run (commit 58e4aea) runs the estimator RTL with the
model of each corner for 2^20 + 2^14 conversions of a -1 dBFS tone at 4.9005 MHz, from the
power-on code 7. The table below gives what it found. The stage gain is the fitted c1 at mid code,
and SNDR is taken on the last 16384 samples.

=======  ==========  ===========  ==========  =========  ==========  ===========
Corner   Gain (mid)  c3 (V^-2)    Noise (uV)  HD3 (dBc)  Final TRIM  SNDR (dB)
=======  ==========  ===========  ==========  =========  ==========  ===========
tt       3.875       -11.0        132         -86.6      16          58.52
slow     3.962       -23.2        108         -65.2      15          58.09
fast     3.805       -5.7         159         -95.4      17          57.67
=======  ==========  ===========  ==========  =========  ==========  ===========

The noise is the input-referred estimate from .noise at the corner's own temperature, and HD3 is
the tracking term of the array at a -1 dBFS tone near 4.7 MHz. The dither step carries the
three-sigma mismatch of its unit (0.19%) in every run.

8. Layout
=========

The amplifier core ``amp_core`` is drawn by the Magic script ``layout/amp_core.tcl`` in the
kit's devices (area 30,831 um2). The replica is a full copy of the main amplifier. The main pair
and the replica pair share one row in a common-centroid interleave of unit fingers, four a side
each, with a dummy at each end. The load resistors of the main amplifier and the replica are
interleaved units of one res_high_po array with dummies. The cascodes and the tail devices (diode,
main and replica in 1 : 16 : 16) form matched rows, and the held-line capacitors sit at the top. Every port is labelled on
metal in the top cell. Magic extracts capacitance only, and netgen compares the extraction with the
schematic. The other blocks of the stage are not drawn, and their benches use estimated wire loads.

.. figure:: plots/amp_core_layout.png

   Drawn amplifier core, rendered by ``layout/render.py``.
