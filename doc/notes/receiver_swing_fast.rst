.. ===========================================================================
.. receiver_swing_fast.rst    receiver branch swing over its ceiling at fast
.. ===========================================================================

Receiver branch swing over its ceiling at fast
==============================================

At two 0.21 mA tails on 1.0 kohm the receiver branches swung 425 mV at the
typical corner and the replica's copy of the pd branch 461 mV at the fast
corner, over the 460 mV ceiling of 400 mV +15% (schematic, development run
``path.sp`` at fast in the receiver and replica run folder). The copy swings
more than the receiver because the tree model's pin driver gives it a larger
input than ckin. The branch loads are now 965 ohm (l = 1.62 um), which gives
449 mV at fast and 379 to 400 mV at slow.
