tubule-deskew duty error along the line
* =============================================================================
* line_duty.sp                 duty error of every tap, all tails on
* =============================================================================

* header.spice and cells.spice hold the corner's models and the leaf cells.
* setup.spice is written by line_duty.py: the SPICE levels, the supplies, the
* code pins, duty_error and the transient.
.include header.spice
.include cells.spice
.include setup.spice

.option klu method=trap

Xbias       vbt       vcc       0         bias

* -----------------------------------------------------------------------------
* clock source, 1.6 GHz, 300 mV a side through 50 ohm, high for half a
* period plus duty_error / 2 and low for half a period less it
* -----------------------------------------------------------------------------
Vsource_p   source_p  vcc       pulse(-0.3 0 0 {edge} {edge} {period/2 - edge + duty_error/2} {period})
Vsource_n   source_n  vcc       pulse(0 -0.3 0 {edge} {edge} {period/2 - edge + duty_error/2} {period})
Xsource_p   source_p  ckin_p    0         rppd w=4e-6 l=0.5e-6 m=1 b=0
Xsource_n   source_n  ckin_n    0         rppd w=4e-6 l=0.5e-6 m=1 b=0

* -----------------------------------------------------------------------------
* line and interpolator, whose muxes load every tap
* -----------------------------------------------------------------------------
Xline ckin_p ckin_n
+ tap0_p  tap0_n  tap1_p  tap1_n  tap2_p  tap2_n  tap3_p  tap3_n  tap4_p  tap4_n
+ tap5_p  tap5_n  tap6_p  tap6_n  tap7_p  tap7_n  tap8_p  tap8_n  tap9_p  tap9_n
+ tap10_p tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p tap14_n
+ tap15_p tap15_n tap16_p tap16_n tap17_p tap17_n tap18_p tap18_n tap19_p tap19_n
+ tap20_p tap20_n tap21_p tap21_n tap22_p tap22_n tap23_p tap23_n tap24_p tap24_n
+ tap25_p tap25_n tap26_p tap26_n tap27_p tap27_n tap28_p tap28_n tap29_p tap29_n
+ en_n0   en_n1   en_n2   en_n3   en_n4   en_n5   en_n6   en_n7   en_n8   en_n9
+ en_n10  en_n11  en_n12  en_n13  en_n14  en_n15  en_n16  en_n17  en_n18  en_n19
+ en_n20  en_n21  en_n22  en_n23  en_n24  en_n25  en_n26  en_n27  en_n28  en_n29
+ vbt vcc 0 line

Xinterp
+ tap0_p  tap0_n  tap1_p  tap1_n  tap2_p  tap2_n  tap3_p  tap3_n  tap4_p  tap4_n
+ tap5_p  tap5_n  tap6_p  tap6_n  tap7_p  tap7_n  tap8_p  tap8_n  tap9_p  tap9_n
+ tap10_p tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p tap14_n
+ tap15_p tap15_n tap16_p tap16_n tap17_p tap17_n tap18_p tap18_n tap19_p tap19_n
+ tap20_p tap20_n tap21_p tap21_n tap22_p tap22_n tap23_p tap23_n tap24_p tap24_n
+ tap25_p tap25_n tap26_p tap26_n tap27_p tap27_n tap28_p tap28_n tap29_p tap29_n
+ sel_even_n0 sel_even_n1 sel_even_n2  sel_even_n3  sel_even_n4  sel_even_n5  sel_even_n6  sel_even_n7
+ sel_even_n8 sel_even_n9 sel_even_n10 sel_even_n11 sel_even_n12 sel_even_n13 sel_even_n14
+ sel_odd_n0  sel_odd_n1  sel_odd_n2   sel_odd_n3   sel_odd_n4   sel_odd_n5   sel_odd_n6   sel_odd_n7
+ sel_odd_n8  sel_odd_n9  sel_odd_n10  sel_odd_n11  sel_odd_n12  sel_odd_n13  sel_odd_n14
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ region0 region1 out_p out_n vbt vcc dvdd 0 interp

Xout        out_p     out_n     ckout_p   ckout_n   vbt  vcc  0  outbuf
Xtree_p     ckout_p   0         cap_cmim  w=10e-6   l=10e-6
Xtree_n     ckout_n   0         cap_cmim  w=10e-6   l=10e-6

.control
run
set filetype=binary
write waves.raw
quit
.endc

.end
