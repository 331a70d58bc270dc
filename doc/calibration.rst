.. ===========================================================================
.. calibration.rst            start-up, scan, latency count and fine search
.. ===========================================================================

Calibration from reset
======================

The logic finds the lock code by itself after reset. It scans the coarse line
upward from tap 2 until the detector turns from early to late, checks the loop
latency on two known code changes around that crossing, finds the stage and
the fine code inside it, and hands over to tracking. The whole sequence runs
on lclk (input / 16) and takes at most 55 lclk cycles at the worst crossing.

1. Moves of the weight
----------------------

The even mux selects one even tap and the odd mux one odd tap, and the ten
thermometer segments split the weight between them. A position is a tap that
carries the whole weight. Moving the weight from one mux to the other is a
weight edge, and re-pointing a mux is a select edge. A mux is only re-pointed
on an edge where its weight is zero before and after, so the weight reaches
another position in two edges (select the idle mux, then move the weight),
and only a tap of the other parity: moves of one or three taps.

The tails are on up to two taps beyond the highest selected tap, so a tail
turns on with the select edge, one lclk cycle before its tap gets weight. The
region pins follow the tap that carries the weight, exactly as for code
(p, 0).

2. Latency
----------

A code applied at lclk edge e is seen in the synchronised early sample used
at edge e + L. The code register, the two synchroniser flops and an analog
path that settles within one lclk cycle give L = 3, and the scan, the stage
search and the fine search are pipelined on that value. The latency count
measures L on a downward and an upward change and must find 3 on both,
otherwise calibration fails its own test. Tracking waits by the measured
count.

3. Sequence
-----------

The table below gives the phases in order, with the edges of the worst
crossing (fast corner, 0.8 GHz, stage 26), counted from the first lclk edge
after the reset synchroniser releases.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Phase
     - Action
     - Worst edges
   * - Reset
     - Code (2, 0): even mux on tap 2 with the whole weight, odd mux idle on
       tap 3, tails on up to tap 5. fb runs at tap 2's delay through reset,
       so the first samples after release already belong to tap 2.
     - 0
   * - Scan
     - Positions 2, 5, 8, ... 29, one move every two edges, samples read
       three edges after the position's edge, two samples a position (one
       for tap 2). A position is class 1 when both samples are 1. The first
       position that is not class 1 after a class-1 position is p_x, the
       last class-1 position is p_low = p_x - 3. A position on the crossing
       reads mixed and ends the scan, because the crossing then lies within
       noise of it. No end by tap 29 is cal_fail.
     - 1 to 19
   * - Latency count, down
     - Weight back to p_x for two edges, then to p_low (edge c). s(c + 1)
       and s(c + 2) must read 0 and s(c + 3) to s(c + 6) must read 1.
     - c = 21, checked at 27
   * - Latency count, up
     - Weight from p_low back to p_x at c + 4. s(c + 5) and s(c + 6) must
       read 1 and s(c + 7) to s(c + 10) must read 0.
     - 25, checked at 31
   * - Stage search
     - Positions p_x - 1 (weight at c + 8) and p_x - 2 (weight at c + 10),
       two samples each. k is the highest of p_low, p_x - 2 and p_x - 1
       that is class 1, and the crossing lies in the stage (k, k + 1).
     - to c + 14
   * - Fine search
     - Inside the stage (k, k + 1), fine codes in steps of two, one weight
       edge a cycle, pipelined on L. The first code that changes class gives
       the crossing between c_a and c_a + 2, and the code is set to c_a + 1.
     - to c + 21
   * - Tracking
     - Decisions on the majority of samples at L, L + 1 and L + 2 after each
       shift. Lock is asserted on a reversal of two consecutive unanimous
       decisions, so the code has visited exactly two adjacent codes.
     - lock at c + 31 = 52

With the first lclk edge up to one cycle after reset and the two-flop reset
synchroniser, lock comes at most 55 lclk cycles (880 input cycles) after
reset at the worst crossing. At 1.6 GHz the scan ends by edge 11 and lock
comes within about 48 lclk cycles (768 input cycles).

4. Failures and retry
---------------------

A failed latency count usually means that p_low or p_x sits within the
detector's noise of the crossing. The logic then scans once more on a grid
moved up one tap (positions 3, 6, ... 27), which keeps every position at
least one tap from that crossing. A second failure, a scan with no crossing,
or a count other than 3 sets cal_fail. The code then returns to (2, 0) and
the logic waits for reset or a write of CONTROL.

5. Tracking, lock and loss of lock
----------------------------------

In lock the code alternates between the two codes of the last reversal and
leaves them only after eight unanimous outward votes in a row. Leaving the
pair clears lock, which is asserted again on the next reversal of two
unanimous decisions. lost is set when sixteen moves in a row go the same way
(votes held by the dead band are not moves), clears lock too, and stays set
until it is cleared through STATUS or calibration restarts.

When a tracking move would leave the line (below code 0 or above tap 29),
the logic clears lock, counts a wrap and restarts the scan through the reset
code (2, 0), held for four cycles so that the samples belong to it again.
lost keeps its value.

6. Dead or random detector
--------------------------

With early stuck at 0 or 1 the scan finds no crossing and ends in cal_fail.
With early a fair coin the two latency checks pass with probability 2^-10,
and lock then needs two unanimous opposite decisions (1/32), about 3e-5 for
each of the two scans. The logic bench runs at least twenty seeds of a
random early, and every one must end in cal_fail with lock never asserted.

7. Preset start
---------------

With ``preset_enable`` high at the release of reset, the sequence above is
skipped. On the first edge after the reset synchroniser (the third after
rst_n) the code, the idle mux's tap, the tails and the region take the
preset code in one edge, L takes the preset latency clamped to 2 to 5, and
tracking starts. The first decision reads its samples L, L + 1 and L + 2
edges later, so no sample of the reset code is read. From a code in the lock
pair lock comes on the second decision, at edge 13 with L = 3. STATUS bit 14
records the preset start. The loop bench starts its transistor runs this
way from codes that the block benches of the same corner give.
