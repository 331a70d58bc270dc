tubule-deskew closed loop on transistors at 1.6 GHz
* =============================================================================
* loop.sp                      closed deskew loop, every block as transistors
* =============================================================================

* header.spice and cells.spice hold the corner's models and the leaf cells.
* setup.spice is written by loop.py for each run: the SPICE levels, supply
* ramp, input clock, reset, the preset code, the logic's d_cosim instance, the
* node done that ends the run, and the transient.
.include header.spice
.include cells.spice
.include setup.spice

.option klu method=trap

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The run starts from power-up, both rails ramped over ramp, because ngspice
* finds no operating point for the whole loop, even with the input clock held
* (gmin, source stepping and transient op all fail), and a start from preset
* bias voltages fails at its first time points. The 1.2 V rail is dvdd: a node
* named vdd inside a subcircuit is replaced by the corner parameter vdd, which
* is the 2.5 V supply.
Vcc      vcc      0    pwl(0 0 {ramp} {vdd})
Vdvdd    dvdd     0    pwl(0 0 {ramp} {vddl})
Vhost    vcc_host 0    pwl(0 0 {ramp} {vdd})

* -----------------------------------------------------------------------------
* Input clock, 50 ohm a side
* -----------------------------------------------------------------------------

Rsrc_p   ckin_sp  ckin_p   50
Rsrc_n   ckin_sn  ckin_n   50

* -----------------------------------------------------------------------------
* Receiver, line, mux and interpolator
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
+       tap28_p tap28_n tap29_p tap29_n en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6
+       en_n7 en_n8 en_n9 en_n10 en_n11 en_n12 en_n13 en_n14 en_n15 en_n16 en_n17
+       en_n18 en_n19 en_n20 en_n21 en_n22 en_n23 en_n24 en_n25 en_n26 en_n27 en_n28
+       en_n29 vbt vcc gnd line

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
* Output buffer, host tree load and host path model
* -----------------------------------------------------------------------------

Xout     pi_p pi_n ckout_p ckout_n vbt vcc gnd outbuf
Xtree_p  ckout_p  gnd  cap_cmim w=10e-6 l=10e-6
Xtree_n  ckout_n  gnd  cap_cmim w=10e-6 l=10e-6

* The host's own path runs from its own supply, so power_mw counts the IP only.
Xhost    ckout_p ckout_n host_p host_n vbt vcc_host gnd host_tree

* -----------------------------------------------------------------------------
* Replica and phase detector
* -----------------------------------------------------------------------------

Xrep     pi_p pi_n fb_p fb_n fbmn_p fbmn_n vbt vcc dvdd gnd replica
Xpd      ckpd_p ckpd_n fb_p fb_n pdq_p pdq_n vbt vcc gnd pd

* The detector output is high when fb rises after ck_pd, so its inverse is early.
Xc2c_pd  pdq_n pdq_p early dvdd gnd c2c

* Monitor branch and its feedback copy load one flip-flop, as the monitor will.
Xmon     ckmn_p ckmn_n fbmn_p fbmn_n monq_p monq_n vbt vcc gnd cml_ff

* -----------------------------------------------------------------------------
* Logic clock
* -----------------------------------------------------------------------------

Xdiv     ckdv_p ckdv_n dv_p dv_n vbt vcc gnd cmldiv4
Xc2c_dv  dv_p dv_n dv dvdd gnd c2c
Xcdiv    dv lclk dvdd gnd cmosdiv4

* -----------------------------------------------------------------------------
* Tracking logic through d_cosim
* -----------------------------------------------------------------------------

Ain      [lclk rst_n early] [d_lclk d_rst_n d_early] to_logic
.model to_logic adc_bridge(in_low={vddl/2} in_high={vddl/2})

* The logic's d_cosim instance is in setup.spice, with its pin order.

* Code pins through kit cells: inverters for the active-low enables and
* selects of line and mux, buffers for therm and region
Apins
+     [
+       d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11
+       d_en12 d_en13 d_en14 d_en15 d_en16 d_en17 d_en18 d_en19 d_en20 d_en21 d_en22
+       d_en23 d_en24 d_en25 d_en26 d_en27 d_en28 d_en29 d_sel_even0 d_sel_even1
+       d_sel_even2 d_sel_even3 d_sel_even4 d_sel_even5 d_sel_even6 d_sel_even7
+       d_sel_even8 d_sel_even9 d_sel_even10 d_sel_even11 d_sel_even12 d_sel_even13
+       d_sel_even14 d_sel_odd0 d_sel_odd1 d_sel_odd2 d_sel_odd3 d_sel_odd4
+       d_sel_odd5 d_sel_odd6 d_sel_odd7 d_sel_odd8 d_sel_odd9 d_sel_odd10
+       d_sel_odd11 d_sel_odd12 d_sel_odd13 d_sel_odd14 d_therm0 d_therm1 d_therm2
+       d_therm3 d_therm4 d_therm5 d_therm6 d_therm7 d_therm8 d_therm9 d_region0
+       d_region1 ]
+     [
+       en0_l en1_l en2_l en3_l en4_l en5_l en6_l en7_l en8_l en9_l en10_l en11_l
+       en12_l en13_l en14_l en15_l en16_l en17_l en18_l en19_l en20_l en21_l en22_l
+       en23_l en24_l en25_l en26_l en27_l en28_l en29_l sel_even0_l sel_even1_l
+       sel_even2_l sel_even3_l sel_even4_l sel_even5_l sel_even6_l sel_even7_l
+       sel_even8_l sel_even9_l sel_even10_l sel_even11_l sel_even12_l sel_even13_l
+       sel_even14_l sel_odd0_l sel_odd1_l sel_odd2_l sel_odd3_l sel_odd4_l
+       sel_odd5_l sel_odd6_l sel_odd7_l sel_odd8_l sel_odd9_l sel_odd10_l
+       sel_odd11_l sel_odd12_l sel_odd13_l sel_odd14_l therm0_l therm1_l therm2_l
+       therm3_l therm4_l therm5_l therm6_l therm7_l therm8_l therm9_l region0_l
+       region1_l ] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=50p t_fall=50p)

