.. ===========================================================================
.. self_heating_skew.rst      rise and fall skew after a DC start
.. ===========================================================================

Rise and fall skew after a DC start
===================================

Line benches started from the operating point showed rise and fall delays
that differed by up to 15 ps at tap 29 after 16 ns (schematic, line runs at
the typical corner). The HBTs heat with a time constant of about 5 ns once
the clock starts switching them, so the first nanoseconds of a run are not
settled. The supply bench takes the mean of rise and fall and reads from
25 ns after power-up, as the block benches do for their tap delays and F.
The steps bench takes the same mean and reads 25 ns after its bias settles
from a supply ramp, or 5 ns after it from its operating point, where that
mean settles within 3 ns (note "Steps sweep from its operating point"). The
line bench (``benches/line.sp``) reads the rising output edge alone, from
about 2 ns into its run. The supply bench needs no run without ripple,
because the drift left after 25 ns is under 1% of its figure
(``doc/notes/supply_drift.rst``). A line bench with ``.tran 1p`` also
stopped at its first time point with a time step too small, and runs with
``.tran 5p``.
