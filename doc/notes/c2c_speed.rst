.. ===========================================================================
.. c2c_speed.rst              c2c at 1.6 GHz behind the doubled divider
.. ===========================================================================

c2c at 1.6 GHz behind the doubled divider
=========================================

Doubling the level-shifter divider to 20.7 and 18.3 kohm put about 9.7 kohm
behind the c2c input, and its wire and gate load cut a 150 mV swing to
89 mV at 1.6 GHz (schematic, ``c2c.sp`` at typical, run t0). A 15 fF MIM
across each divider top resistor now compensates the divider, and the c2c
pins see 141 to 147 mV (run t1).

The c2c itself is still too slow at the low end of its window. At typical,
0.50 V common mode gives 66% duty at 1.6 GHz, and at slow process, 0 C and
1.14 V the points from 0.50 to 0.65 V fail, with the tail at 15 uA at
0.50 V and 58 uA at 0.70 V (run t1). A wider input pair with a shorter tail
resistor lowered the input swing to 126 mV and failed eight points at the
same corner (run v1). This case is open. The tail still follows the input
common mode, so the slow and cold tail current of the design review's L10 is
not recovered.
