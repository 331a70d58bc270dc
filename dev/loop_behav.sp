behavioural deskew loop around the tracking RTL, 1.6 GHz
* =============================================================================
* loop_behav.sp                tracking RTL in a behavioural loop
* =============================================================================
*
* Every analog block in this deck is a behavioural stand-in (B sources and
* XSPICE digital models), not a circuit of the kit. It is a development deck
* for the logic and its latency, outside signoff. Only the logic is real: the
* RTL runs in Icarus through d_cosim.
*
* Build the RTL and run from the repository root:
*   iverilog -g2012 -o build/rtl/deskew_cosim.vvp -s deskew_cosim rtl/deskew_*.sv
*   ngspice -b dev/loop_behav.sp
*
* A phase step common to the line and the pd reference reaches fb one loop
* delay later and cancels, so the 50 ps step is applied to the pd reference
* alone (an advance, which acts as a 50 ps change of F).

.param fin   = 1.6e9
.param ffix  = 580e-12
.param tstep = 600e-9
.param adv   = 50e-12
.param trel  = 20e-9

* -----------------------------------------------------------------------------
* Clocks: line input, pd reference with the step, feedback
* -----------------------------------------------------------------------------

* edges of about 14 ps 20-80%
Bline ck_line 0 v = 0.5 + 0.5 * tanh(10 * sin(2 * pi * fin * time))
Bref  ck_ref  0 v = 0.5 + 0.5 * tanh(10 * sin(2 * pi * fin * (time + (time > tstep ? adv : 0))))
Bfb   fb      0 v = 0.5 + 0.5 * tanh(10 * sin(2 * pi * fin * (time - ffix - v(dly) * 1e-12)))

* -----------------------------------------------------------------------------
* Line and interpolator: tap delays in ps, linear between adjacent taps
* -----------------------------------------------------------------------------

Beven even 0 v = 45 * v(se0) + 135 * v(se1) + 225 * v(se2) + 315 * v(se3) + 405 * v(se4)
+             + 495 * v(se5) + 585 * v(se6) + 675 * v(se7) + 765 * v(se8) + 855 * v(se9)
+             + 990 * v(se10) + 1215 * v(se11) + 1485 * v(se12) + 1755 * v(se13)
+             + 2025 * v(se14)
Bodd  odd  0 v = 90 * v(so0) + 180 * v(so1) + 270 * v(so2) + 360 * v(so3) + 450 * v(so4)
+             + 540 * v(so5) + 630 * v(so6) + 720 * v(so7) + 810 * v(so8) + 900 * v(so9)
+             + 1080 * v(so10) + 1350 * v(so11) + 1620 * v(so12) + 1890 * v(so13)
+             + 2160 * v(so14)
Bseg  seg  0 v = v(th0) + v(th1) + v(th2) + v(th3) + v(th4)
+             + v(th5) + v(th6) + v(th7) + v(th8) + v(th9)
Bdly  dly  0 v = ((10 - v(seg)) * v(even) + v(seg) * v(odd)) / 10

* -----------------------------------------------------------------------------
* Phase detector and logic-clock divider
* -----------------------------------------------------------------------------

* The feedback samples the reference, so a low sample means fb is early.
* Bridges, flip-flop and divider keep the XSPICE default of 1 ns, equal on
* both pd inputs, so the sampling instant is not skewed.
Aclk  [ck_line ck_ref fb] [d_line d_ref d_fb] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.5)
Apd   d_ref d_fb d_nul d_nul d_sample d_early pd_flop
.model pd_flop d_dff
Adiv  d_line d_lclk div16
.model div16 d_fdiv(div_factor=16 high_cycles=8)
Anul  d_nul zero
Avdd  d_high one
Agnd  d_low  zero
.model one  d_pullup
.model zero d_pulldown

Vrst  rst_n 0 pwl(0 0 {trel} 0 {trel + 0.2n} 1)
Arst  [rst_n] [d_rst_n] to_digital

* -----------------------------------------------------------------------------
* Tracking logic: preset 14.1, two codes above the lock at 13.8 and 13.9
* -----------------------------------------------------------------------------

