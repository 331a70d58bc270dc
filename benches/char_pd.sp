tubule-deskew detector offset and divider latency, for the model's parameters
* =============================================================================
* char_pd.sp                   detector offset and divider latency
* =============================================================================

* header.spice and cells.spice hold the corner's models and the leaf cells.
* setup.spice is written by characterise.py in the run folder: the SPICE
* levels, the reference clock, the feedback clock with its skew sweep and the
* transient.
.include header.spice
.include cells.spice
.include setup.spice

.option klu method=trap

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

* The supplies stand at their values, except in the power-up run that gives
* the operating point its starting guess.
Vcc      vcc      0    pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
Vdvdd    dvdd     0    pwl(0 {supply_start*vddl} {supply_ramp} {vddl})
Xbias    vbt vcc gnd bias

* -----------------------------------------------------------------------------
* Reference receiver, 50 ohm a side, with the line and divider it drives
* -----------------------------------------------------------------------------

Rsrc_p   ckin_sp  ckin_p   50
Rsrc_n   ckin_sn  ckin_n   50
Xrx      ckin_p ckin_n ckl_p ckl_n ckpd_p ckpd_n ckdv_p ckdv_n ckmn_p ckmn_n
+        vbt vbt vbt vbt vbt vcc gnd rx
Xline0   ckl_p ckl_n line0_p line0_n vbt vcc gnd cml_cell

Xdiv     ckdv_p ckdv_n dv_p dv_n vbt vcc gnd cmldiv4
Xc2c_dv  dv_p dv_n dv dvdd gnd c2c
Xcdiv    dv lclk dvdd gnd cmosdiv4

* -----------------------------------------------------------------------------
* Feedback receiver, as the replica's copy, fed by the skewed clock
* -----------------------------------------------------------------------------

Rfb_p    fbin_sp  fbin_p   50
Rfb_n    fbin_sn  fbin_n   50
* Its line and divider branches are off and unloaded, as in the replica.
Xrx_fb   fbin_p fbin_n fbl_p fbl_n fb_p fb_n fbdv_p fbdv_n fbmn_p fbmn_n
+        vbt gnd vbt gnd vbt vcc gnd rx

* -----------------------------------------------------------------------------
* Detector with its converter, and the monitor load
* -----------------------------------------------------------------------------

Xpd      ckpd_p ckpd_n fb_p fb_n pdq_p pdq_n vbt vcc gnd pd

* The detector output is high when fb rises after ck_pd, so its inverse is early.
Xc2c_pd  pdq_n pdq_p early dvdd gnd c2c

Xmon     ckmn_p ckmn_n fbmn_p fbmn_n monq_p monq_n vbt vcc gnd cml_ff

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
