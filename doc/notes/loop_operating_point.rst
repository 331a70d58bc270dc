.. ===========================================================================
.. loop_operating_point.rst   no operating point for the whole loop
.. ===========================================================================

No operating point for the whole loop
=====================================

The first closed-loop deck at the typical corner stopped before its first
time step. Dynamic gmin stepping, true gmin stepping, source stepping and
ngspice's transient operating point all failed, and the log reported that the
HBT temperature limiting function received NaN. The same failure came with
SPARSE in place of KLU, with ``rshunt``, with a larger ``gmin``, with a
nodeset on vbt and with HBT self-heating off, and it stayed after the node
naming fault of ``vdd_node_name.rst`` was mended. Every block converged on its
own, and subsets of the loop converged or failed with no pattern, so no
single cell was at fault. The loop holds six CML flip-flops, two kit
flip-flops and the bias loop, each with more than one solution.

The loop bench therefore starts from power-up. The 2.5 V and 1.2 V rails
ramp from zero over 20 ns with ``uic``, and the logic is held in reset until
the bias has settled.

A first ramp of 5 ns failed with a time step too small at 0.85 ns. The cause
was the input clock, whose sources were referred to ground, so the receiver
bases sat at 2.2 V while vcc was still at 0.4 V and every input junction was
forward biased. The clock sources are now referred to vcc, as the input
common mode is in the application. A 5 ns ramp then failed at 4.8 ns while
the bias loop was still starting, and a 20 ns ramp passes.

The lock-window deck of the present blocks, with the input clock held and the
bias cell's nodes as a nodeset, has no operating point either, and the bench
now starts from a 10 ns ramp with the clock held to 20 ns (note "Loop start
on a 10 ns supply ramp").
