.. ===========================================================================
.. lost_count.rst             a 50 ps step set lost at the fast corner
.. ===========================================================================

A 50 ps step set lost at the fast corner
========================================

lost was set by sixteen moves in a row the same way, counted from the last
reversal. From a pair at code 35/36 at the fast corner and 1.6 GHz, a step
of the lock point by 50 ps gave the move inside the pair, eight held votes
and fifteen moves out to 50/51, sixteen in a row, and lost was set in 15 to
27 of 500 placements at 0.8, 1.2 and 1.6 GHz (review of the latency pattern,
Verilator logic bench, model). The smallest sixteen fine steps at fast cover
55.3 ps, not the 59 ps the count was set on, and the move inside the pair
counted too. The run now starts at the move that leaves the pair and lost
takes twenty moves, so a 50 ps step at the smallest fine steps (about
sixteen moves) leaves four to spare. The logic bench's ``lost`` case counts
twenty moves from leaving the pair, and a dead detector sets lost in 126 lclk
cycles (``t11_dead``).
