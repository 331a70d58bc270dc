.. ===========================================================================
.. bracket_sweep.rst          lock passed 1,024 cycles at a bracket's bottom
.. ===========================================================================

Lock passed 1,024 cycles at a bracket's bottom
==============================================

With the crossing just above the bottom of the scan's three-stage bracket,
the probe of the lower inner tap read late, the weight moved to the stage
below in two edges and that stage was swept through all nine codes. At the
fast corner and 0.8 GHz with the crossing at code 230.5 lock came at lclk
edge 65, 1,031 input cycles at L = 3 and 1,095 at L = 4 (review of the
latency pattern, Verilator logic bench, model). The case that stood for the
worst crossing, code 258, falls in the upper stage and read 999.

Sweeps now take codes 2, 4, 6 and 8 one an edge. The first read on the far
side leaves the crossing within two codes, and tracking starts on the odd
code between them; its first two decisions find the pair as before, so lock
still comes two decisions after the sweep. Placing the crossing every half
code from tap 2 to tap 29 at 0.8 to 1.6 GHz, the worst lock is 951 input
cycles at L = 3 at every corner's parameters and 1,015 at L = 4, whose
placement run takes the fast corner's parameters only
(``u2_placements_*``).
