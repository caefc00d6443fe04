=========================================
Hebline Gain over Mismatch
=========================================

1. Design
=========

The replica loop sets the stage gain. The replica, a full copy of the main amplifier, sees the
step s = RIP - RIN (50 mV, Vr/10), and ``gain_ota`` drives the tail line until the replica's output
equals the target T = TGTP - TGTN taken from the target divider at the TRIM code. The main pair
shares the tail line, so on a die

    G = beta r (1 + e_ota) (1 + e_match) / (1 + V_rep / s)

where beta is the array's attenuation, r = T/s the divider ratio (4.545 at code 16), V_rep the
replica pair's input offset, e_ota the OTA's offset against T as a fraction of T, and e_match the
main pair's small-signal gain against the replica's chord free of its offset (load and tail
matching, and the chord's own compression). Each term moves the gain one for one, so each is
budgeted at one sigma over 50 samples at tt:

==========================  ===========  =================================================
Term                        Budget       Lever
==========================  ===========  =================================================
Replica pair offset         8 %          pair area, at most twice the half-scale replica's
Gain OTA offset             1.5 %        the OTA's own offset, 3.4 mV against 227 mV
Target divider              1 %          unit area and count of the divider
Main-to-replica match       1 %          the replica as a copy of the main amplifier
==========================  ===========  =================================================

Quadrature sum of the budgets is 8.3% at one sigma, so the mid-trim gain lies within -25% to
+25% at three sigma, one step inside the trim range of -32% to +30%.

2. Measurement
==============

The ``midtrim`` bench finds each term on one die. Its operating point gives s, T and the replica's
output, so e_ota = (ROP - RON)/T - 1 and r = T/s. With the tail line then held at its operating
point, one slow ramp in series with the replica's inputs finds V_rep where the replica's output
crosses zero, and a second ramp across the main pair's inputs, with the top switch closed as
while the array tracks, gives the main pair's small-signal gain A. The stage gain is
0.85895 A, the ratio of the stage bench's fitted gain to A on the nominal die (``gain_terms``
bench at tt). The row ``midtrim_gain`` holds the gain's error against 3.9 within -30% to +28% at
three sigma over 50 samples, and the bench's other figures give each term.

The kit draws a device's mismatch as its instance is expanded, in netlist order, so the bench's
clock generator and array stand before the amplifier as in the trim search's deck, and a sample
seed names the same die in both. A copy of the bench whose devices come in the stage bench's order
(``benches/midtrim_check.sp``, ``signoff sim sweeps/hebline_sweeps.toml stage midtrim_check
--corner tt -j 3``) was run once against the stage bench on three samples, with the full replica
and the first gain OTA (commit 2065eb4). The table below gives the two gains.

=======  ===============  =============  ===========  ===========================
Die      Tail line (V)    midtrim gain   stage gain   Difference
=======  ===============  =============  ===========  ===========================
nominal  0.67933          3.8771         3.8814       -0.11 %
1        0.68069          3.9168         3.9331       -0.41 %
2        0.66854          3.5624         3.5634       -0.03 %
3        0.68158          3.9502         3.9628       -0.32 %
=======  ===============  =============  ===========  ===========================

The tail line of each die agrees between the two decks within 0.13 mV, so the dies are the same,
and the bench gives the stage bench's gain within 0.41% on them, against the 1.5% trim window.

3. Terms
========

The table below gives each term at one sigma over the 50 samples of the ``midtrim_gain`` row at
tt, from three runs of ``signoff sim signoff/hebline.toml midtrim --corner tt``. The first ran
with the circuits of commit 7918271, the half-scale replica and the first gain OTA, on a deck
without the clock generator and the array, so its dies differ from the others'. The second ran
at commit 2065eb4 with the replica a full copy of the main amplifier, and the third at commit
03431b1 with the low-offset gain OTA as well, both on the same dies as the trim search.

==========================  ========  ==================  ==================  ==================
Term (one sigma)            Budget    Half-scale replica  Full replica        Low-offset OTA
==========================  ========  ==================  ==================  ==================
Replica pair offset         8 %       4.63 mV, 9.10 %     3.65 mV, 7.44 %     3.62 mV, 7.41 %
Gain OTA offset             1.5 %     20.9 mV, 9.22 %     22.6 mV, 9.95 %     2.23 mV, 0.98 %
Target divider              1 %       0.40 %              0.40 %              0.40 %
Main-to-replica match       1 %       0.83 %              0.82 %              0.86 %
Gain error, mean            --        -3.0 %              +2.9 %              -0.3 %
Gain error, one sigma       --        12.7 %              12.3 %              6.98 %
Mean +/- three sigma        -30/+28   -41.1 / +35.1 %     -33.9 / +39.7 %     -21.3 / +20.6 %
==========================  ========  ==================  ==================  ==================

Every term meets its budget with the full replica and the low-offset OTA, and the row is met.
The OTA keeps a systematic offset of -3.8 mV (-1.7% of gain) on the nominal die, on which the
target divider was centred between the slow and fast corners, so its mean stays in the gain.

4. Trim Search
==============

``make trim`` (commit 03431b1, the same 50 dies at tt) starts each die at the power-on code 7 and
moves TRIM, as the estimator's outer loop does, only while the measured gain lies outside
3.9 +/- 1.5%, to the code that the replica targets predict. The results are given below.

=====================================  ============================================
Figure                                 Value
=====================================  ============================================
Gain at code 16, mean and one sigma    3.905, 0.272 (6.96 %)
Gain at code 16, range                 3.292 to 4.679
Gain at the power-on code 7, range     2.660 to 3.797
Codes picked                           8 to 26
Moves                                  one on 41 dies, two on 9
Dies inside 3.9 +/- 1.5 % at the end   50 of 50 (mean error 0.58 %, worst 1.497 %)
Largest step between adjacent codes    2.54 %
=====================================  ============================================

On the same dies the mid-trim bench reads the gain at code 16 0.44% below the trim search's
conversions (one sigma 0.13%, -0.69% to -0.12%), which agrees with its check against the stage
bench in section 2. The trim search runs with a relative tolerance of 1e-3.
