tubule-deskew loop path at one code schedule, for the model's parameters
* =============================================================================
* char_loop.sp                 loop path benched for the model's parameters
* =============================================================================

* header.spice and cells.spice hold the corner's models and the leaf cells.
* setup.spice is written by characterise.py in the run folder: the SPICE
* levels, the input clock, the code schedule on the pins and the transient.
.include header.spice
.include cells.spice
.include setup.spice

.option klu method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The supplies stand at their values, except in the power-up run that gives
* the operating point its starting guess.
Vcc      vcc      0    pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
Vdvdd    dvdd     0    pwl(0 {supply_start*vddl} {supply_ramp} {vddl})

* -----------------------------------------------------------------------------
* Input clock, 50 ohm a side
* -----------------------------------------------------------------------------

Rsrc_p   ckin_sp  ckin_p   50
Rsrc_n   ckin_sn  ckin_n   50

* -----------------------------------------------------------------------------
* Receiver, line with every tail on, mux and interpolator (en_n low)
* -----------------------------------------------------------------------------

Xbias    vbt vcc gnd bias

Xrx      ckin_p ckin_n ckl_p ckl_n ckpd_p ckpd_n ckdv_p ckdv_n ckmn_p ckmn_n
+        vbt vbt vbt vbt vbt vcc gnd rx

Xline ckl_p ckl_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p
+       tap4_n tap5_p tap5_n tap6_p tap6_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n
+       tap10_p tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p
+       tap14_n tap15_p tap15_n tap16_p tap16_n tap17_p tap17_n tap18_p tap18_n
+       tap19_p tap19_n tap20_p tap20_n tap21_p tap21_n tap22_p tap22_n tap23_p
+       tap23_n tap24_p tap24_n tap25_p tap25_n tap26_p tap26_n tap27_p tap27_n
+       tap28_p tap28_n tap29_p tap29_n gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd
+       gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd gnd
+       vbt vcc gnd line

Xinterp tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p
+       tap5_n tap6_p tap6_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p
+       tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p tap14_n
+       tap15_p tap15_n tap16_p tap16_n tap17_p tap17_n tap18_p tap18_n tap19_p
+       tap19_n tap20_p tap20_n tap21_p tap21_n tap22_p tap22_n tap23_p tap23_n
+       tap24_p tap24_n tap25_p tap25_n tap26_p tap26_n tap27_p tap27_n tap28_p
+       tap28_n tap29_p tap29_n sel_even_n0 sel_even_n1 sel_even_n2 sel_even_n3 sel_even_n4
+       sel_even_n5 sel_even_n6 sel_even_n7 sel_even_n8 sel_even_n9 sel_even_n10 sel_even_n11
+       sel_even_n12 sel_even_n13 sel_even_n14 sel_odd_n0 sel_odd_n1 sel_odd_n2 sel_odd_n3
+       sel_odd_n4 sel_odd_n5 sel_odd_n6 sel_odd_n7 sel_odd_n8 sel_odd_n9 sel_odd_n10 sel_odd_n11
+       sel_odd_n12 sel_odd_n13 sel_odd_n14 therm0 therm1 therm2 therm3 therm4 therm5
+       therm6 therm7 therm8 therm9 region0 region1 pi_p pi_n vbt vcc dvdd gnd interp

* -----------------------------------------------------------------------------
* Output buffer and host tree load
* -----------------------------------------------------------------------------

Xout     pi_p pi_n ckout_p ckout_n vbt vcc gnd outbuf
Xtree_p  ckout_p  gnd  cap_cmim w=10e-6 l=10e-6
Xtree_n  ckout_n  gnd  cap_cmim w=10e-6 l=10e-6

* -----------------------------------------------------------------------------
* Replica, detector, monitor load and divider input
* -----------------------------------------------------------------------------

Xrep     pi_p pi_n fb_p fb_n fbmn_p fbmn_n vbt vcc dvdd gnd replica
Xpd      ckpd_p ckpd_n fb_p fb_n pdq_p pdq_n vbt vcc gnd pd
Xc2c_pd  pdq_n pdq_p early dvdd gnd c2c
Xmon     ckmn_p ckmn_n fbmn_p fbmn_n monq_p monq_n vbt vcc gnd cml_ff

* The receiver's divider branch sees only the first toggle stage of cmldiv4,
* so that stage alone stands in for the divider here.
Xdiv     divq_n divq_p ckdv_p ckdv_n divq_p divq_n vbt vcc gnd cml_ff

* -----------------------------------------------------------------------------
* Code pins through kit buffers, for the pin delay
* -----------------------------------------------------------------------------

Xbuf_therm4  therm4  therm4_l  dvdd gnd sg13g2_buf_1
Xbuf_therm5  therm5  therm5_l  dvdd gnd sg13g2_buf_1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.control
run
set filetype=binary
write waves.raw
rusage totcputime
quit
.endc

.end
