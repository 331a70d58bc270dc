.. ===========================================================================
.. model_char_frequency.rst   model bench's block benches at 1.6 GHz
.. ===========================================================================

Model bench's block benches at 1.6 GHz
======================================

The model bench ran its block benches at its own input frequency. At
0.8 GHz the loop-path bench holds the same number of cycles at the same
time step, so it simulates twice as long and took 18 to 22 CPU-minutes
against about 10 at 1.6 GHz. In CI the three 0.8 GHz points were the
longest model-bench runs and stretched the tail of the run past its
100-minute hold (``doc/notes/ci_time.rst``).

The model's parameters are delays in ps (taps, weights, F, detector offset
and divider latency), and the bench already runs the model at 1.2 and
1.45 GHz on them. Run on the committed 1.6 GHz sets of ``model/``, lock from
reset at 0.8 GHz takes the input cycles below, against the parameters that
block benches at 0.8 GHz gave in development runs of ``benches/model.py``.

==========  ======================  ======================
Corner      0.8 GHz parameters      1.6 GHz parameters
==========  ======================  ======================
tt          711                     727
slow        663                     679
fast        775                     791
==========  ======================  ======================

The difference is one lclk cycle (16 input cycles) at every corner, and it
lengthens the lock, so the bench now runs its block benches at 1.6 GHz for
every input frequency.
