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

The re-size to the 0.21 mA unit takes both savings (``doc/notes/tree_model_trim.rst``,
``doc/notes/replica_copy_edge.rst``). The outbuf copy is half size into 71 fF a
side, the tree model runs on the new unit with its MIM trimmed so that it is
never slower than the host tree, and the receiver copy has its line and
divider tails at ground with their loads removed. The table below gives the
currents at typical (schematic, open-loop path bench of receiver, outbuf,
replica and detector).

.. list-table::
   :header-rows: 1

   * - Block
     - mA before
     - mA now
   * - receiver
     - 2.85
     - 1.99
   * - outbuf
     - 2.85
     - 2.82
   * - replica (outbuf copy, tree model, receiver copy)
     - 8.9
     - 4.45 (1.51, 1.78, 1.15)

The power row is read from the loop bench.