Xinv_en0          en_n0       en0_l          dvdd gnd sg13g2_inv_1
Xinv_en1          en_n1       en1_l          dvdd gnd sg13g2_inv_1
Xinv_en2          en_n2       en2_l          dvdd gnd sg13g2_inv_1
Xinv_en3          en_n3       en3_l          dvdd gnd sg13g2_inv_1
Xinv_en4          en_n4       en4_l          dvdd gnd sg13g2_inv_1
Xinv_en5          en_n5       en5_l          dvdd gnd sg13g2_inv_1
Xinv_en6          en_n6       en6_l          dvdd gnd sg13g2_inv_1
Xinv_en7          en_n7       en7_l          dvdd gnd sg13g2_inv_1
Xinv_en8          en_n8       en8_l          dvdd gnd sg13g2_inv_1
Xinv_en9          en_n9       en9_l          dvdd gnd sg13g2_inv_1
Xinv_en10         en_n10      en10_l         dvdd gnd sg13g2_inv_1
Xinv_en11         en_n11      en11_l         dvdd gnd sg13g2_inv_1
Xinv_en12         en_n12      en12_l         dvdd gnd sg13g2_inv_1
Xinv_en13         en_n13      en13_l         dvdd gnd sg13g2_inv_1
Xinv_en14         en_n14      en14_l         dvdd gnd sg13g2_inv_1
Xinv_en15         en_n15      en15_l         dvdd gnd sg13g2_inv_1
Xinv_en16         en_n16      en16_l         dvdd gnd sg13g2_inv_1
Xinv_en17         en_n17      en17_l         dvdd gnd sg13g2_inv_1
Xinv_en18         en_n18      en18_l         dvdd gnd sg13g2_inv_1
Xinv_en19         en_n19      en19_l         dvdd gnd sg13g2_inv_1
Xinv_en20         en_n20      en20_l         dvdd gnd sg13g2_inv_1
Xinv_en21         en_n21      en21_l         dvdd gnd sg13g2_inv_1
Xinv_en22         en_n22      en22_l         dvdd gnd sg13g2_inv_1
Xinv_en23         en_n23      en23_l         dvdd gnd sg13g2_inv_1
Xinv_en24         en_n24      en24_l         dvdd gnd sg13g2_inv_1
Xinv_en25         en_n25      en25_l         dvdd gnd sg13g2_inv_1
Xinv_en26         en_n26      en26_l         dvdd gnd sg13g2_inv_1
Xinv_en27         en_n27      en27_l         dvdd gnd sg13g2_inv_1
Xinv_en28         en_n28      en28_l         dvdd gnd sg13g2_inv_1
Xinv_en29         en_n29      en29_l         dvdd gnd sg13g2_inv_1
Xinv_sel_even0    sel_even_n0 sel_even0_l    dvdd gnd sg13g2_inv_1
Xinv_sel_even1    sel_even_n1 sel_even1_l    dvdd gnd sg13g2_inv_1
Xinv_sel_even2    sel_even_n2 sel_even2_l    dvdd gnd sg13g2_inv_1
Xinv_sel_even3    sel_even_n3 sel_even3_l    dvdd gnd sg13g2_inv_1
Xinv_sel_even4    sel_even_n4 sel_even4_l    dvdd gnd sg13g2_inv_1
Xinv_sel_even5    sel_even_n5 sel_even5_l    dvdd gnd sg13g2_inv_1
Xinv_sel_even6    sel_even_n6 sel_even6_l    dvdd gnd sg13g2_inv_1
Xinv_sel_even7    sel_even_n7 sel_even7_l    dvdd gnd sg13g2_inv_1
Xinv_sel_even8    sel_even_n8 sel_even8_l    dvdd gnd sg13g2_inv_1
Xinv_sel_even9    sel_even_n9 sel_even9_l    dvdd gnd sg13g2_inv_1
Xinv_sel_even10   sel_even_n10 sel_even10_l   dvdd gnd sg13g2_inv_1
Xinv_sel_even11   sel_even_n11 sel_even11_l   dvdd gnd sg13g2_inv_1
Xinv_sel_even12   sel_even_n12 sel_even12_l   dvdd gnd sg13g2_inv_1
Xinv_sel_even13   sel_even_n13 sel_even13_l   dvdd gnd sg13g2_inv_1
Xinv_sel_even14   sel_even_n14 sel_even14_l   dvdd gnd sg13g2_inv_1
Xinv_sel_odd0     sel_odd_n0  sel_odd0_l     dvdd gnd sg13g2_inv_1
Xinv_sel_odd1     sel_odd_n1  sel_odd1_l     dvdd gnd sg13g2_inv_1
Xinv_sel_odd2     sel_odd_n2  sel_odd2_l     dvdd gnd sg13g2_inv_1
Xinv_sel_odd3     sel_odd_n3  sel_odd3_l     dvdd gnd sg13g2_inv_1
Xinv_sel_odd4     sel_odd_n4  sel_odd4_l     dvdd gnd sg13g2_inv_1
Xinv_sel_odd5     sel_odd_n5  sel_odd5_l     dvdd gnd sg13g2_inv_1
Xinv_sel_odd6     sel_odd_n6  sel_odd6_l     dvdd gnd sg13g2_inv_1
Xinv_sel_odd7     sel_odd_n7  sel_odd7_l     dvdd gnd sg13g2_inv_1
Xinv_sel_odd8     sel_odd_n8  sel_odd8_l     dvdd gnd sg13g2_inv_1
Xinv_sel_odd9     sel_odd_n9  sel_odd9_l     dvdd gnd sg13g2_inv_1
Xinv_sel_odd10    sel_odd_n10 sel_odd10_l    dvdd gnd sg13g2_inv_1
Xinv_sel_odd11    sel_odd_n11 sel_odd11_l    dvdd gnd sg13g2_inv_1
Xinv_sel_odd12    sel_odd_n12 sel_odd12_l    dvdd gnd sg13g2_inv_1
Xinv_sel_odd13    sel_odd_n13 sel_odd13_l    dvdd gnd sg13g2_inv_1
Xinv_sel_odd14    sel_odd_n14 sel_odd14_l    dvdd gnd sg13g2_inv_1
Xbuf_therm0       therm0      therm0_l       dvdd gnd sg13g2_buf_1
Xbuf_therm1       therm1      therm1_l       dvdd gnd sg13g2_buf_1
Xbuf_therm2       therm2      therm2_l       dvdd gnd sg13g2_buf_1
Xbuf_therm3       therm3      therm3_l       dvdd gnd sg13g2_buf_1
Xbuf_therm4       therm4      therm4_l       dvdd gnd sg13g2_buf_1
Xbuf_therm5       therm5      therm5_l       dvdd gnd sg13g2_buf_1
Xbuf_therm6       therm6      therm6_l       dvdd gnd sg13g2_buf_1
Xbuf_therm7       therm7      therm7_l       dvdd gnd sg13g2_buf_1
Xbuf_therm8       therm8      therm8_l       dvdd gnd sg13g2_buf_1
Xbuf_therm9       therm9      therm9_l       dvdd gnd sg13g2_buf_1
Xbuf_region0      region0     region0_l      dvdd gnd sg13g2_buf_1
Xbuf_region1      region1     region1_l      dvdd gnd sg13g2_buf_1