Alogic [d_lclk d_rst_n d_early
+       d_low d_high d_high d_high d_low
+       d_low d_low d_low d_high
+       d_low d_high d_high]
+      [d_en29 d_en28 d_en27 d_en26 d_en25 d_en24 d_en23 d_en22 d_en21 d_en20
+       d_en19 d_en18 d_en17 d_en16 d_en15 d_en14 d_en13 d_en12 d_en11 d_en10
+       d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+       d_se14 d_se13 d_se12 d_se11 d_se10 d_se9 d_se8 d_se7 d_se6 d_se5
+       d_se4 d_se3 d_se2 d_se1 d_se0
+       d_so14 d_so13 d_so12 d_so11 d_so10 d_so9 d_so8 d_so7 d_so6 d_so5
+       d_so4 d_so3 d_so2 d_so1 d_so0
+       d_th9 d_th8 d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0
+       d_region1 d_region0 d_lock d_lost
+       d_c4 d_c3 d_c2 d_c1 d_c0 d_f3 d_f2 d_f1 d_f0] deskew
.model deskew d_cosim simulation="ivlng" sim_args=["build/rtl/deskew_cosim.vvp"]

Apins [d_se0 d_se1 d_se2 d_se3 d_se4 d_se5 d_se6 d_se7 d_se8 d_se9
+      d_se10 d_se11 d_se12 d_se13 d_se14
+      d_so0 d_so1 d_so2 d_so3 d_so4 d_so5 d_so6 d_so7 d_so8 d_so9
+      d_so10 d_so11 d_so12 d_so13 d_so14
+      d_th0 d_th1 d_th2 d_th3 d_th4 d_th5 d_th6 d_th7 d_th8 d_th9]
+     [se0 se1 se2 se3 se4 se5 se6 se7 se8 se9 se10 se11 se12 se13 se14
+      so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14
+      th0 th1 th2 th3 th4 th5 th6 th7 th8 th9] to_analog
Aread [d_c4 d_c3 d_c2 d_c1 d_c0 d_f3 d_f2 d_f1 d_f0 d_lock d_lost]
+     [c4 c3 c2 c1 c0 f3 f2 f1 f0 lock lost] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)

* -----------------------------------------------------------------------------
* Readout: combined code, and phase error in ps (positive when fb is late)
* -----------------------------------------------------------------------------

Bcode code 0 v = 10 * (16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0))
+              + 8 * v(f3) + 4 * v(f2) + 2 * v(f1) + v(f0)
Berr  err  0 v = v(dly) + ffix * 1e12 + (time > tstep ? adv * 1e12 : 0) - 2e12 / fin

.control
tran 1p 1.8u 0 1p
* lock and relock times
meas tran t_lock   when v(lock) = 0.5 rise = 1
meas tran t_relock when v(lock) = 0.5 rise = 1 td = 600n
let lock_cycles   = (t_lock - 20n) / 10n
let relock_cycles = (t_relock - 600n) / 10n
let relock_input  = relock_cycles * 16
* windows of 24 lclk cycles, from 2 ns after lock to clear the bridge edges
let hold_start    = t_lock + 2n
let hold_end      = t_lock + 242n
let relock_start  = t_relock + 2n
let relock_end    = t_relock + 242n
meas tran code_low_1  min v(code) from = $&hold_start   to = $&hold_end
meas tran code_high_1 max v(code) from = $&hold_start   to = $&hold_end
meas tran err_mean_1  avg v(err)  from = $&hold_start   to = $&hold_end
meas tran err_low_1   min v(err)  from = $&hold_start   to = $&hold_end
meas tran err_high_1  max v(err)  from = $&hold_start   to = $&hold_end
meas tran code_low_2  min v(code) from = $&relock_start to = $&relock_end
meas tran code_high_2 max v(code) from = $&relock_start to = $&relock_end
meas tran err_mean_2  avg v(err)  from = $&relock_start to = $&relock_end
meas tran err_low_2   min v(err)  from = $&relock_start to = $&relock_end
meas tran err_high_2  max v(err)  from = $&relock_start to = $&relock_end
meas tran lost_end    find v(lost) at = 1.79u
echo "lock_cycles = $&lock_cycles"
echo "relock_cycles = $&relock_cycles"
echo "relock_input_cycles = $&relock_input"
echo "code_low_lock = $&code_low_1"
echo "code_high_lock = $&code_high_1"
echo "error_mean_lock_ps = $&err_mean_1"
echo "error_low_lock_ps = $&err_low_1"
echo "error_high_lock_ps = $&err_high_1"
echo "code_low_relock = $&code_low_2"
echo "code_high_relock = $&code_high_2"
echo "error_mean_relock_ps = $&err_mean_2"
echo "error_low_relock_ps = $&err_low_2"
echo "error_high_relock_ps = $&err_high_2"
echo "lost = $&lost_end"
* code trace every 50 ns
let sample = 50n
while sample < 1.8u
  meas tran code_now find v(code) at = $&sample
  meas tran lock_now find v(lock) at = $&sample
  echo "trace $&sample $&code_now $&lock_now"
  unlet code_now lock_now
  let sample = sample + 50n
end
quit
.endc

.end
