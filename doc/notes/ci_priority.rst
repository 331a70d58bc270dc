.. ===========================================================================
.. ci_priority.rst            model bench stopped by its time-out in CI
.. ===========================================================================

Model bench stopped by its time-out in CI
=========================================

In CI, signoff runs the loop bench at three corners and the model bench at
three corners and two input frequencies at once, about fifteen simulations
on eight cores. The lock-window run of each corner is the longest of them,
so the loop bench starts its settling and correction runs at niceness 5 and
the model bench was set to niceness 10, which gave each lock-window run a
whole core.

In the clean-clone run of that tree, the model bench's block benches then
received about a quarter of a core each while the loop bench ran. The runs
at 1.6 GHz at typical and slow finished in 10 CPU-minutes, but the run at
1.6 GHz at fast and the three runs at 0.8 GHz, whose loop-path bench takes
about 20 CPU-minutes, were stopped by the bench's 40-minute time-out before
they printed a figure.

The model bench now runs at niceness 5, level with the settling and
correction runs, and its time-out is 90 minutes, which covers a 20
CPU-minute run at a quarter of a core. The correction run was later removed
(note "Lock-window run from outside its pair"), and the model bench has since
taken niceness 5 only after its own block benches (note "CI over its
100-minute hold").
