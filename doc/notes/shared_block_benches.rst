.. ===========================================================================
.. shared_block_benches.rst   block benches shared between benches
.. ===========================================================================

Block benches shared between benches
====================================

The loop, model and supply benches each need the block benches of their
corner (``benches/characterise.py``). To save CPU time in CI, the first bench
to ask ran them in ``build/block_benches`` under a digest of their inputs,
and the others waited on a lock and read its parameters and CPU time. The
digest left out the kit's model files, the simulator and its start-up file,
so a planted fault outside the digest would have read the clean run, and in
one clean-clone CI the loop bench printed as its own the block-bench CPU time
of the supply bench's run.

The cache is removed. Every bench now runs the block benches that it needs in
its own run folder (``characterise/`` beside its other runs) and prints their
CPU time as its own. The supply bench needs only the lock code and the bias
voltages, so it runs the loop-path deck and the bias start alone and no
detector deck.

A development run of the supply bench at typical
(``python3 benches/supply.py --corner tt --folder build/supply_t6/tt``,
schematic) ran the loop-path deck in 2.34 CPU-minutes and the ripple run in
3.43, and gave lock code 122 at N = 2 and delay_pp_ps = 1.73, as in CI
before. The model bench's six points each run both block-bench decks again,
about 3 CPU-minutes a point at typical on a quiet machine.
