.. ===========================================================================
.. latency_count.rst          a loop one cycle slower ended in cal_fail
.. ===========================================================================

A loop one cycle slower ended in cal_fail
=========================================

The first latency count toggled the scan's last two positions once down and
once up and passed only when both changes showed three edges later. The
scan, the stage search and the fine search were pipelined on a fixed L of 3.
With one extra lclk cycle in the detector path (model, extra latency 1) both
changes read 4 and calibration ended in cal_fail with the latency reason, so
the count never set the wait it measured (review T14).

The scan now moves one position every two edges and reads each position four
edges after its weight edge, a read that belongs to the position for L of 3
and 4. The latency pattern (``doc/calibration.rst``, section 3) measures L
from 2 to 4 on two taps a stage outside the bracket, every later read is
taken at step + L, and tracking waits L. The logic bench locks from reset at
L = 2, 3 and 4 at 0.8 and 1.6 GHz at every corner's parameters
(``t14_latency_*``), and L = 5 and 6 end in cal_fail.
