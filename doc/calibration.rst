.. ===========================================================================
.. calibration.rst            start-up, scan, latency pattern and fine search
.. ===========================================================================

Calibration from reset
======================

The logic finds the lock code by itself after reset. It scans the coarse line
upward from tap 2 until the detector turns from early to late, measures the
loop latency L with a fixed pattern of code changes on two taps outside the
crossing, finds the stage and the fine code inside it on that L, and hands
over to tracking, which waits L edges after each shift. Everything runs on
lclk (input / 16). The figures below come from the logic bench of commit
125127b (``python3 benches/logic.py``, Verilator, the real logic around the
real-number model with the committed parameter sets from schematic block
benches), unless a figure names another run.

1. Moves of the weight
----------------------

The even mux selects one even tap and the odd mux one odd tap, and the ten
thermometer segments split the weight between them. A position is a tap that
carries the whole weight. Moving the weight from one mux to the other is a
weight edge, and re-pointing a mux is a select edge. A mux is only re-pointed
on an edge where its weight is zero before and after, so the weight reaches
another position in two edges (select the idle mux, then move the weight),
and only a tap of the other parity.

The tails are on up to two taps beyond the highest selected tap, so a tail
turns on with the select edge, one lclk cycle before its tap gets weight. The
region pins follow the tap that carries the weight, exactly as for code
(p, 0).

2. Latency
----------

A code applied at lclk edge e is seen in the synchronised early sample used
at edge e + L. The code register, the two synchroniser flops and an analog
path that settles within one lclk cycle give L = 3. A loop one lclk cycle
slower gives L = 4. The logic accepts L from 2 to 4 and measures it before
it reads any sample that depends on it.

The scan runs before L is known. It moves one position every two edges and
reads each position once, four edges after its weight edge, which belongs to
that position for L of 3 and 4. At L = 2 the same read belongs to the next
position, so the scan names the crossing one position low, and the latency
pattern corrects it (section 3).

3. Sequence
-----------

The table below gives the phases in order, in edges counted from the first
lclk edge after the reset synchroniser releases (step 1).

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Phase
     - Action
     - Edges
   * - Reset
     - Code (2, 0): even mux on tap 2 with the whole weight, odd mux idle on
       tap 3, tails on up to tap 5. fb runs at tap 2's delay through reset,
       so the first samples after release already belong to tap 2.
     - 0
   * - Scan
     - Positions 2 + 3j (j = 0 to 9, up to tap 29), each selected at step
       2j - 1, weighted at 2j and read at 2j + 4, and tap 2 read at steps 3
       and 4. The first position read late after one read early is p_x. No
       such position by tap 29 is cal_fail (reason 1). The edge that reads
       p_x is step 0 of the phases below.
     - 2j + 4
   * - Latency pattern
     - The crossing lies above base = p_x - 3 (25 at most), within three
       stages. The weight alternates between two toggle taps, one on each
       mux and outside the bracket, one code an edge for fourteen edges, the
       first tap for 2, 1, 2 and 3 edges and the second for 2, 1 and 3 in
       turn. The six changes are three upward and three downward. The
       fourteen samples that end at edge 14 + L' are compared with the
       pattern for L' = 1 to 5, and the first match gives L.
     - 14 + L
   * - Stage probes
     - Before L is known, the inner taps base + 2 and base + 1 get the whole
       weight in turn (steps 15 and 17), and the stage between them is swept
       upward from step 18 through codes 2, 4, 6 and 8, one an edge. Each
       read is taken at its step + L once L is known.
     - 17 + L
   * - Fine sweep
     - A probe read that puts the crossing in the stage above (base + 2 read
       early) or below (base + 1 read late) moves the weight there in two
       edges and sweeps that stage through the same four codes, upward or
       downward. The first read on the far side leaves the crossing within
       two codes, and tracking starts on the odd code between them, whose
       first two decisions find the pair.
     - 22 + 2L at most
   * - Tracking
     - Decisions on the majority of samples at L, L + 1 and L + 2 after each
       shift. Lock is asserted on a reversal of two majority decisions, so
       the code has visited two adjacent codes.
     - two decisions, 2L + 4