* -----------------------------------------------------------------------------
* Observation: code 10k + f in volts, and the lock flag
* -----------------------------------------------------------------------------

Aseen    [d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+         d_fine3 d_fine2 d_fine1 d_fine0 d_lock d_lost]
+        [c4 c3 c2 c1 c0 f3 f2 f1 f0 lock lost] to_seen
.model to_seen dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
Bcode    code 0 v = 10 * (16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0))
+                 + 8 * v(f3) + 4 * v(f2) + 2 * v(f1) + v(f0)

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.save v(ckin_p) v(ckin_n) v(ckout_p) v(ckout_n) v(host_p) v(host_n) v(ckpd_p) v(ckpd_n)
+     v(fb_p) v(fb_n) i(Vcc) i(Vdvdd) v(vcc) v(dvdd) v(vbt) v(code) v(lock) v(lost)
+     v(lclk) v(early) v(done)

.control
stop when v(done) > 0.5
run
let ckin   = v(ckin_p) - v(ckin_n)
let ckout  = v(ckout_p) - v(ckout_n)
let host   = v(host_p) - v(host_n)
let ckpd   = v(ckpd_p) - v(ckpd_n)
let fb     = v(fb_p) - v(fb_n)
let ivcc   = -i(Vcc)
let ivdd   = -i(Vdvdd)
let vcc_v  = v(vcc)
let vdd_v  = v(dvdd)
let vbt_v  = v(vbt)
let code_v = v(code)
let lock_v = v(lock)
let lost_v = v(lost)
let lclk_v = v(lclk)
let early_v = v(early)
let done_v = v(done)
set wr_singlescale
set wr_vecnames
wrdata waves.txt ckin ckout host ckpd fb ivcc ivdd vcc_v vdd_v vbt_v code_v lock_v lost_v lclk_v early_v done_v
rusage totcputime
quit
.endc

.end
