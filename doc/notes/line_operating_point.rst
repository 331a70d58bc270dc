.. ===========================================================================
.. line_operating_point.rst   line decks without an operating point at tt
.. ===========================================================================

Line decks without an operating point at tt
===========================================

With the 0.21 mA cell, two development decks of the line found no operating
point at typical. Dynamic gmin, true gmin and source stepping failed, and the
transient operating point stopped with a time step too small. One was the
line bench with one pass and pull-down a cell, the other a tail switch deck
of line and bias alone. The same decks ran at slow, and the line bench with
one pair a stage ran at tt, slow and fast (schematic, frozen mux and
interpolator netlists). The log shows the NaN of the HBT self-heating
limiter at the first iteration, as in the block benches
(``doc/notes/char_operating_point.rst``).

A nodeset of ``vbt`` at the value that the line bench with one pair a stage
gave at tt (1.0243 V) let both decks start.

Once the re-sized mux and interpolator joined the re-sized line, the line
bench itself (``signoff sim ... line --corner tt``) failed the same way. Its
operating point, run alone on the signoff deck, converged with a nodeset of
``vbt`` at 1.0 V and with ``.option rshunt=1e12``, and failed with both at
once. The bench now carries the shunts alone, which set no value of the
circuit, and its operating point converges at tt, slow and fast. The supply
bench, whose deck holds the same line and interpolator at the lock code,
stopped the same way at tt. With the shunts it started at tt but stopped at
slow in the clean-clone run of CI, with a time step too small in the bias
cell's replica transistor at the first time point. It now takes the bias
voltages of the block benches of its corner as nodesets, without the shunts,
and its operating point converges at the lock code of tt, slow and fast
(122, 69 and 185, on the decks of that CI run). The line
bench then ran at every corner (``doc/notes/line_trim.rst``).
