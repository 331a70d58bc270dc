c2c converter over its input common-mode window at 1.6 GHz
* =============================================================================
* c2c.sp                       c2c duty, levels and delay over common mode
* =============================================================================

.include $ROOT/spice/cmosdiv4.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* -----------------------------------------------------------------------------
* timing and levels
* -----------------------------------------------------------------------------
* Ten copies of the converter run side by side, one for each common mode from
* 0.50 to 0.95 V. The swing is 150 mV a side at the c2c pins, set at the
* follower emitter through the divider ratio, so the divider's own RC takes
* its share of the edge as in the loop.
.param period = 625p
.param edge   = 66.7p
.param swing  = 0.150
.param ratio  = 0.470
.param tstop  = {10*period}
.func  emitter_high(cm) {(cm + swing/2)/ratio}
.func  emitter_low(cm)  {(cm - swing/2)/ratio}

* -----------------------------------------------------------------------------
* supplies
* -----------------------------------------------------------------------------
Vcc         vcc       0         {vdd}
Vdvdd       dvdd      0         {vddl}

* -----------------------------------------------------------------------------
* one converter for each common mode
* -----------------------------------------------------------------------------
* Each input is fed as lshift feeds it: its follower emitter (a source with
* the CML edge) through the kit rppd divider of lshift, with the 10 fF output
* wire. The load is the logic-clock divider, as on the loop's divider path.
.subckt c2c_point in_p in_n out dvdd cm=0.7
Vemitter_p  emitter_p 0  pulse({emitter_low(cm)} {emitter_high(cm)} {period/4} {edge} {edge} {period/2 - edge} {period})
Vemitter_n  emitter_n 0  pulse({emitter_high(cm)} {emitter_low(cm)} {period/4} {edge} {edge} {period/2 - edge} {period})
Xtop_p      emitter_p in_p  0   rppd w=0.5e-6 l=41.03e-6 m=1 b=0
Xbottom_p   in_p      0     0   rppd w=0.5e-6 l=36.35e-6 m=1 b=0
Xtop_n      emitter_n in_n  0   rppd w=0.5e-6 l=41.03e-6 m=1 b=0
Xbottom_n   in_n      0     0   rppd w=0.5e-6 l=36.35e-6 m=1 b=0
Xwire_p     in_p      0         cparasitic C=10f
Xspeed_p    emitter_p in_p      cap_cmim w=3.16e-6 l=3.16e-6 m=1
Xwire_n     in_n      0         cparasitic C=10f
Xspeed_n    emitter_n in_n      cap_cmim w=3.16e-6 l=3.16e-6 m=1
Xc2c        in_p in_n out dvdd 0 c2c
Xload       out  lclk dvdd 0   cmosdiv4
.ends

Xpoint0     in_p0 in_n0 out0 dvdd c2c_point cm=0.50
Xpoint1     in_p1 in_n1 out1 dvdd c2c_point cm=0.55
Xpoint2     in_p2 in_n2 out2 dvdd c2c_point cm=0.60
Xpoint3     in_p3 in_n3 out3 dvdd c2c_point cm=0.65
Xpoint4     in_p4 in_n4 out4 dvdd c2c_point cm=0.70
Xpoint5     in_p5 in_n5 out5 dvdd c2c_point cm=0.75
Xpoint6     in_p6 in_n6 out6 dvdd c2c_point cm=0.80
Xpoint7     in_p7 in_n7 out7 dvdd c2c_point cm=0.85
Xpoint8     in_p8 in_n8 out8 dvdd c2c_point cm=0.90
Xpoint9     in_p9 in_n9 out9 dvdd c2c_point cm=0.95

.tran 4p {tstop} 0 4p

.control
run

* -----------------------------------------------------------------------------
* each common mode over the last four cycles
* -----------------------------------------------------------------------------
* A point fails when its output misses 10 or 90% of dvdd, or when its duty
* leaves 40 to 60%. Delay runs from the differential input's rising zero
* crossing to the output's rising crossing of half dvdd.
let period = 625e-12
let start = 6*period
let supply = -1
meas tran supply avg v(dvdd) from=$&start > /dev/null
let half = supply/2
let failures = 0
let duty_error_max = 0
let delay_min = 1
let delay_max = -1
let missing = 0
let i = 0
while i < 10
  let output = v(out$&i)
  let input = v(in_p$&i) - v(in_n$&i)
  let low = 10
  let high = -10
  let rise1 = -1
  let rise2 = -1
  let fall1 = -1
  let t_in = -1
  let cm = -1
  let input_swing = -1
  meas tran low min output from=$&start > /dev/null
  meas tran high max output from=$&start > /dev/null
  meas tran rise1 when output=$&half rise=1 td=$&start > /dev/null
  let after = rise1 + 1e-13
  meas tran fall1 when output=$&half fall=1 td=$&after > /dev/null
  meas tran rise2 when output=$&half rise=1 td=$&after > /dev/null
  let before = rise1 - period
  meas tran t_in when input=0 rise=1 td=$&before > /dev/null
  meas tran cm avg v(in_p$&i) from=$&start > /dev/null
  meas tran input_swing pp v(in_p$&i) from=$&start > /dev/null
  let point_failed = 0
  if rise1 < 0 or rise2 < 0 or fall1 < 0 or t_in < 0
    let point_failed = 1
    let missing = missing + 1
    let duty = 0
    let delay = 0
  else
    let duty = 100*(fall1 - rise1)/(rise2 - rise1)
    let delay = rise1 - t_in
    if delay > period
      let delay = delay - period
    end
  end
  if low > 0.1*supply or high < 0.9*supply or duty < 40 or duty > 60
    let point_failed = 1
  end
  let failures = failures + point_failed
  if point_failed = 0
    let error = abs(duty - 50)
    if error > duty_error_max
      let duty_error_max = error
    end
    if delay < delay_min
      let delay_min = delay
    end
    if delay > delay_max
      let delay_max = delay
    end
  end
  let cm_mv = cm*1e3
  let swing_mv = input_swing*1e3
  let delay_ps = delay*1e12
  echo "point $&i: cm $&cm_mv mV, input swing $&swing_mv mV, duty $&duty %, delay $&delay_ps ps, failed $&point_failed"
  let i = i + 1
end

* -----------------------------------------------------------------------------
* figures
* -----------------------------------------------------------------------------
* The duty error and delay spread cover the points that pass, and with no
* passing point they print a full-scale value so that no bound can pass.
if failures = 10
  let duty_error_max = 50
  let delay_min = 0
  let delay_max = period
end
let cm_failures = failures
let duty_error_max_pct = duty_error_max
let delay_spread_ps = (delay_max - delay_min)*1e12
let delay_max_ps = delay_max*1e12
echo "cm_failures = $&cm_failures"
echo "duty_error_max_pct = $&duty_error_max_pct"
echo "delay_spread_ps = $&delay_spread_ps"
echo "delay_max_ps = $&delay_max_ps"
rusage totcputime
.endc

.end
