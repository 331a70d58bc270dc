.. ===========================================================================
.. ci_time.rst                CI over its 100-minute hold
.. ===========================================================================

CI over its 100-minute hold
===========================

The clean-clone run of CI on the tree with the model bench at niceness 5
(``doc/notes/ci_priority.rst``) ended after 110 minutes on eight cores,
against the project's hold of 100. Every model-bench point now printed its
figure, but the extra simulations raised the CPU time of every other run by
10 to 15% against the run before, as about fifteen ngspice runs shared the
eight cores. The loop bench's chain at each corner, block benches and then
the lock-window run, set the wall time.

The run printed the range over the three corners for each run of the loop
bench, as the table below gives.

==============================  ===============  ================
Run                             CPU-minutes      Largest at
==============================  ===============  ================
Block benches                   11.5 to 13.6     fast
Settling run (5 ps)             54.4 to 69.0     fast
Correction run (5 ps)           52.0 to 64.1     fast
Lock-window run (3.1 ps)        79.9 to 86.2     tt
==============================  ===============  ================

Three changes shorten that chain and the whole run:

* The logic has a preset port (README, section 3). The transistor runs
  start from their code on the third lclk edge instead of the seventh,
  where the register host took two edges to write and the glitch-free load
  four more. Each transistor run loses about 40 ns, and the settling run
  takes its step four lclk cycles earlier.
* The two block benches run side by side, one ngspice thread each, so the
  transistor runs start about a minute and a half sooner.
* The model bench runs its block benches at 1.6 GHz at every input
  frequency, which saves about 10 CPU-minutes at each 0.8 GHz point
  (``doc/notes/model_char_frequency.rst``).

With the first two, a ``signoff sim`` of the loop bench at typical on a quiet machine
gave 9.0, 45.0, 38.1 and 58.7 CPU-minutes for the block benches and the
settling, correction and lock-window runs, with lock at 159.9 ns instead of
199.9 ns and every figure of the lock window within 0.05 ps of the run
before.

A third change was tried and dropped. Ending the lock-window run two lclk
edges after lock, with the window moved to 2.5 cycles before the lock edge
and 1.5 after it, would save about 10 ns of simulation. Read on the waves of
that typical run cut at the earlier end, the window then held three lclk
cycles of one code of the pair and one of the other, and the static error
read 1.30 ps against 0.73 ps for the window centred on the lock edge. The
window therefore stays centred, two lclk cycles either side.

The clean-clone run of CI with all three changes took 99 minutes, 11 fewer
than before, with the fast corner's settling run last to end. The loop
bench's runs still take 1.5 to 2.5 times their CPU goals (``doc/cpu_time.rst``).

A met goal on the pending list
------------------------------

The CI run of the tree above, on another machine, printed 9.89 to 11.97
CPU-minutes for the block benches, so their goal of 12 was met while
``signoff/pending`` still listed it, and signoff failed on that row. The same
tree had given 13.6 at fast in the clean-clone run here. The figure sat on
the goal because the runs cost 1.3 to 1.5 times their quiet CPU time in CI.

Copies of the detector bench (``char_pd.sp`` at typical, 1.6 GHz, schematic)
run side by side on this machine show where that factor comes from:

==========================  ======================
Copies at once              CPU seconds each
==========================  ======================
1                           59.7
6                           89.5 to 94.5
9                           89.2 to 92.8
13                          98.3 to 101.7
==========================  ======================

The cost rises by half as soon as most cores are busy, and by a tenth more
with more runs than cores. Two changes take the block benches off the goal:

* The block benches run once a corner. The loop bench and both model-bench
  points of a corner ask for the same runs at 1.6 GHz, and
  ``characterise.shared_characterise`` runs them for the first to ask, under
  a lock on a folder in ``build/block_benches`` named by the corner and a
  digest of all that bears on them (the header and cells without comments
  and the row's fin, the levels, the kit cells, the decks, the scripts, the
  step and the environment). The others wait and read the parameters and the
  CPU time of that run, which is what the loop bench prints. In the first
  minutes of CI, 9 simulations instead of 13 share the cores, and the six
  model-bench runs of about 11 CPU-minutes each are gone. The model bench
  runs its block benches at the loop bench's priority, as the loop bench may
  wait for them, and lowers its priority only after them.
* The enable inverters of line and mux moved into the pin cells, which cuts
  the block benches at fast from 9.09 to 7.52 CPU-minutes on a quiet machine
  (``doc/notes/static_mos.rst``).

The first clean-clone run with both changes stopped in the loop-path bench
at slow, whose operating point failed once the inverters had moved
(``doc/notes/char_operating_point.rst``), and was ended. With the bench
started from the bias cell's operating point, the clean-clone run of CI took
85 minutes on eight cores, 14 fewer than before, and printed 9.69, 9.35 and
11.12 CPU-minutes for the block benches at tt, slow and fast, under their
goal of 12. The correction and lock-window runs took 18 to 23% less CPU
time than in the run before and the settling run, whose line is
behavioural, 2 to 6% less (``doc/cpu_time.rst``). Against the run before,
the span moved by 1.1 ps at most (slow), the static error by 0.06 ps, the
jitter by 0.002 ps, the host residual by 0.06 ps and the cell swings by
0.05 mV, and every code, lock time and cycle count was the same.

The block benches are no longer shared. Every bench now runs its own (note
"Block benches shared between benches"), and CPU time gates no run (CPU
time, section 1).