Up to tap 20 the toggle taps are base - 1 (early, first) and base + 4 (late).
Above it the stages hold two and three cells, and when T is only as long as
the scan the tap base + 4 can lie past T/2 of a crossing just above base. For
p_x of 23 and 26 the late tap is therefore p_x itself, which goes first, and
the early one p_x - 5. A crossing within noise of p_x then makes the pattern
fail, and it is run once more on base - 1 and base + 4, which lie within T/2
of a crossing that high.

At L = 2 each scan read belongs to the next position, so the pattern works on
the bracket one position above the one it toggled around. When its upper
toggle tap read late, the crossing lies in the stage just above p_x, or below
tap 5 when tap 5 read late at step 4, and that stage or bracket is searched.
When the upper tap read early in every one of its samples, or the lower tap
read early in every one of its samples, the pattern is run once more on the
taps one scan position higher (p_x - 1 and p_x + 4) for eight edges, and only
L = 2 is accepted there. Tap 2 counts as early when either of its reads at
steps 3 and 4 is early, so that at L = 2 the scan still sees a crossing
between taps 2 and 5.

4. Lock time
------------

Lock from reset is limited to 1,024 input cycles, 64 lclk cycles. The table
below gives the lock time of the logic bench's cases, in input cycles from
the release of rst_n, at the natural crossing of each corner's parameters.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Case
     - tt
     - slow
     - fast
     - Run
   * - 1.6 GHz, L = 3
     - 711
     - 694
     - 806
     - ``t14_latency_*``
   * - 0.8 GHz, L = 3
     - 711
     - 695
     - 807
     - ``t14_latency_*``
   * - 1.6 GHz, L = 2
     - 855
     - 838
     - 950
     - ``t14_latency_*``
   * - 1.6 GHz, L = 4
     - 759
     - 742
     - 854
     - ``t14_latency_*``
   * - 2 ps rms of detector noise, worst of 24 seeds, L = 3
     - 807
     - 694
     - 902
     - ``t13_noise_*``

The natural crossing is the one that the corner's F gives. F moves with
temperature and supply, so the bench also places the crossing every half code
from tap 2 to tap 29 at 0.8 to 1.6 GHz in steps of 0.1 GHz, 4,842 placements
a run, each locking from reset (``u2_placements_*``). The table below gives
the worst lock time of those runs and the count over 1,024.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Worst
     - Over 1,024
     - Placements off their pair
   * - tt, L = 3
     - 951
     - 0
     - 0
   * - slow, L = 3
     - 920
     - 0
     - 0
   * - fast, L = 3
     - 951
     - 0
     - 0
   * - fast, L = 4
     - 1,015
     - 0
     - 0
   * - fast, L = 2
     - 1,079
     - 59
     - 0
   * - fast, L = 3, 2 ps rms
     - 1,255
     - 10
     - 8

The case ``u2_worst`` puts the crossing just under d(tap 2) + T at the fast
corner and 0.8 GHz (code 258), the deepest that the scan can meet, and locks
in 1,031, 919 and 983 input cycles at L = 2, 3 and 4.

The worst placements are those just above the bottom of a bracket at 0.8 GHz,
whose crossing is met by the last position of the scan and needs a stage
search and a sweep below. The runs at L = 2 and with noise that pass 1,024,
and the eight noisy placements whose codes spread over four codes in the 60
cycles after lock (a majority reversal one code off, which the dead band then
moves), stand as listed misses in ``signoff/pending``. At L = 3 and 4 a
lock after 1,024 input cycles, in ``u2_worst`` or in a placement run, fails
the bench. Each sample of the
latency pattern costs one lclk cycle of lock time, and the pattern's length
is set by the random-early rate of section 6
(``doc/notes/latency_pattern_length.rst``).

5. Tracking, lock and loss of lock
----------------------------------

