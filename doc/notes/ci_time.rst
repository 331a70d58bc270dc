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
