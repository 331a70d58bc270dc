.. ===========================================================================
.. netlist_port_wrap.rst      receiver ports lost in the netlist
.. ===========================================================================

Receiver ports lost in the netlist
==================================

With a tail-bias pin added for each branch, the receiver's ``.subckt`` line
reached 137 characters. xschem breaks a line longer than about 120
characters and writes the rest of the top cell's port list as a commented
``*+`` line, which the netlist rule of the Makefile did not then restore, so
``vbt_mon``, ``vcc`` and ``gnd`` dropped out of the port list without an
error. The receiver's ports are now named ``in``, ``line``, ``pd``, ``div``
and ``mon`` (with ``_p`` and ``_n``), which keeps the line at 112
characters. Instances connect by position, so no deck changes with the
names. The netlist rule now also turns the commented ``*+`` continuation
lines back into ``+`` lines. No present cell has a port list that long, so
that part of the rule has not yet met a real netlist.
