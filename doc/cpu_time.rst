.. ===========================================================================
.. cpu_time.rst               CPU time of the benches against the budget
.. ===========================================================================

CPU time
========

1. Budget and measured runs
---------------------------

The architecture budgets 710 CPU-minutes for the whole of CI, about 89
minutes on eight cores. The table below sets the measured CPU time of each
run beside its budget. The measured figures come from development runs of
the same benches outside signoff, on the schematic, while six to eight other
simulations shared the eight cores, which raises the CPU time of each run
against a quiet machine.

.. list-table::
   :header-rows: 1
   :widths: 34 14 34 18

   * - Run
     - Budget
     - Measured
     - Goal
   * - Block benches of the loop bench, each corner
     - 8
     - 6.7 (tt, ``benches/loop.py``), 9.0 (slow) and 10.8 (fast)
       (``make params``); at fast on a quiet machine 9.09, and 7.52 with the
       enable inverters in the pin cells (``benches/characterise.py``,
       ``doc/notes/static_mos.rst``)
     - 12
   * - Settling run, each corner
     - 20
     - 55.1 at 5 ps (tt, ``benches/settle.py``); 79.7 at 3.125 ps (tt,
       ``benches/loop.py``)
     - 30
   * - Correction run, each corner
     - 15
     - 48.1, 45.6 and 55.8 at 5 ps (tt, slow, fast); 77.2 at 3.1 ps (tt,
       ``benches/loop.py``)
     - 22.5
   * - Lock-window run, each corner
     - 30
     - 84.6 at 3.1 ps (tt, ``benches/loop.py``)
     - 45
   * - Model bench, block benches and model at 1.6 GHz
     - 6
     - 6.7 to 10.8, as the loop's block benches; the model bench now reads
       the block benches of the loop bench's run at its corner, or runs them
       for it (``doc/notes/ci_time.rst``)
     -
   * - Model bench, block benches and model at 0.8 GHz
     - 6
     - 17.9 (slow) and 21.7 (fast) with block benches at 0.8 GHz
       (``benches/model.py``); the block benches now run at 1.6 GHz, as
       for the 1.6 GHz point
     -
   * - Logic bench with the reset test
     - with the build and tests, 10
     - 0.04 (``benches/logic.py``)
     -
   * - Steps bench, each corner and sample
     - 15
     - 22.7 at tt without mismatch and 23.6 at tt with one mismatch sample
       (6.25 ps, 4.4 to 5.4 CPU-seconds a simulated ns, development runs of
       ``benches/steps.py``, schematic); 39.3 at 3.125 ps. The bench runs
       outside CI (``make steps``), because fifteen runs would take about
       350 CPU-minutes beside the loop bench's 470.
     -
   * - Supply bench, each corner
     - 8
     - 10.3, 12.9 and 10.2 at tt, slow and fast (80 ns at 6.25 ps,
       ``benches/supply.py`` on the cells before the last re-size, schematic),
       with the block benches read from the shared run of the corner
     -
   * - c2c bench, each corner
     -
     - under 1.1 at tt, slow and fast (``benches/c2c.sp``, ten converters
       side by side)
     -

The three transistor runs of the loop bench miss their goals by a factor of
about two. A decision takes five lclk cycles (50 ns), and each run must
first ramp the rails and wait for the bias and the divider (lclk starts at
33 to 47 ns). Before the preset port, each run then loaded its code through
the registers in about 60 ns more, so the correction run simulated 218 ns
and the lock-window run about 240 ns. With the preset port the code is in
place on the third lclk edge, the correction run simulates 178 ns and the
lock-window run locks at 160 ns at typical (``doc/notes/ci_time.rst``). At
3.1 ps the whole transistor loop costs about 19 CPU-seconds per simulated
ns, and at 5 ps about 13. The attempts to shorten these runs are recorded in
the notes on the time step of the loop and of the settling run, on the
start from preset bias voltages and on the CI time, and the goals stand in
``signoff/pending``.

