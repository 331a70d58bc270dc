.. ===========================================================================
.. bias_swing.rst             bias cell swing low at the slow corner
.. ===========================================================================

Bias cell swing low at the slow corner
======================================

The first bias cell gave 255 mV of swing at the slow corner, at the edge of
the 300 mV +-15% band (schematic, development run of a cell chain at the
slow corner). Its replica tail sat at 1.9 V Vce against 1.45 V in the cell,
and the error amplifier stood 8 to 13 mV off balance. The replica half cell
now holds an on-state pair transistor above its tail, and the amplifier load
was set to 11.4 kohm so that it balances at typical. The same run then gave
268 mV at slow, 305 mV at typical and 331 mV at fast.

The second amplifier transistor first had its collector on vcc, at 1.95 V
Vce, where its base current reversed. It now has a collector resistor equal
to the first one's.
