.. ===========================================================================
.. self_heating_skew.rst      rise and fall skew after a DC start
.. ===========================================================================

Rise and fall skew after a DC start
===================================

Line benches started from the operating point showed rise and fall delays
that differed by up to 15 ps at tap 29 after 16 ns (schematic, line runs at
the typical corner). The HBTs heat with a time constant of about 5 ns once
the clock starts switching them, so the first nanoseconds of a run are not
settled. The line, steps and supply benches take the mean of rise and fall and
read from 25 ns after power-up. The supply bench needs no run without ripple,
because the drift left after 25 ns is under 1% of its figure
(``doc/notes/supply_drift.rst``). A line bench with ``.tran 1p`` also
stopped at its first time point with a time step too small, and runs with
``.tran 5p``.
