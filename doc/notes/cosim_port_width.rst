.. ===========================================================================
.. cosim_port_width.rst       d_cosim port wider than 32 bits
.. ===========================================================================

d_cosim port wider than 32 bits
===============================

A co-simulation wrapper with a 40-bit output port hung ngspice. The Icarus
shim of d_cosim passes at most 32 bits a port, so the wrapper now has one
15-bit input vector and three output vectors of 30, 30 and 23 bits, and the
deck lists the 83 output nets in one bracket in the wrapper's order.
