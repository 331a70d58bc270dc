* =============================================================================
* cmldiv4.spice                CML divide-by-4 with level shifter
* =============================================================================

.subckt cmldiv4 in_p in_n out_p out_n vbt vcc gnd

* -----------------------------------------------------------------------------
* toggle stages
* -----------------------------------------------------------------------------
Xhalf          half_n     half_p     in_p       in_n
+              half_p     half_n     vbt vcc gnd cml_ff
Xquarter       quarter_n  quarter_p  half_p     half_n
+              quarter_p  quarter_n  vbt vcc gnd cml_ff

* -----------------------------------------------------------------------------
* shift to the c2c window
* -----------------------------------------------------------------------------
Xshift         quarter_p  quarter_n  out_p      out_n      vbt vcc gnd lshift

.ends
