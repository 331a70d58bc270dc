.. ===========================================================================
.. toggle_half_period.rst     upper toggle tap past half a period
.. ===========================================================================

Upper toggle tap past half a period
===================================

The latency pattern toggled base - 1 and base + 4 around the bracket
(base, base + 3]. For the bracket above tap 20 (stages of two and three
cells) and a crossing just above tap 20, tap 24 lay 367 ps past the crossing
against a half period of 357 ps at the fast corner and 1.4 GHz, read early,
and every hypothesis failed. The retry for L = 2 then ran and failed too, so
calibration ended in cal_fail, and a restart did the same (fast 1.35 to 1.44
GHz, typical 1.10 to 1.16 GHz and slow 0.90 to 0.92 GHz, when the crossing
below lies just under tap 2; review of the latency pattern, Verilator logic
bench, model).

For p_x of 23 and 26 the late toggle tap is now p_x itself, 8 to 9 cells
above a crossing just above base, and the early one p_x - 5. p_x read late in
the scan, but a crossing within noise of it makes that pattern fail, and the
pattern then runs once more on base - 1 and base + 4, which lie within T/2 of
a crossing that high. No placement from tap 2 to tap 29 at 0.8 to 1.6 GHz
fails to lock at L = 3 at any corner's parameters, or at L = 4, whose
placement run takes the fast corner's parameters only
(``u2_placements_*``).
