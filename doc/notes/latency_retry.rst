.. ===========================================================================
.. latency_retry.rst          L = 2 at slow failed its latency pattern
.. ===========================================================================

L = 2 at slow failed its latency pattern
========================================

At L = 2 the scan names the crossing one scan position low, and the first
latency pattern toggles around the wrong bracket. The retry was first taken
only when every sample of the pattern read early, which is the case when the
crossing lies above the upper toggle tap. At the slow corner and 1.6 GHz
(crossing at code 68) the lower toggle tap, tap 1, lay 340 ps below the
crossing, past T/2, and read late, so the pattern read neither early
throughout nor as the pattern, and calibration ended in cal_fail (Verilator
logic bench, case ``latency`` at the slow parameters, model). The retry is
now taken when every upper-tap sample read early, whatever the lower tap
read, and the case locks in 902 input cycles.
