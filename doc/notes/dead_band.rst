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
noisy-detector case). Only unanimous outward votes then counted toward
leaving the pair.

The same fault came back when the dead band became a net count, in which an
inward vote takes one back. Counting every outward majority vote, the noise
case at typical (2 ps rms) moved its pair once in 4,000 lclk cycles and
visited codes 121 to 123 with lock held (Verilator logic bench, case
``noise``). A run of eight outward votes from a count of zero is still one in
256 at a code on the threshold. The net count now adds only unanimous
outward votes, takes one back for each inward vote and leaves the count as
it is on a split outward vote. The case then stays on two codes, and the
dead-band case leaves on the eighth unanimous vote, on the ninth with a split
sixth vote and on the tenth outward vote with an inward sixth one
(``l9_dead_band``).
