.. ===========================================================================
.. replica_power.rst          replica over its current budget
.. ===========================================================================

Replica over its current budget
===============================

The replica draws 8.9 mA at the typical corner against 3.5 mA in the plan
(schematic, development runs ``replica_tt.sp`` in the receiver and replica
run folder). Exact copies of outbuf and of the receiver take 5.2 mA, because
the receiver copy keeps all four branches so that its pd branch sees the same
input stage as the real one, and the divider-branch load is a toggling
``cml_ff``. Together with outbuf and the receiver, the three blocks take
about 14 mA against 8.5 mA.

The detector and the CML divider are over their budgets too: 4.1 mA and
3.3 mA at typical against 1.5 and 1.2 mA (schematic, development power runs),
because each flip-flop carries four unit tails before its level shift.

Two savings are open in the replica: a half-size outbuf copy into 75 fF a side, and a
receiver copy whose line and divider branches keep their input load with
their tails off. Neither is taken yet, and the power row is read from the
loop bench.
