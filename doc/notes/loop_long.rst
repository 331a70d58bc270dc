.. ===========================================================================
.. loop_long.rst              transistor loop through the period step
.. ===========================================================================

Transistor loop through the period step
=======================================

Run
---

``make loop-long`` runs the whole loop with every block as transistors and
the logic in co-simulation (``benches/loop_long.py``). It starts from the
lock code of the corner's parameter file through the preset port, takes the
50 / N ps step of the input period at the lclk count of the settling run,
and ends once lock has held for eleven lclk edges after it fell. The stop
bound is 1.5 times the model's settling time on the same parameters, plus
the held edges and ten spare cycles. The run at tt (``model/params_tt.txt``,
schematic, 5 ps time step, niceness 19 beside other simulations) took the
step at 290.3 ns with a stop bound of 1683.9 ns.

Failure
-------

The run stopped at 997.6 ns with a time step too small in ``xq22`` of the
replica's tree model (``xrep.xtree``). It wrote its waveforms up to that
instant, and the table below gives the code read from them, 5 ns after each
lclk edge.

=====================  ==================================================
Interval (ns)          Code and flags
=====================  ==================================================
58.5                   preset 122 loaded
108.5 to 361.2         121 and 122 in turn, one move a decision, lock
                       asserted at 158.5 and held
361.2 to 631.6         122 held for eight votes after the step
631.6 to 943.6         one code up a decision (52 ns), 122 to 129, lock
                       low, lost never set
943.6 to 997.6         129
=====================  ==================================================

The behavioural settling run of the clean-clone CI at tt (``benches/settle.py``)
held its pair 122/123 before the step, held eight votes after it, and then
moved one code up every 52 ns from 123 to 133, settling in 132/133 718 ns
after its step. The transistor loop held the pair one code lower, as the
lock-window runs do (``preset_offset_codes`` of -0.5 at tt), and followed
the same pattern for the seven moves it made. The model gives 780 ns on
the same parameters. The transistor run ended before it reached its new
pair, so it gives no settling time.

Cause and fix
-------------

The stop came within the 5 ps time step of ``CORRECTION_STEP`` in the
npn13G2 pin driver of the tree model, whose base-collector forward bias is
listed in ``signoff/pending`` (``pin_driver_vbc``). ``benches/loop_long.py``
now takes ``--time-step``. A run at 4.5 ps with a development stop at
1170 ns (``build/loop_long/tt_4.5ps_stop``, 146.3 CPU-minutes) passed
997.6 ns. It made the same moves as the first run, then went on to 130 at
995.6 ns, 131 at 1047.6 ns and 132 at 1099.6 ns, and came back to 131 at
1151.6 ns, where lock was asserted again. lost was never set. The code
entered the pair 131/132 757.3 ns after the step, against 780 ns in the
model on the same parameters (3.0% apart) and 718 ns in the behavioural
settling run. The run ended 18 ns after lock, so it shows one reversal in
the new pair and not the eleven held edges that end a full run. A full run
at 4 ps was still running at 1076 ns when this note was written. Slow and
fast have not been run.
