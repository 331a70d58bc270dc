.. ===========================================================================
.. design_review.rst          faults found in the plan, and their cover
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed twice before design work, by reading and arithmetic
only. The first review gave findings R1 to R11 and the second gave cases S1
to S5. Case S6 was found while the loop was built. Each row below gives the
failing case, its severity, the fix taken (or the reason for none) and the
test or run that covers it. A cover marked *pending* does not exist yet and
stands in ``signoff/pending``. Sections 2 to 10 hold the later reviews.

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
     - Steps bench over every code at every corner with mismatch in CI.
       Existing. A loop run with its lock on the largest step of its stage
       is pending (``review_R2``).
   * - R3
     - A limiting mux regenerates tap edges, so interpolation of long stages
       is far from linear.
     - high
     - Degenerated mux and interpolator pairs, slow interpolator inputs, and
       a summing-node load that follows the region.
     - Steps bench over every code at every corner with mismatch in CI.
       Existing.
   * - R4
     - Stale early samples after the stopped feedback fake a crossing at
       start-up.
     - high
     - Seven-cycle start-up that ignores early; the model's detector holds
       its last value while fb is stopped.
     - Logic-bench case with early stuck at 1 and then at 0, from reset
       (``r4_stuck``). Existing.
   * - R5
     - The scan down applies tap -1, which an unsigned code wraps to 31.
     - medium
     - Both scans saturate at the ends of the line.
     - Logic-bench cases with the crossing at taps 0 to 3 and 26 to 29
       (``r5_ends``). Existing.
   * - R6
     - A random early is declared locked after about 20 cycles.
     - medium
     - cal_fail for a latency outside 2 to 5 or no crossing; lock only after
       two decisions within two adjacent codes.
     - Logic-bench case with a random early over twenty seeds, each ending
       in cal_fail and never locking (``r6_coin``). Existing.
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
     - CPU time of each run of the loop bench under a goal (section 2, L5).
       Existing; the runs that miss their goals stand in
       ``signoff/pending``.
   * - R11
     - The lock condition counted mux and interpolator twice, so a computed
       preset sat ten codes from the real lock.
     - low
     - d(k, f) is the line's interpolated point only; F holds the rest.
     - Loop bench prints ``preset_offset_codes``, the lock-window run's mean
       code less the code computed from the lock condition with the block
       runs' delays, under a goal of two codes either way. Existing.
   * - S1
     - At the slow corner the latency count reads the next half-cycle and
       gives L = 1, so start-up ends in cal_fail.
     - high
     - The scan moves three taps a position and stays within T/2 of the
       crossing for every sample it reads. The latency count of that time
       accepted L = 3 only (section 3, C1); the latency pattern that
       replaced it measures L from 2 to 4 (section 7, T14).
     - Logic-bench cases at the slow corner at 1.6 GHz and at typical at
       1.45 GHz, and the sweep from 0.8 to 1.6 GHz. Existing.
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
     - ``dev/loop_behav.sp`` showed it. The loop bench's settling run steps
       the input period by 50 / N ps, and ``loop.settle_error_pct`` compares
       its settling time with the model's on the same step. Existing.


2. Review of the first loop and of the revised plan
---------------------------------------------------

