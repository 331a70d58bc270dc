* =============================================================================
* interp.spice                 odd/even tap mux and ten-step interpolator
* =============================================================================

* sel_even_nj and sel_odd_nj are active low, from the inverters of the
* slices' pin cells; therm and region are active high.
.subckt interp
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
+ region0 region1 out_p out_n vbt vcc dvdd gnd

* -----------------------------------------------------------------------------
* even mux, taps 0 2 .. 28
* -----------------------------------------------------------------------------
Xeven0      tap0_p  tap0_n  even_p even_n sel_even_n0  vbt dvdd gnd mux_slice
Xeven1      tap2_p  tap2_n  even_p even_n sel_even_n1  vbt dvdd gnd mux_slice
Xeven2      tap4_p  tap4_n  even_p even_n sel_even_n2  vbt dvdd gnd mux_slice
Xeven3      tap6_p  tap6_n  even_p even_n sel_even_n3  vbt dvdd gnd mux_slice
Xeven4      tap8_p  tap8_n  even_p even_n sel_even_n4  vbt dvdd gnd mux_slice
Xeven5      tap10_p tap10_n even_p even_n sel_even_n5  vbt dvdd gnd mux_slice
Xeven6      tap12_p tap12_n even_p even_n sel_even_n6  vbt dvdd gnd mux_slice
Xeven7      tap14_p tap14_n even_p even_n sel_even_n7  vbt dvdd gnd mux_slice
Xeven8      tap16_p tap16_n even_p even_n sel_even_n8  vbt dvdd gnd mux_slice
Xeven9      tap18_p tap18_n even_p even_n sel_even_n9  vbt dvdd gnd mux_slice
Xeven10     tap20_p tap20_n even_p even_n sel_even_n10 vbt dvdd gnd mux_slice
Xeven11     tap22_p tap22_n even_p even_n sel_even_n11 vbt dvdd gnd mux_slice
Xeven12     tap24_p tap24_n even_p even_n sel_even_n12 vbt dvdd gnd mux_slice
Xeven13     tap26_p tap26_n even_p even_n sel_even_n13 vbt dvdd gnd mux_slice
Xeven14     tap28_p tap28_n even_p even_n sel_even_n14 vbt dvdd gnd mux_slice
Xeven_load  even_p  even_n  vcc gnd mux_load

* -----------------------------------------------------------------------------
* odd mux, taps 1 3 .. 29
* -----------------------------------------------------------------------------
Xodd0       tap1_p  tap1_n  odd_p  odd_n  sel_odd_n0   vbt dvdd gnd mux_slice
Xodd1       tap3_p  tap3_n  odd_p  odd_n  sel_odd_n1   vbt dvdd gnd mux_slice
Xodd2       tap5_p  tap5_n  odd_p  odd_n  sel_odd_n2   vbt dvdd gnd mux_slice
Xodd3       tap7_p  tap7_n  odd_p  odd_n  sel_odd_n3   vbt dvdd gnd mux_slice
Xodd4       tap9_p  tap9_n  odd_p  odd_n  sel_odd_n4   vbt dvdd gnd mux_slice
Xodd5       tap11_p tap11_n odd_p  odd_n  sel_odd_n5   vbt dvdd gnd mux_slice
Xodd6       tap13_p tap13_n odd_p  odd_n  sel_odd_n6   vbt dvdd gnd mux_slice
Xodd7       tap15_p tap15_n odd_p  odd_n  sel_odd_n7   vbt dvdd gnd mux_slice
Xodd8       tap17_p tap17_n odd_p  odd_n  sel_odd_n8   vbt dvdd gnd mux_slice
Xodd9       tap19_p tap19_n odd_p  odd_n  sel_odd_n9   vbt dvdd gnd mux_slice
Xodd10      tap21_p tap21_n odd_p  odd_n  sel_odd_n10  vbt dvdd gnd mux_slice
Xodd11      tap23_p tap23_n odd_p  odd_n  sel_odd_n11  vbt dvdd gnd mux_slice
Xodd12      tap25_p tap25_n odd_p  odd_n  sel_odd_n12  vbt dvdd gnd mux_slice
Xodd13      tap27_p tap27_n odd_p  odd_n  sel_odd_n13  vbt dvdd gnd mux_slice
Xodd14      tap29_p tap29_n odd_p  odd_n  sel_odd_n14  vbt dvdd gnd mux_slice
Xodd_load   odd_p   odd_n   vcc gnd mux_load

* -----------------------------------------------------------------------------
* interpolator segments, therm high steers to odd
* -----------------------------------------------------------------------------
Xseg0  even_p even_n odd_p odd_n sum_p sum_n therm0 vbt dvdd gnd pi_slice
Xseg1  even_p even_n odd_p odd_n sum_p sum_n therm1 vbt dvdd gnd pi_slice
Xseg2  even_p even_n odd_p odd_n sum_p sum_n therm2 vbt dvdd gnd pi_slice
Xseg3  even_p even_n odd_p odd_n sum_p sum_n therm3 vbt dvdd gnd pi_slice
Xseg4  even_p even_n odd_p odd_n sum_p sum_n therm4 vbt dvdd gnd pi_slice
Xseg5  even_p even_n odd_p odd_n sum_p sum_n therm5 vbt dvdd gnd pi_slice
Xseg6  even_p even_n odd_p odd_n sum_p sum_n therm6 vbt dvdd gnd pi_slice
Xseg7  even_p even_n odd_p odd_n sum_p sum_n therm7 vbt dvdd gnd pi_slice
Xseg8  even_p even_n odd_p odd_n sum_p sum_n therm8 vbt dvdd gnd pi_slice
Xseg9  even_p even_n odd_p odd_n sum_p sum_n therm9 vbt dvdd gnd pi_slice

* -----------------------------------------------------------------------------
* summing node and output stage
* -----------------------------------------------------------------------------
Xload  sum_p sum_n even_p even_n odd_p odd_n out_p out_n region0 region1
+      vbt vcc dvdd gnd interp_load

.ends interp
