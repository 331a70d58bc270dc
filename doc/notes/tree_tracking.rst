.. ===========================================================================
.. tree_tracking.rst          tree model tracks corners short of plan
.. ===========================================================================

Tree model tracks the corners short of the plan
===============================================

The replica's model of the host tree and output path moves 1.21 times at the
slow corner and 0.83 times at the fast corner (schematic, development runs
``replica_slow.sp`` and ``replica_fast.sp``), against 1.3 and 0.78 in the
plan. Its delay is set by rppd and cmim loads, which move about 10% each
over the corners, so the plan's spread is out of reach with these devices.
Heavier stage loads made it worse and let the swing fall to 205 to 250 mV at
the slow corner, so the model uses seven lightly loaded CML stages.

The loop does not depend on the spread, because the lock condition holds
whatever F is. The host's own path is what the model must follow, and that is
a matter for the host's data.
