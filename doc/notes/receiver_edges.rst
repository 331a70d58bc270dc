.. ===========================================================================
.. receiver_edges.rst         slow edges in receiver and output buffer
.. ===========================================================================

Slow edges in the receiver and the output buffer
================================================

With one unit tail (1.33 kohm loads) in each receiver branch the edges were
65 ps at the slow corner, over the 60 ps limit of the signal table. The
branches now carry two unit tails behind a one-unit input stage. The output
buffer first had a six-unit output stage and gave 64 ps into 150 fF at the
slow corner; it now has seven units behind a two-unit predriver and gives
56.5 ps (schematic, development runs ``rx_slow_250.sp`` and
``outbuf_slow.sp``).
