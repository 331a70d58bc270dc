* =============================================================================
* cmosdiv4.spice               logic-clock divide-by-4 from kit flip-flops
* =============================================================================

.subckt cmosdiv4 in lclk dvdd gnd

* The resets are tied off, so lclk keeps running while the logic is in reset.
Xhalf          half       in         half_d     dvdd        dvdd gnd sg13g2_dfrbpq_1
Xhalf_inv      half_d     half       dvdd gnd    sg13g2_inv_1
Xquarter       lclk       half       lclk_d     dvdd        dvdd gnd sg13g2_dfrbpq_1
Xquarter_inv   lclk_d     lclk       dvdd gnd    sg13g2_inv_1

.ends