In lock the code alternates between the two codes of the last reversal. It
leaves them on a net count of eight unanimous outward votes, each inward vote
taking one back and a split outward vote leaving the count as it is. A code
on the detector's threshold splits its samples, and with majority votes
counted it would leave the pair once in 256 visits. After leaving, the code
moves on every decision until the next reversal makes a new pair. Lock stays
asserted through the move that leaves and one more, so a slow drift of
temperature or supply moves the pair one code at a time under lock (case
``drift``, 0.04 ps an lclk cycle for 500 cycles, five codes, no drop of
lock). The third move in a row the same way, counted from the move that
leaves, clears lock, about 10 ps past the pair, and the next reversal sets it
again on its two codes. Lock therefore reads low while the phase error is
larger than the dither, as after a supply step.

The table below gives the crossing stepped by 25 and 60 ps in lock at the
1.6 GHz natural crossing of each corner's parameters (``x9_step_*``, logic
bench of commit 125127b, ``python3 benches/logic.py``, model). Each figure is
the worse of the step up and the step down. The error is measured at the
detector's pins, so at slow it carries the detector's aperture offset of
+8.6 ps. The dead band holds the first eight decisions after a step, so lock
stays high for 36 to 41 lclk cycles at the full error of the step.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure
     - tt
     - slow
     - fast
   * - Largest error at the pins with lock high, 25 ps step (ps)
     - 28.1
     - 35.9
     - 25.3
   * - Largest error at the pins with lock high, 60 ps step (ps)
     - 63.1
     - 70.9
     - 60.3
   * - lclk cycles from the step until lock drops
     - 37 to 41
     - 36 to 41
     - 36 to 41
   * - lclk cycles from the step until lock returns, 25 ps
     - 52 to 61
     - 46 to 51
     - 57 to 61
   * - lclk cycles from the step until lock returns, 60 ps
     - 93 to 96
     - 77 to 81
     - 86 to 102
   * - Largest error at the pins in the 200 cycles after the return (ps)
     - 5.8
     - 13.4
     - 7.5

lost is set when forty moves in a row go the same way, counted from the move
that leaves the pair. Votes held by the dead band are not moves. Forty moves
are at least 108 ps at the smallest fine step of any corner (2.7 ps at fast),
so a period step of 50 / N ps (eight held votes and 17 to 19 moves at fast)
never sets it, at any corner (``doc/notes/lost_count.rst``). lost is a
sticky status bit. It stays set until a 1 is written to its STATUS bit or
CONTROL is written, and tracking goes on, so lock returns at the next
reversal. A detector stuck at 1 or at 0 in lock drops lock after 36 to 41
lclk cycles and sets lost after 225 and 226 (``t11_dead_*``, every corner):
eight held votes, then the move that leaves and two more before lock drops,
and forty moves before lost.

Lock also checks the detector. Over each window of 128 decisions in lock the
logic counts, at each code of the pair, the decisions taken there that point
away from the other code. When both counts reach 26 the health count trips:
the logic sets lost and STATUS bit 15, clears lock and calibrates again from
the reset code, so lock returns only through a calibration that the detector
passes. A working detector puts outward decisions on one code at most,
because a crossing sits nearer one code of the pair or between them, and a
step puts them all on the code it pushes against. A dead detector puts them
on both. The table below gives the rate at which a window trips. The
binomial figure takes 64 decisions at each code and a majority of three
samples outward with probability q. The chain figure follows the window's
128 decisions as a walk between the two codes, in which an outward decision
stays and an inward one moves, so a code's share of the window varies. q is
taken for 2 ps rms of gaussian noise with the crossing midway across each
corner's smallest fine step of the committed parameters.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Detector
     - q
     - Per code
     - Window, binomial
     - Window, chain
   * - Fair coin
     - 0.5
     - 0.95
     - 0.90
     - 0.70
   * - 2 ps rms across a 2.72 ps step (fast, code 69)
     - 0.154
     - 1.1e-6
     - 1.2e-12
     - 7.0e-13
   * - 2 ps rms across a 3.42 ps step (tt, code 139)
     - 0.100
     - 1.4e-10
     - 2.1e-20
     - 1.2e-20
   * - 2 ps rms across a 4.13 ps step (slow, code 199)
     - 0.062
     - 1.9e-15
     - 3.6e-30
     - 2.1e-30