A ``signoff sim`` of the loop bench at typical with the preset port, on an
otherwise quiet machine, gave the CPU-minutes below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - CPU-minutes
     - Simulated
   * - Block benches, side by side
     - 9.0
     - loop path and detector
   * - Settling (5 ps)
     - 45.0
     - 1188 ns
   * - Correction (5 ps)
     - 38.1
     - 178 ns
   * - Lock window (3.1 ps)
     - 58.7
     - 190 ns

2. Whole of CI
--------------

From the runs above, one signoff run takes about 3 x (9 + 55 + 50 + 85) =
600 CPU-minutes in the loop bench, about 85 in the model bench and 20 in
the line bench, or about 700 CPU-minutes with the build and tests. That is
close to the 710 budgeted for the finished specification, with the steps,
supply, monitor, flow and drawn-block benches still to come. Each closing
note gives the clean-clone wall time of CI.

In the clean-clone signoff run of the tree with the priorities of
``doc/notes/ci_priority.rst`` before their correction, the loop bench took
the CPU-minutes below, and CI took 94 minutes from start to verdict on
eight cores. Four of the six model-bench runs were stopped by their
time-out in that run, so a whole run takes longer by about 60 CPU-minutes.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - tt
     - slow
     - fast
   * - Block benches
     - 10.0
     - 9.8
     - 11.8
   * - Settling (5 ps)
     - 49.8
     - 47.2
     - 62.8
   * - Correction (5 ps)
     - 49.3
     - 46.7
     - 57.2
   * - Lock window (3.1 ps)
     - 76.8
     - 71.7
     - 77.7

In the clean-clone run of the tree with the preset port, with the model
bench's block benches at 1.6 GHz, CI took 99 minutes from start to verdict
on eight cores (SIGNOFF OPEN), and the runs took the CPU-minutes below.
The model bench took 11.0 to 13.2 CPU-minutes at each of its six points and
the logic bench 0.04. The line bench prints no CPU time (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - tt
     - slow
     - fast
   * - Block benches
     - 11.6
     - 11.0
     - 13.6
   * - Settling (5 ps)
     - 55.6
     - 53.4
     - 65.6
   * - Correction (5 ps)
     - 47.7
     - 44.8
     - 53.4
   * - Lock window (3.1 ps)
     - 74.6
     - 69.2
     - 78.3

In the clean-clone run of the tree with the block benches run once a corner
and the enable inverters in the pin cells, CI took 85 minutes from start to
verdict on eight cores (SIGNOFF OPEN), and the runs took the CPU-minutes
below. The typical corner's block benches ran for a model-bench point and
the loop bench read them; the slow and fast ones ran for the loop bench and
both model-bench points read them. The model bench then took 0.00 CPU-minutes
at each point that read them, 9.68 at the point that ran them, and the logic
bench 0.04 (``doc/notes/ci_time.rst``).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - tt
     - slow
     - fast
   * - Block benches
     - 9.69
     - 9.35
     - 11.12
   * - Settling (5 ps)
     - 52.6
     - 50.4
     - 64.1
   * - Correction (5 ps)
     - 37.8
     - 34.7
     - 43.1
   * - Lock window (3.1 ps)
     - 57.9
     - 56.5
     - 61.7

In the clean-clone run of the tree with the blocks re-sized to the 0.21 mA
unit, CI took 91 minutes from start to verdict on eight cores and ended
SIGNOFF FAIL (``doc/notes/fast_window_pair.rst``,
``doc/notes/period_step_order.rst``). For its first 30 minutes a development
lock-window run at typical and two supply runs shared the machine. The loop
bench took the CPU-minutes below. The settling and correction runs cost 10 to
30% less than before, with the lighter replica and detector. The lock-window
run at fast took 78.1, because its lock came at 254 ns instead of about 165.
The supply bench took 16.0 and 11.5 CPU-minutes at tt and fast, and the c2c
bench about a minute a corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - tt
     - slow
     - fast
   * - Block benches
     - 9.29
     - 9.14
     - 10.82
   * - Settling (5 ps)
     - 40.9
     - 35.8
     - 45.2
   * - Correction (5 ps)
     - 32.1
     - 30.9
     - 36.8
   * - Lock window (3.1 ps)
     - 52.8
     - 50.0
     - 78.1
