tubule-deskew settling run, behavioural line and dividers, 1.6 GHz
* =============================================================================
* settle.sp                    settling run after a period step
* =============================================================================

* header.spice and cells.spice hold the corner's models and the leaf cells.
* setup.spice is written by settle.py in the run folder: the SPICE levels, the
* fitted parameters of the behavioural blocks, the input clock with its period
* step, the logic with its forced code, the bias presets, the end detector and
* the transient.
.include header.spice
.include cells.spice
.include setup.spice

* The shunt of 1e12 ohm from every node lets KLU find the operating point,
* which fails on a singular matrix without it.
.option klu method=trap rshunt=1e12

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The run starts from an operating point with the supplies at their values
* and the bias cell's nodes preset. The 1.2 V rail is dvdd, because a node
* named vdd inside a subcircuit is replaced by the corner parameter vdd.
Vcc      vcc      0    {vdd}
Vdvdd    dvdd     0    {vddl}
Vhost    vcc_host 0    {vdd}

* -----------------------------------------------------------------------------
* Input clock, 50 ohm a side
* -----------------------------------------------------------------------------

Xsrc_p   ckin_sp  ckin_p   0    rppd w=4e-6 l=0.5e-6 m=1 b=0
Xsrc_n   ckin_sn  ckin_n   0    rppd w=4e-6 l=0.5e-6 m=1 b=0

* -----------------------------------------------------------------------------
* Bias and receiver
* -----------------------------------------------------------------------------

Xbias    vbt vcc gnd bias

Xrx      ckin_p ckin_n ckl_p ckl_n ckpd_p ckpd_n ckdv_p ckdv_n ckmn_p ckmn_n
+        vbt vbt vbt vbt vbt vcc gnd rx

* The line and divider branches keep their first stages as loads, because
* their kick-back through the shared input stage moves ck_pd.
Xline_load  ckl_p   ckl_n   line_out_p line_out_n vbt vcc gnd cml_cell
Xdiv_load   div_q_n div_q_p ckdv_p     ckdv_n     div_q_p div_q_n vbt vcc gnd cml_ff

* -----------------------------------------------------------------------------
* Line, tap mux and interpolator, behavioural
* -----------------------------------------------------------------------------

* Each pin arrives as 0 or 1 V. The delay node holds picoseconds from the
* input clock at the pins to the interpolator output.
Beven    even_ps  0  v = {tap0}*v(se0)   + {tap2}*v(se1)   + {tap4}*v(se2)   + {tap6}*v(se3)
+                      + {tap8}*v(se4)   + {tap10}*v(se5)  + {tap12}*v(se6)  + {tap14}*v(se7)
+                      + {tap16}*v(se8)  + {tap18}*v(se9)  + {tap20}*v(se10) + {tap22}*v(se11)
+                      + {tap24}*v(se12) + {tap26}*v(se13) + {tap28}*v(se14)
Bodd     odd_ps   0  v = {tap1}*v(so0)   + {tap3}*v(so1)   + {tap5}*v(so2)   + {tap7}*v(so3)
+                      + {tap9}*v(so4)   + {tap11}*v(so5)  + {tap13}*v(so6)  + {tap15}*v(so7)
+                      + {tap17}*v(so8)  + {tap19}*v(so9)  + {tap21}*v(so10) + {tap23}*v(so11)
+                      + {tap25}*v(so12) + {tap27}*v(so13) + {tap29}*v(so14)
Bodd_seg odd_seg  0  v = v(th0) + v(th1) + v(th2) + v(th3) + v(th4)
+                      + v(th5) + v(th6) + v(th7) + v(th8) + v(th9)

* segments on the later of the two selected taps
Blater   later    0  v = v(odd_ps) > v(even_ps) ? v(odd_seg) : 10 - v(odd_seg)

Bweight  weight   0  v = (1 - v(rg1)) * (1 - v(rg0)) * pwl(v(later), 0, {w0_0}, 1, {w0_1}, 2, {w0_2}, 3, {w0_3}, 4, {w0_4}, 5, {w0_5},
+                                                              6, {w0_6}, 7, {w0_7}, 8, {w0_8}, 9, {w0_9}, 10, {w0_10})
+                    + (1 - v(rg1)) * v(rg0)       * pwl(v(later), 0, {w1_0}, 1, {w1_1}, 2, {w1_2}, 3, {w1_3}, 4, {w1_4}, 5, {w1_5},
+                                                              6, {w1_6}, 7, {w1_7}, 8, {w1_8}, 9, {w1_9}, 10, {w1_10})
+                    + v(rg1)                      * pwl(v(later), 0, {w3_0}, 1, {w3_1}, 2, {w3_2}, 3, {w3_3}, 4, {w3_4}, 5, {w3_5},
+                                                              6, {w3_6}, 7, {w3_7}, 8, {w3_8}, 9, {w3_9}, 10, {w3_10})

