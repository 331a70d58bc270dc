.. ===========================================================================
.. self_heating_skew.rst      rise and fall skew after a DC start
.. ===========================================================================

Rise and fall skew after a DC start
===================================

Line benches started from the operating point showed rise and fall delays
that differed by up to 15 ps at tap 29 after 16 ns (schematic, line runs at
the typical corner). The HBTs heat with a time constant of about 5 ns once
the clock starts switching them, so the first nanoseconds of a run are not
settled. The line benches take the mean of rise and fall, and the supply
bench subtracts a run without ripple. A line bench with ``.tran 1p`` also
stopped at its first time point with a time step too small, and runs with
``.tran 5p``.
