* =============================================================================
* replica.spice                output buffer, tree and receiver copies
* =============================================================================

.subckt replica in_p in_n fb_p fb_n fbmon_p fbmon_n vbt vcc dvdd gnd

* -----------------------------------------------------------------------------
* output buffer copy and host load
* -----------------------------------------------------------------------------
Xoutbuf     in_p       in_n       root_p     root_n     vbt vcc gnd outbuf
Xhost_p     root_p     gnd        cap_cmim   w=10e-6 l=10e-6 m=1
Xhost_n     root_n     gnd        cap_cmim   w=10e-6 l=10e-6 m=1

* -----------------------------------------------------------------------------
* clock tree and output path
* -----------------------------------------------------------------------------
Xtree       root_p     root_n     pin_p      pin_n      vbt vcc gnd replica_tree

* -----------------------------------------------------------------------------
* receiver copy
* -----------------------------------------------------------------------------
Xrx         pin_p      pin_n
+           line_p     line_n     fb_p       fb_n
+           div_p      div_n      fbmon_p    fbmon_n    vbt vcc gnd rx

* The line and divider branches get the same loads as in the receiver, because
* their kick-back through the shared input stage moves fb by about 1 ps.
Xline_load  line_p     line_n     line_out_p line_out_n gnd   vbt vcc gnd cml_cell
Xdiv_load   div_q_n    div_q_p    div_p      div_n      div_q_p    div_q_n  vbt vcc gnd cml_ff

.ends replica
