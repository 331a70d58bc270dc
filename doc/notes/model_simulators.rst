.. ===========================================================================
.. model_simulators.rst       simulator traps met by the loop model
.. ===========================================================================

Simulator traps met by the loop model
=====================================

The first build of the loop model under Verilator 5.046 put every lclk edge
and every pin change on a whole nanosecond, and the unit bench failed 26 of
its 101 checks while Icarus passed them all. The expression
``$realtime * 1000.0`` is evaluated on whole time units there (0.25 ns gave
0 ps), so every wait that was computed from it was rounded. The model and its
bench now copy ``$realtime`` into a real variable and scale that, and both
simulators give the same figures to the femtosecond.

A comment that begins with the word Verilator is read by Verilator as a
directive and stops the build with a syntax error, so such comments are
worded differently.

Icarus Verilog 13 refused three constructs that Verilator accepts. It keeps
no queue of packed structs, so the pins sampled at each lclk edge are queued
as a plain vector. A case statement on a string compares it as a vector and
matched the wrong names, so the parameter names are tested with an if chain.
The literal ``"\r"`` is read as the letter r, which split
``region_offset_ps`` into two fields, so whitespace is tested by character
code.
