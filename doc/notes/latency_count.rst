.. ===========================================================================
.. latency_count.rst          a loop latency above 4 fails as a detector fault
.. ===========================================================================

A loop latency above 4 fails as a detector fault
================================================

The latency count reads the detector on a known downward and upward change
and passes only when both show the change three edges later. With one extra
lclk cycle in the detector path (L = 4) the scan still ends on the right
position, both changes read 4, and calibration fails with the latency reason
and 4 in CODE (logic bench, case ``latency``, model).

With L = 5 or 6 the scan itself is misled. Each position's two samples then
belong to the position before it, so the scan ends one position above the
crossing and the count's change never reaches the detector. The count sees
only late samples, or a sample of a position more than T/2 past the crossing,
and calibration fails on the shifted grid with the detector reason, or with
an equal but wrong count. cal_fail is set and lock is never asserted in every
case, which is all the design promises for a latency other than 3. The fail
reason in STATUS is therefore a hint only, and a latency above 4 shows as a
detector fault.
