.. ===========================================================================
.. vdd_node_name.rst          a node named vdd took the 2.5 V parameter
.. ===========================================================================

A node named vdd took the 2.5 V parameter
=========================================

In the first loop runs at the typical corner, the supply current rose from
29 mA to 44 mA in 3 ns after the logic clock started, and the run stopped
with a time step too small. Every mux and interpolator tail was on. The
expanded netlist showed the source and body of the enable inverters in
``mux_slice`` and ``pi_slice`` on a node named ``{vdd}``: inside these
subcircuits ngspice had replaced the port ``vdd`` with the corner parameter
``vdd``, which signoff sets to the 2.5 V supply. The inverters floated at
0.6 V and turned on both tails of every slice. A 100-port test deck showed
that ngspice replaces a node by a parameter of the same name only from the
100th node of a subcircuit or instance line on. The interpolator has 108
ports and the line 96, so the same port name in ``cml_cell`` was not
replaced and the fault showed in the interpolator only.

The 1.2 V rail is now named ``dvdd`` in every cell, level and bench, so no
node shares a name with a parameter. A line of 100 nodes or more must still
avoid parameter names.
