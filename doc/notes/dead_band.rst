.. ===========================================================================
.. dead_band.rst              dead band left its pair at a threshold code
.. ===========================================================================

Dead band left its pair at a threshold code
===========================================

With the code sitting exactly on the detector's threshold and 1 ps rms of
detector noise, the first dead band counted any outward majority vote toward
leaving the pair of the last reversal. A split 2-of-3 vote has a chance of
about 1 in 256 per visit of eight in a row, and the code left its pair 65
times in 200,000 cycles, spreading over three codes (Icarus logic bench,
noisy-detector case). Only unanimous outward votes now count toward leaving
the pair. The same case then gave no exit, and the step response was
unchanged.
