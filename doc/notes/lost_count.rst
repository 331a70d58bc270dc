.. ===========================================================================
.. lost_count.rst             lost set by a period step at one corner only
.. ===========================================================================

lost set by a period step at one corner only
============================================

lost was first set by sixteen moves in a row the same way, counted from the
last reversal. From a pair at code 35/36 at the fast corner and 1.6 GHz, a
step of the lock point by 50 ps gave the move inside the pair, eight held
votes and fifteen moves out to 50/51, sixteen in a row, and lost was set in
15 to 27 of 500 placements at 0.8, 1.2 and 1.6 GHz (review of the latency
pattern, Verilator logic bench, model). The run then started at the move
that leaves the pair, and lost took twenty moves.

Twenty moves were still sized on the mean fine step. At the fast corner the
50 ps step of the settling run takes 17 to 19 moves at 2.7 to 3.0 ps, one to
three short of twenty, and a 60 ps step set lost at fast but not at typical
or slow (review X18). lost now takes forty moves from the one that leaves the
pair, at least 108 ps at the smallest fine step of any corner. The logic
bench's ``lost`` case counts forty moves from leaving the pair after a 250 ps
step, the period-step placements at 0.8 to 1.6 GHz (``p2_steps_*``, 1,566
runs at each of slow and fast) never set it, and a dead detector in lock
sets it after 225 and 226 lclk cycles at every corner (``t11_dead_*``, logic
bench of commit 125127b, model).
