.. ===========================================================================
.. replica_copy_edge.rst      half-size outbuf copy slower than outbuf
.. ===========================================================================

Half-size outbuf copy slower than outbuf
========================================

The replica's half-size copy of outbuf gave 60.4 ps edges into 75 fF a side
at the slow corner, over the 60 ps limit, against 58.5 ps for outbuf into
150 fF (schematic, development run ``path.sp`` at slow in the receiver and
replica run folder). The copy drives a tree model whose input pair is as
large as the host's, so its share of that load is twice outbuf's. Its MIM
is now 71 fF a side (6.9 um square), half the host load less half the tree
input, which gives 57.8 ps edges and 47.5 ps delay against 47.9 ps for
outbuf at slow, and 0.2 ps less delay than outbuf at typical and fast.
