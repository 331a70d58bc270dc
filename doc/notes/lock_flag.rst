.. ===========================================================================
.. lock_flag.rst              lock that held through a fault or a large error
.. ===========================================================================

Lock that held through a fault or a large error
===============================================

Two faults of the lock flag were found by a review that ran the logic around
the model (Verilator, about 600,000 runs). The health count cleared lock and
set lost, but the next majority reversal set lock again whatever lost said.
Under a coin-flip detector after lock, lost was set in 598 of 600 seeds while
lock read high 97.5% of the time, and high together with lost 77 to 80%.
After a 100 ps step lock came back 10 lclk cycles after lost with lost still
set. During a 60 ps step in lock, lock stayed high for 91 to 103 lclk cycles
while the error at the pins reached 65 ps, because lock was cleared only by
lost, a wrap or the health count.

A lock that a reversal restores tells nothing once the detector has failed,
and a count of twenty moves before lost leaves lock high through most of a
step's correction. The logic now does three things. A tripped health count
sets lost, clears lock and starts a new calibration from the reset code, so
lock returns only through a calibration that the detector passes, and a dead
detector ends in cal_fail. The third move in a row the same way, counted from
the move that leaves the pair, clears lock, and the next reversal sets it
again on its two codes. A slow drift, which moves the pair one code at a time
with a reversal between moves, keeps lock. Because a trip now costs a
calibration, the health window grew from 32 to 128 decisions and its
threshold from 7 to 26 outward decisions at each code, so a centred detector
with 2 ps rms of noise trips about 7e-13 of its windows at the fast corner's
smallest step (``doc/calibration.rst``, section 5).

In the logic bench of commit 125127b (model), a coin flip after lock tripped
the count in 192 to 194 of 200 seeds at each corner's parameters, each of
them ended in cal_fail, and lock was high in none of the lclk cycles after
the trip (``t11_health_*``). During 60 ps steps lock drops 36 to 41 lclk
cycles after the step and returns after 77 to 102 (``x9_step_*``). The dead
band still holds the first eight decisions after a step, so lock is high for
those cycles at the full error of the step, 60.3 to 70.9 ps at the pins at
the three corners, slow including its detector offset.
