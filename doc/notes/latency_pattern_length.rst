.. ===========================================================================
.. latency_pattern_length.rst random early passed a short latency pattern
.. ===========================================================================

Random early passed a short latency pattern
===========================================

Each sample of the latency pattern costs one lclk cycle of lock time and
halves the chance that a random early matches it. The first pattern had
eight samples. Over 2,000 seeds of a fair-coin early from reset, 52 reached
tracking and all 52 locked (2.6%, Verilator logic bench, case ``coin_many``),
against 1.4e-3 for the calibration that review T12 found wanting, because
three hypotheses and a retry each had a 2^-8 chance.

Three lengths were tried, each with the whole logic bench at the three
corners' parameters. The table below gives the lock time at the natural
crossing (worst corner, L = 3), at L = 2 at typical, and at the worst crossing
(fast, 0.8 GHz, code 258), with the fair-coin count.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Samples
     - Natural, L = 3
     - L = 2, tt
     - Worst, L = 3
     - Worst, L = 4
     - Coin reaching tracking
   * - 8
     - 758
     - 775
     - 903
     - 967
     - 52 of 2,000
   * - 16, retry of 16
     - 886
     - 1,031
     - 1,031
     - 1,095
     - 1 of 20,000
   * - 14, retry of 8
     - 854
     - 871
     - 999
     - 1,063
     - 6 of 20,000

Fourteen samples were kept, with a retry that accepts only L = 2. A shorter
pattern buys back 16 input cycles a sample, at twice the coin rate a sample.
The sweeps after the pattern later went to two codes an edge
(``doc/notes/bracket_sweep.rst``), which brought the worst crossing to 1,031,
919 and 983 input cycles at L = 2, 3 and 4; the miss at L = 2 stands as a
listed miss in ``signoff/pending``.