The first loop on transistors was read and run at typical and at five supply
and temperature conditions (findings L1 to L10), and the revised plan was
read once more by arithmetic on its own figures (P1 to P5). The table below
gives each finding with its fix and cover, in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - The region load switches one tap late, so the carry from (19, 9) to
       (20, 0) is a step of about 47.5 ps against a stage mean of 8 ps.
     - high
     - Region from tap 19 and tap 21, with the added load split over the
       thermometer code across the boundary gap.
     - Steps bench over every code and a decode test against the stage
       table. In part: region 01 now adds no load, so the carry into (20, 0)
       steps 7.2 ps at typical (``doc/notes/interp_swing.rst``); the decode
       at tap 21 and the split load are pending (``review_L1_S4``).
   * - L2
     - The loop bench started inside its lock pair, so a random detector
       held lock in 163 of 200 runs of the same schedule.
     - high
     - The logic calibrates itself from reset (``doc/calibration.rst``), and
       the loop bench's lock-window run starts one code outside the pair that
       a short hold on transistors measures.
     - Lock-window run of the loop bench (its first move toward the pair it
       ends in, every move and both decisions after lock following the
       detector's sign) and the logic bench's coin-flip cases. Existing.
   * - L3
     - Power is 82 mW against 60 mW, with the monitor still to come.
     - high
     - Re-plan of the unit tail and the copies.
     - ``loop.power_mw`` at typical under a goal of 50 mW. Existing, with
       the blocks re-sized to the 0.21 mA unit.
   * - L4
     - Line benches read self-heating drift and rise-only edges as delay.
     - medium
     - Block runs read at least 25 ns after power-up and average rising and
       falling edges.
     - The characterisation of the model and loop benches does so, and so
       do the supply and steps benches. The steps bench prints its drift in
       CI, but no goal bounds it (``review_L4``).
   * - L5
     - The loop run cost 60 to 72 CPU-minutes a corner.
     - medium
     - The specification's runs: settling with a behavioural line, mux,
       interpolator and dividers, and two short runs on transistors.
     - Each run's CPU minutes under a goal of 1.5 times its budget.
       Existing; the three transistor runs miss their goals by about two
       and stand in ``signoff/pending`` (``doc/cpu_time.rst``).
   * - L6
     - The flip-flop latch tails saturate at slow and cold.
     - medium
     - Lower base bias for the latch tails.
     - Detector and divider benches at the crossings. The tails meet the
       rule; transient peaks of the switching pairs and a start-up at fast
       and hot are pending (``review_L6``).
   * - L7
     - The summing-node swing collapses in the wide regions.
     - medium
     - A floor on the interpolator's output swing in every region.
     - Steps bench figure under a goal. The floor is met in development
       runs at every corner, and the steps bench prints it in CI; no goal
       bounds it yet (``review_L7``).
   * - L8
     - Cell swing, host-path residual, preset offset and CPU time were
       printed but bounded by nothing.
     - medium
     - Project goals on each.
     - The goals in ``signoff/deskew.toml``. Existing.
   * - L9
     - With the outward limit cut from eight votes to four, every logic case
       still passed.
     - medium
     - A case whose exit falls on exactly the eighth unanimous outward vote.
       Since the net count (section 7, T13), a split sixth vote delays the
       exit by one vote and an inward sixth vote takes two back.
     - Logic bench ``l9_dead_band`` (edges 26, 29 and 42). Existing.
   * - L10
     - The c2c runs on half its current at slow and cold, and the pass
       switches' wells sit on the 1.2 V rail.
     - low
     - c2c bench at slow and cold, wells on vbt.
     - Crossing runs. The wells are on vbt; the c2c tail at slow and cold
       is pending (``review_L10``).
   * - P1
     - The steps bench can't fit its CPU budget.
     - high
     - 15 CPU-minutes a run from a measured run, fewer static MOS in line
       and mux, 6.2 ps steps after a recorded comparison.
     - Steps bench CPU time under a goal. One pair a stage is built and the
       6.25 ps step is recorded (``doc/notes/steps_time_step.rst``); the
       bench takes 23.6 CPU-minutes a run and runs outside CI
       (``deskew:spec:fine_*``).
   * - P2
     - A 50 ps step takes about 32 decisions and sets lost on decisions
       that the dead band holds.
     - high
     - The settling run starts in its pair, and lost counts moves only.
     - Settling run of the loop bench (ends locked with lost never set) and
       the logic bench's period-step case. Existing.
   * - P3
     - A dead detector passes calibration and locks in about a third of
       runs.
     - high
     - The detector is tested on known code changes during calibration,
       else cal_fail; now the latency pattern of section 7, T12.
     - Logic bench, random early over 24 seeds (``r6_coin``) and over 2,000
       (``t12_coin``). Existing.
   * - P4
     - The lock-time budget missed 64 lclk cycles at its own worst case.
     - medium
     - Pipelined scan of three-tap moves, every select and weight edge
       counted. With the latency pattern of section 7 the worst crossing
       misses at L = 2 and 4 (U2).
     - Logic bench at the worst crossing with its lock cycles printed, and
       the model bench at 0.8 GHz at every corner. Existing.
   * - P5
     - The power budget was mis-summed and under-counted the monitor.
     - medium
     - A budget of 20.7 mA, and a goal of 50 mW before the monitor exists.
     - ``loop.power_mw`` under that goal. Existing.

3. Review of the calibration plan
---------------------------------

The plan of the start-up, scan, latency count and fine search was read by
one reviewer with only the specification, the architecture and the plan,
working cases edge by edge. Its findings C1 to C6 were fixed in
``doc/calibration.rst`` before the logic was written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - The pipelined scan reads each sample as belonging to the position
       three edges back. With L = 2, 4 or 5 the classes shift by a
       position, the window's ends get the same parity and the return to
       p_low can't be made; with L = 5 every run ends in cal_fail.
     - high
     - L = 3 is fixed by the register and the two synchroniser flops, and
       the scan is built on it. The latency count measures the count on
       both changes and accepts 3 only, so 2, 4 and 5 end in cal_fail like
       any count outside 2 to 5. A scan that waits for every latency from
       2 to 5 needs four edges a position and misses the 64-cycle budget.
     - Logic bench with an extra latency of one and two cycles in the
       model: cal_fail, never lock. Existing.
   * - C2
     - A scan position on the crossing reads mixed, which the plan treated
       as a widened window or as cal_fail; about 8% of calibrations
       succeeded at 1.5767 GHz at typical with a noisy detector.
     - high
     - A position that is not class 1 after a class-1 position ends the
       scan, a mixed stage position ends the stage search, and a failed
       latency count scans once more on a grid moved up one tap.
     - Logic bench, noisy detector with the crossing on a scan position.
       Existing.
   * - C3
     - The random-detector arithmetic was wrong (lock in about 1e-3 of
       runs, not 3e-4), and lock could be declared on two moves the same
       way.
     - low
     - Two old samples and four new ones on each change, and lock on a
       reversal of two unanimous decisions (about 3e-5 for each scan).
     - Logic bench, random early over twenty seeds. Existing.
   * - C4
     - The tails and the region pins were not scheduled for the scan.
     - low
     - Tails up to two taps beyond the highest selected tap, on with the
       select edge; region from the weighted tap as for (p, 0); assertions
       on both.
     - Assertions in the logic bench. Existing. The tail turn-on against
       one lclk cycle is measured by the characterisation's pin delay.
   * - C5
     - Nothing cleared lock while the code slewed after a step, so lock and
       lost could read 1 together.
     - low
     - Leaving the pair or lost clears lock, and the next reversal of two
       unanimous decisions asserts it again.
     - Logic bench, period-step and lost cases. Existing.
   * - C6
     - The restart after a wrap at the bottom was undefined.
     - low
     - A wrap passes through the reset code (2, 0), held four cycles, and
       lost keeps its value.
     - Logic bench, wrap at both ends. Existing.

4. Review of the preset port
----------------------------

The preset port, which puts a code in place on the first edge after the
reset synchroniser so that the loop bench's transistor runs start four lclk
cycles earlier, was read by one reviewer with only the specification, the
architecture and a description of the change. Its findings Q1 to Q5 were
fixed before the port was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - Q1
     - preset_latency was taken unchecked. With a real latency of 3, a
       preset of 1 reads two samples of the reset code in its first
       decision and the code then cycles over four codes.
     - medium
     - L from the port is clamped to 2 to 5, the window that calibration
       accepts. The benches give the design value 3, which the model's
       latency count measures at every corner.
     - Logic bench, preset case with L pins of 0 and 7 (read back as 2 and
       5). Existing. With L = 2 against a real 3 the model does not lock,
       as the finding says.
   * - Q2
     - A code restored after power-down that has drifted eleven steps locks
       at edge 68, 1088 input cycles, above the lock-time limit.
     - medium
     - The port is for test and benches and is tied low in normal use. The
       lock-time limit holds for a start from reset with the port low.
     - README, section 3.
   * - Q3
     - An assertion exemption keyed on a state or on preset_enable would
       hide a select moving with its weight on later edges.
     - medium
     - No new exemption. The edge checks start on the second edge after the
       synchroniser releases, which already excuses only the preset edge.
       The model's own glitch check reports that edge, and the logic bench
       accepts at most two reports (one a mux) on it and none elsewhere.
     - Logic bench, preset case. Existing.
   * - Q4
     - A release of rst_n inside the setup window of lclk can delay the
       first working edge by one, after pins that were released too soon.
     - low
     - The pins must hold from before the release until lock or cal_fail is
       read.
     - README, section 3.
   * - Q5
     - Nothing tested the port or showed which start ran, so a bench that
       set preset_enable by mistake would report lock without calibration.
     - medium
     - STATUS bit 14 reads 1 after a preset start. Every lock in the logic
       bench with the port low requires it to be 0, and the model bench's
       lock from reset runs with the port low.
     - Logic bench, preset case at the pair, at (25, 4), at (29, 5) clamped
       to (29, 0), and with L out of range; Icarus wrapper bench. Existing.

5. Review of the current plan
-----------------------------

A plan to bring the power under its limit was read by one reviewer with only
the specification, the architecture and the plan. The plan halves the unit
tail current and raises the loads to keep the swing, trims the line's MIM
capacitors to keep the delays, and takes the enable inverters out of the
line and mux cells into the pin cells. The reviewer found the MOS count
(312 to 120 in line and mux) and the arithmetic of the currents sound, and
gave the findings V1 to V5 on the rest. The plan is now built: the unit
tail is 0.21 mA, the inverters sit in the pin cells and the line has one
pass and pull-down a stage (``doc/notes/static_mos.rst``). Where the built
circuit departs from the plan, the note of its block says why
(``doc/notes/interp_swing.rst``, ``doc/notes/line_trim.rst``,
``doc/notes/pd_aperture_resize.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - At the halved tail the output buffer swings 336 mV, under its
       340 mV floor.
     - medium
     - About 950 ohm of emitter resistance in each buffer slice and in its
       replica copy.
     - Built: ten slices of 1.9 kohm load on 950 ohm emitters. outbuf swings
       419, 390 and 444 mV at tt, slow and fast (open-loop path bench,
       schematic, ``doc/notes/receiver_swing_fast.rst``).
   * - V2
     - The tree model drifts against the host tree by more than the 3.2 ps
       of residual room left at slow.
     - medium
     - Trim the tree model's MIM so that it is never slower than the host
       tree.
     - Built: the tree model is 4.7, 2.1 and 5.4 ps faster than the host
       tree at tt, slow and fast (``doc/notes/tree_model_trim.rst``). The
       loop bench's host residual goals cover it.
   * - V3
     - The 0.3 V forward base-collector rule fails in every cascaded pair
       (0.32 V in line cells, 0.42 V in 400 mV blocks), so it cannot be the
       rule for switching pairs.
     - medium
     - 0.3 V for tails, latches and clock pairs; the swing plus 15% for
       switching pairs; measured at fast, hot and 2.375 V.
     - Rule adopted and measured at both low-supply crossings on line,
       interpolator, receiver, replica and flip-flop. The tree's pin driver
       (``doc/notes/pin_driver_vbc.rst``) and the flip-flop's switching
       pairs in transients (``doc/notes/latch_tail_saturation.rst``) stand
       over it and are listed in ``signoff/pending``.
   * - V4
     - The interpolator's region loads were sized by two rules that give
       86 fF and 0 for the same load.
     - medium
     - Take the load from the schematic and size both regions by it.
     - Built: the summing-node time constant was measured by an AC run of
       the schematic, region 01 needs no added load and region 11 holds
       45 fF (``doc/notes/interp_swing.rst``).
   * - V5
     - The fast span margin was overstated: the worst estimate is
       1581 ps, 13% above the 1.4 ns floor, not the figure the plan quoted.
     - low
     - Quote the worst estimate.
     - The re-sized line measures 1606 ps at fast, 14.7% over the floor
       (line bench, schematic); the README quotes it.

6. Review of the CI budget plan
-------------------------------

The plan for the steps bench and the faults (CPU time, section 3), a
re-plan of the CI budget by arithmetic on measured runs, was read by one
reviewer with only the specification, the architecture and the plan. Its
findings B1 to B11 were fixed in the plan, which now states what fits 100
and 120 minutes. None of the plan's options has been built or run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - B1
     - The budget's 99 minutes is 793 over eight, while the faults start
       only after the main runs and the main runs end about 6 minutes
       after their total over eight. On the plan's own figures CI ends at
       about 111 minutes, and 942 CPU-minutes give about 128, not 118.
     - high
     - Wall time is the main runs over eight, plus a launch tail of 6
       minutes, plus a fault tail of 12. 100 minutes then holds main runs
       of 656 CPU-minutes and 120 minutes 816.
     - Arithmetic of the plan. The launch tail will be measured by the
       clean-clone CI with the steps bench, planned and not run.
   * - B2
     - Option 2 needed seed 1 first at every corner. Launched corner by
       corner, the fast chain starts about 49 minutes in and CI ends at
       134 to 142 minutes. The chains run outside the slot count, and a
       steps run that fails early leaves the loop bench without figures.
     - high
     - Options 2 to 4 are dropped. Starting the loop bench's runs from
       another bench would work round signoff's launch order, which no key
       sets. The plan now concludes that the fast chain must itself come
       down by about 30 minutes before the steps bench can enter CI.
     - Arithmetic of the plan (section 3.5 of the CPU-time document).
   * - B3
     - The fast chain takes 9.3 + 78.1 = 87.4 minutes, so the main runs
       as they stand end at 154 and 191 minutes, not 148 and 183, and CI
       at 166 and 203.
     - medium
     - Both rows recomputed. CI as it stands stays over 120 minutes.
     - Arithmetic of the plan.
   * - B4
     - The plan ranked the loop runs 22nd to 24th without quoting the
       launch order, while the specification lists static error and
       jitter ahead of the fine steps.
     - medium
     - The plan quotes the order of the rows of the locked limits file,
       which the runs follow (span, fine_monotonic, fine_uniform,
       supply_ripple, lock_typical and on).
     - Logs of earlier clean-clone signoff runs. Existing.
   * - B5
     - The fast lock-window run asserts lock at 254.1 ns and ends at
       284.1 ns, so the stretch after lock holds one code, and running to
       310 ns would add about 7 minutes to the fast chain.
     - medium
     - None. The window is centred on the lock edge, two lclk cycles
       either side (234.1 to 274.1 ns), with one code of the pair before
       the lock edge and the other after it, so static error and jitter
       are read over both codes. A window ending after lock biased the
       static error (note "CI over its 100-minute hold"), so the run keeps
       its length.
     - Loop bench, lock-window run, whose measurement fails when the run
       ends before 0.9 of the half window after lock. Existing.
   * - B6
     - The factor of 1.6 came from loop runs and was applied to
       single-thread steps runs, its spread of 1.48 to 1.70 moves the
       steps from 453 to 419 to 481, the later items were carried at the
       architecture's figures (about 216 at 1.6), and the 5% for the
       extracted interpolator had no basis.
     - medium
     - The basis and spread are stated for each kind of run, the later
       items are taken at 1.6 times their estimates, and the 5% is marked
       as an estimate with no run behind it.
     - The first CI with the steps bench measures all fifteen runs, and
       the first extracted run measures the 5%. Planned, not run.
   * - B7
     - Two of the specification's four faults were budgeted, and the
       monitor in the lock-window run and the slave line had no line.
     - medium
     - Lines for the logic fault (2, aimed at the logic bench rather than
       at slack), the layout fault with the layout (5), the monitor in the
       three lock-window runs (8) and the slave line (30).
     - Budget of the plan. The logic and layout faults are pending
       (``fault_logic``, ``fault_layout``).
   * - B8
     - With option 11, a model preset that differs by the eight held
       votes moves settling by 400 ns against about 1100 ns at fast
       (36%, over the 20% of model_agreement), and the option was tested
       at tt only.
     - medium
     - The model is preset identically and the option is flagged for
       review.
     - Settling run and model at fast with the preset,
       ``settle_error_pct`` against the present run. Planned, not run.
   * - B9
     - Option 8 read 15 ns after a 10 ns ramp, against 25 ns of settled
       bias for self-heating, undid the 60 ns bias start that slow
       needed, and was tested at slow only.
     - medium
     - The first read stays 25 ns after the bias settles, with the
       bench's check kept, so only the ramp shortens (up to 13 instead of
       38 CPU-minutes).
     - Steps at slow (110 °C) and fast (0 °C), mismatch sample 1, with
       both starts. Planned, not run.
   * - B10
     - Option 1 was tested at tt, where one 625 ps cycle leaves about 5%
       of a change against 9% at slow, and two cycles at every code
       should add 300 cycles, not 318.
     - low
     - Tested at slow. The sweep holds 318 one-cycle states (290 codes
       after (0, 0) and 28 carry cycles), so two cycles at every state
       add 318.
     - Steps at slow, mismatch sample 1, with option 1 and with two
       cycles at every state. Planned, not run.
   * - B11
     - Option 6 (80 steps a cycle against 100) was not flagged for
       review, settling and correction were costed at 5 ps against the
       architecture's 6.2 ps, the supply and lock-window lines sat under
       their estimates, and the line bench prints no CPU time.
     - low
     - Option 6 is flagged for review. 6.2 ps stops in the npn13G2 model,
       so 5 ps is a recorded change and claims no saving. Every budget
       line now stands at its estimate, and the line is costed from its
       wall time.
     - Notes "The settling run stops at 6.2 ps steps" and "Loop run
       stopped at a 6.2 ps step". The missing CPU time stands in
       ``signoff/pending`` (``line_cpu``).

7. Review of the second landing and of the plan revised after it
----------------------------------------------------------------

The calibrated loop was reviewed once it landed, by a clean-clone CI run,
by reading the netlists, logic, model and benches, and by runs of the logic
and model around the real RTL at the three corners (findings T1 to T16). The
revised plan was then read by one fresh reviewer with only the specification
and the plan, by arithmetic (U1 to U5). The table below gives each finding
with its fix and cover. A cover marked *pending* stands in
``signoff/pending`` under the key it names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - The region decode switches a stage late and adds its whole load at
       the carry into (22, 0), 1.85 to 2.18 times the stage mean.
     - high
     - Region from the gap stage, load split over ten segments, thresholds
       from the line's stage table.
     - Pending (``review_L1_S4``, ``deskew:spec:fine_uniform``).
   * - T2
     - The detector's aperture offset moves 12 ps over temperature and its
       dummy's collector loads differ.
     - medium
     - Temperature sweep, matched dummy loads.
     - Pending (``pd_offset_slow``).
   * - T3
     - Mux and interpolator are not ready to draw: 3% summing-node margin
       at slow and flat wire loads.
     - medium
     - 15% margin and floorplan wire loads before the first shape.
     - The steps bench prints the smallest summing-node and mux-bus swings
       of each region at every corner with mismatch in CI; their goals come
       with the margin repair. Pending (``review_L7``, ``review_T5``).
   * - T4
     - Base-collector junctions forward by up to 0.59 V by construction.
     - medium
     - Common-mode drops or lower loads, 0.4 V for switching pairs.
     - Pending (``pin_driver_vbc``, ``review_L6``).
   * - T5
     - The slow corner sits within 1 to 3% of its swing floors.
     - medium
     - More bias-loop gain and 10 to 15% margin at slow.
     - Pending (``review_T5``).
   * - T6
     - Block-bench results are cached and shared between benches.
     - high
     - No cache, each bench runs its own block benches in its own run
       folder and prints their CPU time; the supply bench runs the
       loop-path deck alone (``doc/notes/shared_block_benches.rst``).
     - ``tests/test_characterise.py`` (the loop path alone runs no detector
       deck) and the benches' own logs. Existing.
   * - T7
     - Four goals gate CI on the CPU time of the loop bench's runs, which
       moves 1.2 to 1.7 times with the machine's load, and a met goal left
       on the pending list fails signoff.
     - high
     - The goals and their pending rows are removed. CPU time stays
       printed by every run and is kept in ``doc/cpu_time.rst``.
     - ``signoff/deskew.toml`` holds no CPU goal. Existing.
   * - T8
     - The model bench printed its failed checks and exited 0, so a lock in
       a wrong pair within 1,024 cycles passed lock_time.
     - medium
     - A lock in another pair, a lock that is not held and a run without
       lock give the input cycles that the run went through (at least
       1,664), which fails the row or the goal at 1.2 and 1.45 GHz. Any
       other failed check, an assertion or a model error exits 1
       (``doc/notes/model_unlocked_figure.rst``, section 9).
     - ``tests/test_model_bench.py`` and the planted fault
       ``pd_outputs_crossed`` on lock_time. Existing.
   * - T9
     - The lock-window run ends three edges after lock, so "holds lock"
       cannot fail.
     - high
     - The run starts one code outside the pair that a short hold measures,
       goes on for two decisions after lock, each checked against the
       detector's sign, and measures its figures after lock
       (``doc/notes/loop_window_after_lock.rst``).
     - ``loop.locked`` at every corner in CI (lock-window run), and
       ``tests/test_loop_bench.py``. Existing.
   * - T10
     - The steps bench reads codes before they settle and exits 0 on a
       negative settling margin.
     - high
     - Two cycles at a carry and the code after it, a code held one more
       cycle where its read would come before its settled delay (up to four),
       failure on a negative margin before the sweep
       (``doc/notes/steps_two_cycle_carries.rst``,
       ``doc/notes/steps_slow_probe_settling.rst``,
       ``doc/notes/steps_slow_mismatch.rst``).
     - fine_monotonic and fine_uniform at every corner with five mismatch
       samples in CI, and ``tests/test_steps.py``. At slow, samples 1 and 2
       run to the end and miss fine_monotonic at (28, 10), and sample 3 loses
       output pulses, from the duty error that the line adds
       (``doc/notes/line_duty_growth.rst``); both rows are pending
       (``deskew:spec:fine_monotonic``, ``deskew:spec:fine_uniform``).
   * - T11
     - A detector that dies in lock is never reported.
     - high
     - In lock, outward decisions are counted at each code of the pair
       over 32 decisions, and lost is set when both reach 7
       (``doc/calibration.rst``, section 5).
     - Logic bench ``t11_dead`` (stuck at 1 and 0, lost within 150 lclk
       cycles, measured 126 and 123) and ``t11_health_*`` (coin in lock, 200
       seeds, count printed). Existing.
   * - T12
     - A random early passed calibration in about 1 of 700 resets and
       locked.
     - high
     - A latency pattern of fourteen samples with eight changes, and a
       retry only for L = 2 (``doc/notes/latency_pattern_length.rst``).
     - Logic bench ``t12_coin``, 2,000 seeds, counts printed with no bar
       (1 reaches tracking and locks), and ``r6_coin``. Existing.
   * - T13
     - With 2 ps rms of detector noise 5 of 20 seeds locked after 1,024
       cycles, because lock needed a reversal of unanimous decisions.
     - medium
     - Lock on a reversal of majority decisions.
     - Logic bench ``t13_noise_*``, 24 seeds at each corner's parameters,
       judged against 1,024 (worst 902 at fast). Existing.
   * - T14
     - The latency count never set the wait, and a loop one cycle slower
       ended in cal_fail.
     - high
     - L measured from 2 to 4 by the latency pattern, every later read and
       the tracking wait on it (``doc/notes/latency_count.rst``).
     - Logic bench ``t14_latency_*``, L = 2, 3 and 4 at 0.8 and 1.6 GHz at
       each corner's parameters, L = 5 and 6 ending in cal_fail. Existing.
   * - T15
     - The spacing assertion used the logic's own latency and could not
       catch a wrong one.
     - medium
     - The check takes L from the bench (``+loop_latency`` or the bench's
       own write) and fails a vote whose first sample comes sooner than L
       after the last shift, or any vote when no L was given.
     - ``tests/logic`` cases ``checks_spacing`` and ``checks_no_latency``,
       and the planted fault ``tracker_waits_short`` on logic_bench.
       Existing.
   * - T16
     - The longest loop run started behind the line and supply runs.
     - medium
     - The locked limits list the closed-loop rows first, and the project
       copy equals them.
     - The launch order of the clean-clone CI runs: the loop bench's three
       corners started first, with the steps samples filling the other
       slots, then supply, line, model, logic and c2c. Existing.
   * - U1
     - A health count of all outward decisions trips on a genuine step and
       on a healthy crossing that sits on one code.
     - high
     - Counts kept at each code of the pair, both must reach the limit.
     - Logic bench ``step_*`` (period step, lost never set), ``noise_grid``
       (crossing on a code, 3 ps rms) and ``t11_health_*`` (24 centred
       seeds, none lost). Existing.
   * - U2
     - At L = 4 the plan's rows give 71 to 80 lclk cycles, and the scan
       cannot be pipelined on an L it has not measured.
     - high
     - The scan is paced and read for L of 3 and 4, L = 2 is corrected by
       the pattern, and every later read is pipelined on the measured L.
     - Logic bench ``u2_worst`` at the fast corner and 0.8 GHz, printed at
       each L (919 and 983 input cycles at L = 3 and 4, 1,031 at L = 2, a
       listed miss, ``worst_crossing_lock``), and the placement sweeps of
       section 8, W1. Existing.
   * - U3
     - The CI budget divided quiet CPU time by eight.
     - medium
     - Budget at the measured load factor of 1.14 to 1.22.
     - Clean-clone CI of every bench and fault in 65 minutes
       (``doc/cpu_time.rst``, section 4); the steps runs over their line are
       pending (``ci_budget``).
   * - U4
     - A lock-window run can start inside its own pair when the preset is
       two codes off.
     - medium
     - A short hold at the computed code measures the pair first, and the
       approach is judged against the pair the run ends in.
     - Lock-window run of the loop bench at every corner in CI. Existing.
   * - U5
     - A latency test at taps k and k + 1 fails a healthy noisy detector
       whose crossing sits 1 ps above tap k.
     - medium
     - The toggle taps lie a stage outside the three-stage bracket (above
       tap 20, p_x and p_x - 5, section 8, W2).
     - Logic bench ``u5_noise_tap``, 2 ps rms, crossing 1 ps above taps
       11, 12 and 13, 20 seeds each, cal_fail counted (0 of 60). Existing.

8. Review of the latency pattern
--------------------------------

The calibration above (latency pattern, speculative probes, L = 2 retry,
majority lock, net dead band and health count) replaced the plan's latency
count, so it was read by one fresh reviewer with only the specification, the
plan's sections on logic and model, ``doc/calibration.rst`` and the RTL. The
reviewer ran the Verilator logic bench in its own copy, with its own cases
that placed the crossing every 0.1 code at 0.8 to 1.6 GHz at the three
corners' parameters, at L = 2 to 4, with and without 2 ps rms of detector
noise, stepped the period from lock, and synthesised the logic with both
Yosys front ends. Its findings W1 to W7 are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - A crossing just above the bottom of the bracket locks in 1,031 input
       cycles at L = 3 and 1,095 at L = 4 (fast, 0.8 GHz, code 230.5), with
       2 ps rms of noise up to 1,126 at 1.6 GHz.
     - high
     - Sweeps of two codes an edge, tracking from the odd code between
       (``doc/notes/bracket_sweep.rst``).
     - Logic bench ``u2_placements_*``: worst 951 at L = 3 and 1,015 at
       L = 4 over 4,842 placements a corner. With 2 ps rms at fast, 10
       placements pass 1,024 (worst 1,255), a listed miss
       (``noise_placement_lock``).
   * - W2
     - The upper toggle tap lies past T/2 of a crossing just above tap 20,
       and calibration fails for good (fast 1.35 to 1.44 GHz, typical 1.10
       to 1.16 GHz, slow 0.90 to 0.92 GHz).
     - high
     - Above tap 20 the late toggle tap is p_x, with a retry on the wide
       taps when p_x lies within noise of the crossing
       (``doc/notes/toggle_half_period.rst``).
     - Logic bench ``u2_placements_*``: no placement fails to lock at L = 3
       or 4 at any corner's parameters. Existing.
   * - W3
     - A 50 ps step of the lock point sets lost at fast in 15 to 27 of 500
       placements, because sixteen fine steps there cover 55.3 ps and the
       move inside the pair counted.
     - medium
     - lost on twenty moves counted from the move that leaves the pair,
       and the health window restarted on a new pair
       (``doc/notes/lost_count.rst``).
     - Logic bench ``p2_steps_*`` (1,566 steps at fast and at slow, none sets
       lost) and ``lost`` (twenty moves). Existing.
   * - W4
     - At L = 2, 2 ps rms of noise near the upper toggle tap fails
       calibration in 19 of 20 seeds (tt, 1.6 GHz, code 120.2).
     - medium
     - The L = 2 retry is also taken when every lower-tap sample read
       early, at a coin chance of 2^-8 for the retry.
     - The reviewer's case was not added to the bench. L = 2 needs a loop
       faster than the two synchroniser flops and the code register allow,
       and stands as a bench case only (``t14_latency_*``,
       ``u2_placements_l2``).
   * - W5
     - At L = 2 the scan passes a crossing between taps 2 and 5 and locks one
       period deeper (slow, 1.6 GHz, code 75.5).
     - medium
     - Tap 2 counts as early on either of its reads at steps 3 and 4, and
       tap 5's read at step 4 sets the bracket at L = 2. With tap 8 past T/2
       the deeper crossing is still taken.
     - Logic bench ``u2_placements_l2``: no placement off a crossing at the
       fast parameters; at slow 37 of 4,842 placements lock one period
       deeper (development run, not in the bench).
   * - W6
     - With single-sample votes (a CONTROL setting) a healthy 2 ps rms
       detector trips the health count in 12 of 3,253 windows at fast.
     - low
     - The count is not armed for single-sample votes.
     - None in the bench; read in the RTL.
   * - W7
     - The stock flow's default front end (read_verilog -sv) rejects
       ``return`` in the sequencer's functions.
     - low
     - None in the RTL: the flow will use the slang front end, which reads
       the logic with no error.
     - Pending with the flow (``deskew:spec:flow_*``).

9. Review of the model bench's verdict on a lock elsewhere
----------------------------------------------------------

The model bench reports a lock in another pair as a figure, and the detector
bench measures the polarity of early, so that a circuit slip can fail
lock_time as a row (``doc/notes/model_unlocked_figure.rst``). The first form
of that change was read by one fresh reviewer with only the specification,
the plan, the review findings and the change. The reviewer ran the Verilator
model on edited parameter files and the measurement on 400 synthetic coin-flip
sweeps. Its findings V1 to V6 are below, with the covers of the form that
stands now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - A lock in a wrong pair at 1.2 GHz became a comment, the bench exited
       0, and no row read that figure, so T8's case passed again.
     - high
     - The runs at 1.2 and 1.45 GHz stand under project rows with goals of
       1,024 input cycles.
     - ``signoff/deskew.toml`` goals ``spec.lock_time_1p2ghz`` and
       ``spec.lock_time_1p45ghz``. Existing.
   * - V2
     - A run that never locks or drops lock still exited 1, because the
       text pattern could not match the testbench's messages, so a fault of
       that kind would count as a crash.
     - medium
     - The testbench prints the outcome (locked, held, pair, input cycles
       run) as figures for the model bench, and no text is matched.
     - ``tests/test_model_bench.py`` (another pair, a pair one code off, a
       spread pair, lock not held, no lock, a missing figure). Existing.
   * - V3
     - The figure 320,000 was printed as the cycles simulated, while the run
       lasted about 2,400.
     - medium
     - The figure is the input cycles that the run went through.
     - ``tests/test_model_bench.py``, and a run too short to fail the row
       fails the bench. Existing.
   * - V4
     - A spread pair in the right place was renamed a lock elsewhere.
     - low
     - None: a spread pair has not locked in its pair, and the comment now
       names the codes that it held.
     - ``tests/test_model_bench.py`` (codes 121 to 123). Existing.
   * - V5
     - With the polarity read, a coin-flip early passed the detector bench
       in 63 of 400 sweeps against 29 before.
     - low
     - early may change at most three times across a sweep.
     - ``tests/test_characterise.py`` (40 coin-flip seeds fail, one chatter
       passes). Existing.
   * - V6
     - No test drove the lock-elsewhere paths with the binary's real output,
       and the plan still says the bench fails on any failed model check.
     - medium
     - Tests feed the outcome figures that the testbench prints. The plan's
       words stand, because every failed check of the logic, an assertion
       or a model error still fails the bench, and a lock elsewhere now fails
       the row.
     - ``tests/test_model_bench.py``; the planted fault
       ``pd_outputs_crossed`` on lock_time in CI. Existing.

10. Review of the third landing and of the plan revised after it
----------------------------------------------------------------

The third landing was run from a clean clone and read by three reviewers
side by side (benches, measurement code, logic checks, CI and pending list;
line, mux and interpolator, with three line-duty runs at slow on changed
cells; the logic and model on held-out cases, about 600,000 logic runs). A
fresh reviewer then read the revised plan by arithmetic. Findings X1 to X14
and X17 to X19 are below. X15 and X16 set the stage table of the settled
line and are covered with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - X1
     - The logic's checks print "check error:" lines inside the transistor
       runs, but no run read them, so a shift closer than L or a move of two
       codes on transistors still gave locked = 1.
     - high
     - Every run that co-simulates the logic (hold, lock-window, settling,
       and the long loop run) counts those lines in its ngspice log, where
       the Icarus output lands, and any line fails that run. The loop bench
       prints each run's count and the total as figures.
     - ``tests/test_loopmeas.py`` (a drawn log with one line fails, a clean
       one passes, a missing log fails), ``tests/test_loop_bench.py`` and
       ``tests/test_settle.py``, and a d_cosim probe deck whose check lines
       reach the log (``tests/cases/cosim_probe.sp``). Existing.
   * - X2
     - Both decisions after lock at typical read inside the detector's
       0.25 ps resolution and passed as following it.
     - low
     - None: the approach's moves from two codes outside are resolved and
       show the sign, and a lock on a code within the resolution is a
       correct lock.
     - ``loop.window_unresolved`` and ``window_after_lock_unresolved``,
       printed. Existing.
   * - X3
     - The steps probe and the line duty bench could start from a ramp
       without saying so, while the sweep printed operating_point = 1.
     - medium
     - Both read the start from the ngspice log of each run and print it
       (``probe_operating_point``, and ``operating_point`` of the line duty
       run); a log that shows neither start fails the run.
     - ``tests/test_steps.py`` and ``tests/test_line_duty.py`` (each start,
       a missing, garbled or doubled log). Existing.
   * - X4
     - The worst-crossing and placement cases used a listed miss at every
       L, so a lock past 1,024 input cycles at the loop's own latency
       passed.
     - high
     - A lock past 1,024 input cycles fails the logic bench at L = 3 and 4;
       only L = 2 and the noisy placements stay listed misses, whose
       reasons stand in ``signoff/pending``.
     - ``u2_worst``, ``u2_placements_*`` and the planted fault
       ``tracker_waits_short`` on ``logic_bench``. Existing.
   * - X5
     - README and notes described a lock-window run that starts one code
       outside its pair, said that runs since made were never made, used a
       superseded lock plot and cited "a clean clone" for figures of three
       landings.
     - medium
     - Text matched to the code, the lock plot redrawn from the loop bench
       of the tree it describes, and every results table names its commit
       and command.
     - None beyond reading; a reader's check at each landing.
   * - X6
     - The line's single-pole cells grow a duty error 5.2 times to tap 29
       at slow, and with mismatch the last fine step falls and one sample
       loses pulses.
     - high
     - The settled line of architecture section 1, with its stage table
       set from a sweep and reviewed. Not built yet.
     - Pending: ``fine_monotonic``, ``line_edges``.
   * - X7
     - The region-11 summing node settles only to its 150 mV floor at
       slow, with 37 to 52 ps of interpolation margin.
     - medium
     - Comes with the settled line, whose three-cell spacing and region
       load shrink.
     - Pending: ``review_L7``.
   * - X8
     - The next majority reversal set lock again after the health count
       had set lost; under a coin-flip detector lock read high 97.5% of the
       time.
     - high
     - A tripped health count sets lost, clears lock and calibrates again,
       so lock returns only through a calibration; STATUS bit 15 marks a
       lost from the health count (``doc/notes/lock_flag.rst``).
     - ``t11_health_*`` at every corner's parameters (200 seeds, 2,000
       lclk cycles; a lock after a trip with no scan fails) and
       ``t11_dead_*``. Existing.
   * - X9
     - Lock stayed high for 91 to 103 lclk cycles at 65 ps of error during a
       60 ps step.
     - medium
     - The third move in a row the same way clears lock and the next
       reversal sets it again. The dead band still holds eight decisions
       after a step, about 40 lclk cycles at the step's full error.
     - ``x9_step_*`` (25 and 60 ps each way at every corner's parameters,
       largest error with lock high and cycles to drop and return printed;
       lock must drop and return with lost clear) and ``drift``. Existing.
   * - X10
     - A coin-flip detector locks from reset 3.0e-4 of the time against the
       plan's 3.8e-6.
     - medium
     - The documents take the measured rate; a coin that locks is caught by
       the health count and calibrates again. No bar of zero is set.
     - ``t12_coin`` (2,000 seeds; counts that reach tracking, lock, and
       hold lock 1,000 lclk cycles later, printed). Existing.
   * - X11
     - The plan said lost after sixteen moves and L from 2 to 5, the logic
       twenty moves and 2 to 4.
     - low
     - The plan was fixed, and lost now takes the plan's forty moves.
     - ``lost`` (forty moves from leaving the pair) and ``t14_latency_*``
       (L = 5 and 6 end in cal_fail). Existing.
   * - X12
     - The development decks under ``dev/`` named the kit by its install
       path.
     - low
     - The corner headers name the kit's libraries alone, and the start-up
       file takes the models and the source path from PDK_ROOT.
     - The development runs of ``make loop``, which read them. Existing.
   * - X13
     - The benches are Python programs that write their decks, which a
       designer can't read as a deck.
     - medium
     - None in this round; a bench that later work touches moves its
       stimulus into its deck.
     - Pending: ``review_X13``.
   * - X14
     - A detector that toggles on its own at the dither rate holds lock.
     - low
     - None in the logic, because counting can't tell it from a locked
       detector; the phase-error monitor sees the real error at the pins.
     - Pending: ``monitor``.
   * - X17
     - A health count over 32 decisions trips a healthy detector with 2 ps
       rms of noise at the smallest step tens of times a second, and a trip
       now calibrates again.
     - high
     - 128 decisions with a threshold of 26 at each code: about 7e-13 of
       windows for that detector and 0.70 for a coin (chain figures,
       ``doc/calibration.rst``, section 5).
     - ``x18_noise_*`` (10 seeds of 20,000 lclk cycles across each corner's
       smallest step) under the goals ``spec.noise_lock_drops`` and
       ``spec.noise_lost`` of 0, and ``t11_health_*``. Existing.
   * - X18
     - Twenty moves to lost were sized on the old fine step: a 50 ps period
       step at fast takes 17 to 19 moves, and a 60 ps step set lost at fast
       only.
     - medium
     - Forty moves, at least 108 ps at the smallest step
       (``doc/notes/lost_count.rst``).
     - ``lost``, ``p2_steps_*``, ``step_*``, ``x9_step_*`` and the settling
       run's lost-never-set condition. Existing.
   * - X19
     - A noiseless lock-window run can hold one code through the window
       after lock, so its jitter (0.91 ps at typical) holds no move of the
       dither.
     - medium
     - Where the window after lock held one code, ``dj_pp_ps`` adds the
       delay step to the pair's other code, from the block benches of the
       same run, to the window's peak-to-peak; the parts are printed.
     - ``tests/test_loopmeas.py`` (a known step on a known window, either
       code held, both codes held, a garbled parameter file) and
       ``loop.dj_pp_ps`` at every corner. Existing.