Bdelay   delay_ps 0  v = {fixed_ps} + min(v(even_ps), v(odd_ps))
+                      + v(weight) * abs(v(odd_ps) - v(even_ps))
+                      + (1 - v(rg1)) * v(rg0) * {offset_1} + v(rg1) * {offset_3}

* The output is the input clock's phase, read one delay back in time.
Bpi_p    pi_p     0  v = v(vcc) - {cml_swing}/2 + {cml_swing}/2 * edge(phase(time - v(delay_ps)*1e-12))
Bpi_n    pi_n     0  v = v(vcc) - {cml_swing}/2 - {cml_swing}/2 * edge(phase(time - v(delay_ps)*1e-12))

* -----------------------------------------------------------------------------
* Output buffer, host tree load and host path model
* -----------------------------------------------------------------------------

Xout     pi_p pi_n ckout_p ckout_n vbt vcc gnd outbuf
Xtree_p  ckout_p  gnd  cap_cmim w=10e-6 l=10e-6
Xtree_n  ckout_n  gnd  cap_cmim w=10e-6 l=10e-6

* The host's own path runs from its own supply.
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
* Logic clock, behavioural divide-by-16
* -----------------------------------------------------------------------------

* lclk rises on every sixteenth rising input edge, one divider latency later.
Blclk    lclk     0  v = {vddl} * (0.5 + 0.5 * tanh(8 * sin(2 * pi * phase(time - {divider_latency}) / 16)))

* -----------------------------------------------------------------------------
* Tracking logic through d_cosim
* -----------------------------------------------------------------------------

* The logic instance, its forced code and its pins are in setup.spice. The
* bridges get 1 ps in place of their default 1 ns, so the pins move one pin
* delay after lclk.
Ain      [lclk rst_n early] [d_lclk d_rst_n d_early] to_logic
.model to_logic adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1e-12 fall_delay=1e-12)

Apins    [ d_se0 d_se1 d_se2 d_se3 d_se4 d_se5 d_se6 d_se7 d_se8 d_se9 d_se10 d_se11
+          d_se12 d_se13 d_se14 d_so0 d_so1 d_so2 d_so3 d_so4 d_so5 d_so6 d_so7 d_so8
+          d_so9 d_so10 d_so11 d_so12 d_so13 d_so14 d_th0 d_th1 d_th2 d_th3 d_th4
+          d_th5 d_th6 d_th7 d_th8 d_th9 d_rg0 d_rg1 ]
+        [ se0 se1 se2 se3 se4 se5 se6 se7 se8 se9 se10 se11 se12 se13 se14 so0 so1
+          so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 th0 th1 th2 th3
+          th4 th5 th6 th7 th8 th9 rg0 rg1 ] to_pins
.model to_pins dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p)

* -----------------------------------------------------------------------------
* Observation: code 10k + f, lock and lost
* -----------------------------------------------------------------------------

Aseen    [d_c4 d_c3 d_c2 d_c1 d_c0 d_f3 d_f2 d_f1 d_f0 d_lock d_lost]
+        [c4 c3 c2 c1 c0 f3 f2 f1 f0 lock lost] to_seen
.model to_seen dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p)
Bcode    code     0  v = 10 * (16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0))
+                      + 8 * v(f3) + 4 * v(f2) + 2 * v(f1) + v(f0)

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

* setup.spice drives done high once lock has fallen after the step and then
* held for two decisions, so the run ends there.
.save v(ckin_p) v(ckin_n) v(ckpd_p) v(ckpd_n) v(fb_p) v(fb_n) v(code) v(lock) v(lost)
+     v(lclk) v(dvdd) v(delay_ps) v(done)

.control
stop when v(done) > 0.5
run
let ckin   = v(ckin_p) - v(ckin_n)
let ckpd   = v(ckpd_p) - v(ckpd_n)
let fb     = v(fb_p) - v(fb_n)
let code_v = v(code)
let lock_v = v(lock)
let lost_v = v(lost)
let lclk_v = v(lclk)
let vdd_v  = v(dvdd)
let delay  = v(delay_ps)
let done_v = v(done)
set wr_singlescale
set wr_vecnames
wrdata waves.txt ckin ckpd fb code_v lock_v lost_v lclk_v vdd_v delay done_v
rusage totcputime
quit
.endc

.end