A window lasts 128 decisions of L + 2 edges, about 6.4 us at 1.6 GHz, so a
trip rate of 7e-13 a window is one false calibration in about 100 days at the
fast corner's smallest step, and each costs one calibration of at most 1,024
input cycles. The previous window of 32 decisions (1.6 us) tripped that
detector in 2.7e-5 of its windows at the limit of 7 that the logic used, and
4.5e-4 at a limit of 6 (chain figures), so tens to hundreds of times a
second. With single-sample votes, a test setting of CONTROL,
each sample is a decision and the count is not armed.

The logic bench holds a coin flip in lock for 2,000 lclk cycles over 200
seeds at each corner's parameters (``t11_health_*``). The health count
tripped in 194, 192 and 192 seeds at tt, slow and fast, about three windows
each at the chain's 0.70, every one of them ended in cal_fail, and lock was
high in none of the 246,056 to 253,970 lclk cycles after a trip. The bench
fails a lock after a trip that no scan preceded. A centred detector with
2 ps rms of noise across each corner's smallest fine step held lock for
20,000 lclk cycles in each of 10 seeds with no drop of lock, no lost and no
trip (``x18_noise_*``). The bench prints the totals as ``noise_lock_drops``
and ``noise_lost``, which the project's goals hold at 0.

When a tracking move would leave the line (below code 0 or above tap 29),
the logic clears lock, counts a wrap and restarts the scan through the reset
code (2, 0), held for three cycles so that the samples belong to it again.
lost keeps its value.

6. Dead or random detector
--------------------------

With early stuck at 0 or 1 the scan finds no crossing and ends in cal_fail.
A detector that turns from 1 to 0 during the scan shows a crossing, which the
latency pattern then rejects (``r4_stuck``). With early a fair coin, each of
the three accepted hypotheses matches the fourteen samples with probability
2^-14, and the L = 2 retry is only taken when all six upper-tap or all eight
lower-tap samples read early (2^-6 or 2^-8) and then matches eight samples at
L = 2 only, so about 3 x 2^-14 = 1.8e-4 of resets reach tracking, and most of
those lock within two decisions. The retry on the wide taps above tap 20 gives
a coin a second 14-sample chance, but a coin's scan seldom gets that far.
In the logic bench 1 of 2,000 seeds reached tracking and locked, and none
still held lock 1,000 lclk cycles after it (``t12_coin``, commit 125127b). A
coin that locks is caught by the health count of section 5, which then
calibrates again. A review ran 600,000 coin-flip resets on the logic before
the health count recalibrated and found 181 locks (3.0e-4), above the
estimate of 1.8e-4 above, 97 of them at L = 2.

A healthy detector with 2 ps rms of noise and its crossing 1 ps above a tap
must still calibrate, because the toggle taps lie a stage outside the
bracket. With the crossing 1 ps above taps 11 (a scan position), 12 and 13,
60 of 60 seeds lock and none ends in cal_fail (``u5_noise_tap``).

A failed pattern with no retry due, or a failed retry, sets cal_fail with
reason 3 (detector failed its own test). A match at L' = 1 or 5 sets cal_fail
with reason 2 (latency outside 2 to 4). In both cases the code returns to
(2, 0) and the logic waits for reset or a write of CONTROL. A loop with
L = 5 or 6 ends in cal_fail (``t14_latency_*``); its scan reads each
position one edge late, so the pattern mostly fails as a detector test.

7. Preset start
---------------

With ``preset_enable`` high at the release of reset, the sequence above is
skipped. On the first edge after the reset synchroniser (the third after
rst_n) the code, the idle mux's tap, the tails and the region take the
preset code in one edge, L takes the preset latency clamped to 2 to 4, and
tracking starts. The first decision reads its samples L, L + 1 and L + 2
edges later, so no sample of the reset code is read. From a code in the lock
pair lock comes on the second decision, at edge 13 with L = 3. STATUS bit 14
records the preset start. The loop bench starts its transistor runs this
way from codes that the block benches of the same corner give.
