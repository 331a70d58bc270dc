.. ===========================================================================
.. cosim_port_width.rst       d_cosim port wider than 32 bits
.. ===========================================================================

d_cosim port wider than 32 bits
===============================

A co-simulation wrapper with a 40-bit output port hung ngspice. The Icarus
shim of d_cosim passes at most 32 bits a port, so the wrapper was given one
15-bit input vector and three output vectors of 30, 30 and 23 bits, and the
deck listed the 83 output nets in one bracket in the wrapper's order. The
wrapper has since gained a ``preset_enable`` input and a ``cal_fail``
output, so it now has a 16-bit input vector and output vectors of 30, 30 and
24 bits, and the deck lists 84 output nets.
