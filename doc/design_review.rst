.. ===========================================================================
.. design_review.rst          faults found in the plan, and their cover
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed twice before design work, by reading and arithmetic
only. The first review gave findings R1 to R11 and the second gave cases S1
to S5. Case S6 was found while the loop was built. Each row below gives the failing case, its severity, the fix taken (or
the reason for none) and the test or run that covers it. A cover marked
*pending* does not exist yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A long single-pole stage reaches only part of its swing at 1.6 GHz,
       so the fast-corner span falls below 1.4 ns.
     - high
     - One 45 ps unit cell; long stages chain cells and are tapped at the
       end.
     - Line bench at 1.6 GHz at every corner, with the swing of every cell
       (``line.span_ps``, ``cell_swing_min_mv``). Existing.
   * - R2
     - Jitter and static error were budgeted on the mean fine step, while a
       1.6 GHz lock can sit in a graduated stage with 14 ps steps.
     - high
     - Stages 0 to 19 are single cells; budgets use the largest step there.
     - Steps bench over stages 0 to 19 at every corner (pending); loop bench
       with the lock on the largest step of its stage (pending).
   * - R3
     - A limiting mux regenerates tap edges, so interpolation of long stages
       is far from linear.
     - high
     - Degenerated mux and interpolator pairs, slow interpolator inputs, and
       a summing-node load that follows the region.
     - Steps bench over every code at every corner. Pending.
   * - R4
     - Stale early samples after the stopped feedback fake a crossing at
       start-up.
     - high
     - Seven-cycle start-up that ignores early; the model's detector holds
       its last value while fb is stopped.
     - Logic-bench case with early stuck at 1 and then at 0. Pending (start-up
       logic not built).
   * - R5
     - The scan down applies tap -1, which an unsigned code wraps to 31.
     - medium
     - Both scans saturate at the ends of the line.
     - Logic-bench cases with the crossing at the first and last taps.
       Pending.
   * - R6
     - A random early is declared locked after about 20 cycles.
     - medium
     - cal_fail for a latency outside 2 to 5 or no crossing; lock only after
       two decisions within two adjacent codes.
     - Logic-bench case with a seeded random early. Pending (the lock rule is
       built and tested in ``tests/logic``; cal_fail is not).
   * - R7
     - The level-shifted common mode leaves the c2c window at the crossings.
     - medium
     - Resistive divider of about 0.47 after the follower; c2c benched over
       0.50 to 0.95 V.
     - c2c development runs at both window edges. A signoff row is pending.
   * - R8
     - A carry moves a select and its weight on one edge, a 7.7 ps glitch.
     - medium
     - Two-cycle carry with an assertion.
     - Assertion in the RTL, exercised by carry cases in ``tests/logic``.
       Existing. The fast-corner loop run locks across a carry (codes 29
       and 30, tap 2 to tap 3) with 3.5 ps of deterministic jitter, on the
       schematic. Existing.
   * - R9
     - The detector aligned fb to the receiver output, hiding the receiver
       delay from the host path.
     - medium
     - The replica ends in a copy of the receiver; static error pairs rising
       crossings only.
     - Loop bench (``ckin_to_host_ps`` and ``static_error_ps``). Existing;
       the host-path end lands 5 to 15 ps before ckin over the corners, on
       the schematic.
   * - R10
     - CI time far over its aim, with the loop at the signoff time-out.
     - medium
     - CI budget of 210 CPU-minutes, loop at 15 CPU-minutes a corner.
     - CPU time of the loop bench, printed as ``loop.cpu_minutes``.
       Existing; the loop takes far more than its 15 CPU-minutes and stands
       in ``signoff/pending`` (``loop_run_time``).
   * - R11
     - The lock condition counted mux and interpolator twice, so a computed
       preset sat ten codes from the real lock.
     - low
     - d(k, f) is the line's interpolated point only; F holds the rest.
     - Loop bench prints ``preset_offset_codes``, the distance from the
       settled code to the code computed from the lock condition with the
       block runs' delays. Existing; 0, 1 and 1 codes at tt, slow and fast
       on the schematic.
   * - S1
     - At the slow corner the latency count reads the next half-cycle and
       gives L = 1, so start-up ends in cal_fail.
     - high
     - Ignore early for four cycles after the turn; accept only L of 2 or 3.
       To be built with the N-detector.
     - Logic-bench cases at mid-range frequencies. Pending (not built).
   * - S2
     - A signed static error lets any early feedback pass a maximum-only
       row.
     - high
     - The mean of the folded error is printed as its absolute value, and so
       is the settling error.
     - ``tests/test_loopmeas.py`` (feedback 40 ps early reads 40). Existing.
   * - S3
     - With no dead band a code on the detector's threshold wanders over
       three codes.
     - medium
     - In lock the code alternates only between the two codes of the last
       reversal and leaves them after eight outward votes.
     - Noisy-detector case in ``tests/logic``. Existing.
   * - S4
     - The region switch of the summing-node load adds a delay jump at each
       region boundary that the model does not hold.
     - medium
     - Not fixed yet. The load switches in two steps with the region.
       Splitting it over the fine code is open.
     - Steps bench across the boundaries, and the model's d(k, f). Pending.
   * - S5
     - Five-cell stages are too long to interpolate at the slow corner
       (ratio 3.7 against 2).
     - high
     - At most three cells a stage: 20 single stages, two of two cells and
       eight of three cells, 48 cells in 30 stages.
     - Steps bench over every code. Pending; the line is built to the new
       plan.
   * - S6
     - A 50 ps input phase step reaches the detector through both of its
       inputs, one loop delay apart, so the loop never sees it and the
       settling comparison measures nothing.
     - medium
     - The step that the loop must correct is a step of F or of the input
       period, applied with the model.
     - ``dev/loop_behav.sp`` showed it. The comparison is pending with the
       model (``loop_phase_step``).
