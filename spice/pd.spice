* =============================================================================
* pd.spice                     flip-flop phase detector with matched dummy
* =============================================================================

.subckt pd d_p d_n ck_p ck_n q_p q_n vbt vcc gnd

* -----------------------------------------------------------------------------
* detector
* -----------------------------------------------------------------------------
Xsampler       d_p        d_n        ck_p       ck_n
+              sample_p   sample_n   vbt vcc gnd cml_ff
Xshift         sample_p   sample_n   q_p        q_n        vbt vcc gnd lshift

* -----------------------------------------------------------------------------
* dummy
* -----------------------------------------------------------------------------
* d and ck swap roles here, so each input drives one data pair and one pair of
* clock followers.
Xdummy         ck_p       ck_n       d_p        d_n        vbt vcc gnd pd_dummy

.ends
