line, tap mux and interpolator stepped over the coarse codes
* =============================================================================
* line.sp                      span of line, tap mux and interpolator
* =============================================================================

.include $ROOT/spice/line.spice
.include $ROOT/spice/interp.spice

* -----------------------------------------------------------------------------
* timing
* -----------------------------------------------------------------------------
* Code i holds for two input cycles from ton(i), and its delay is read on the
* second. Code 0 gets four cycles for the line to settle.
.param period = 625p
.param edge   = 66.7p
.param ramp   = 50p
.param hold   = {2*period}
.param first  = {4*period}
.param tstop  = {first + 29*hold}
.func  ton(i) {first + (i - 1)*hold}

* -----------------------------------------------------------------------------
* supplies and bias
* -----------------------------------------------------------------------------
Vcc         vcc       0         {vdd}
Vdvdd       dvdd      0         {vddl}
Xbias       vbt       vcc       0         bias

* -----------------------------------------------------------------------------
* clock source, 1.6 GHz, 300 mV a side through 50 ohm
* -----------------------------------------------------------------------------
* The edge parameter is the full ramp (40 ps from 20 to 80%).
Vsource_p   source_p  vcc       pulse(-0.3 0 0 {edge} {edge} {period/2 - edge} {period})
Vsource_n   source_n  vcc       pulse(0 -0.3 0 {edge} {edge} {period/2 - edge} {period})
Xsource_p   source_p  ckin_p    0         rppd w=4e-6 l=0.5e-6 m=1 b=0
Xsource_n   source_n  ckin_n    0         rppd w=4e-6 l=0.5e-6 m=1 b=0

* -----------------------------------------------------------------------------
* line, interpolator and output load
* -----------------------------------------------------------------------------
Xline ckin_p ckin_n
+ tap0_p  tap0_n  tap1_p  tap1_n  tap2_p  tap2_n  tap3_p  tap3_n  tap4_p  tap4_n
+ tap5_p  tap5_n  tap6_p  tap6_n  tap7_p  tap7_n  tap8_p  tap8_n  tap9_p  tap9_n
+ tap10_p tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p tap14_n
+ tap15_p tap15_n tap16_p tap16_n tap17_p tap17_n tap18_p tap18_n tap19_p tap19_n
+ tap20_p tap20_n tap21_p tap21_n tap22_p tap22_n tap23_p tap23_n tap24_p tap24_n
+ tap25_p tap25_n tap26_p tap26_n tap27_p tap27_n tap28_p tap28_n tap29_p tap29_n
+ 0       0       0       0       en_n4   en_n5   en_n6   en_n7   en_n8   en_n9
+ en_n10  en_n11  en_n12  en_n13  en_n14  en_n15  en_n16  en_n17  en_n18  en_n19
+ en_n20  en_n21  en_n22  en_n23  en_n24  en_n25  en_n26  en_n27  en_n28  en_n29
+ vbt vcc 0 line

* The fine code is 0 on every coarse code, and the ten segments move together.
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
+ therm therm therm therm therm therm therm therm therm therm
+ region0 region1 out_p out_n vbt vcc dvdd 0 interp

Xload       out_p     out_n     load_p    load_n    vbt vcc 0 cml_cell

* -----------------------------------------------------------------------------
* codes
* -----------------------------------------------------------------------------
* Codes 0 to 28 select tap k alone (k, f = 0), and code 29 selects tap 29 as
* (28, 10). Tails are on up to three stages beyond k, so en_n0 to en_n3 stay
* low. Enables and selects are active low at the block, as the pin cells are
* inverters.
Ven_n4        en_n4        0        pwl(0 {vddl} {ton(1)} {vddl} {ton(1)  + ramp} 0)
Ven_n5        en_n5        0        pwl(0 {vddl} {ton(2)} {vddl} {ton(2)  + ramp} 0)
Ven_n6        en_n6        0        pwl(0 {vddl} {ton(3)} {vddl} {ton(3)  + ramp} 0)
Ven_n7        en_n7        0        pwl(0 {vddl} {ton(4)} {vddl} {ton(4)  + ramp} 0)
Ven_n8        en_n8        0        pwl(0 {vddl} {ton(5)} {vddl} {ton(5)  + ramp} 0)
Ven_n9        en_n9        0        pwl(0 {vddl} {ton(6)} {vddl} {ton(6)  + ramp} 0)
Ven_n10       en_n10       0        pwl(0 {vddl} {ton(7)} {vddl} {ton(7)  + ramp} 0)
Ven_n11       en_n11       0        pwl(0 {vddl} {ton(8)} {vddl} {ton(8)  + ramp} 0)
Ven_n12       en_n12       0        pwl(0 {vddl} {ton(9)} {vddl} {ton(9)  + ramp} 0)
Ven_n13       en_n13       0        pwl(0 {vddl} {ton(10)} {vddl} {ton(10) + ramp} 0)
Ven_n14       en_n14       0        pwl(0 {vddl} {ton(11)} {vddl} {ton(11) + ramp} 0)
Ven_n15       en_n15       0        pwl(0 {vddl} {ton(12)} {vddl} {ton(12) + ramp} 0)
Ven_n16       en_n16       0        pwl(0 {vddl} {ton(13)} {vddl} {ton(13) + ramp} 0)
Ven_n17       en_n17       0        pwl(0 {vddl} {ton(14)} {vddl} {ton(14) + ramp} 0)
Ven_n18       en_n18       0        pwl(0 {vddl} {ton(15)} {vddl} {ton(15) + ramp} 0)
Ven_n19       en_n19       0        pwl(0 {vddl} {ton(16)} {vddl} {ton(16) + ramp} 0)
Ven_n20       en_n20       0        pwl(0 {vddl} {ton(17)} {vddl} {ton(17) + ramp} 0)
Ven_n21       en_n21       0        pwl(0 {vddl} {ton(18)} {vddl} {ton(18) + ramp} 0)
Ven_n22       en_n22       0        pwl(0 {vddl} {ton(19)} {vddl} {ton(19) + ramp} 0)
Ven_n23       en_n23       0        pwl(0 {vddl} {ton(20)} {vddl} {ton(20) + ramp} 0)
Ven_n24       en_n24       0        pwl(0 {vddl} {ton(21)} {vddl} {ton(21) + ramp} 0)
Ven_n25       en_n25       0        pwl(0 {vddl} {ton(22)} {vddl} {ton(22) + ramp} 0)
Ven_n26       en_n26       0        pwl(0 {vddl} {ton(23)} {vddl} {ton(23) + ramp} 0)
Ven_n27       en_n27       0        pwl(0 {vddl} {ton(24)} {vddl} {ton(24) + ramp} 0)
Ven_n28       en_n28       0        pwl(0 {vddl} {ton(25)} {vddl} {ton(25) + ramp} 0)
Ven_n29       en_n29       0        pwl(0 {vddl} {ton(26)} {vddl} {ton(26) + ramp} 0)

* sel_even_n j (tap 2j) serves codes 2j - 1 and 2j
Vsel_even_n0  sel_even_n0  0        pwl(0 0 {ton(1)} 0 {ton(1)  + ramp} {vddl})
Vsel_even_n1  sel_even_n1  0        pwl(0 {vddl} {ton(1)} {vddl} {ton(1)  + ramp} 0 {ton(3)} 0 {ton(3)  + ramp} {vddl})
Vsel_even_n2  sel_even_n2  0        pwl(0 {vddl} {ton(3)} {vddl} {ton(3)  + ramp} 0 {ton(5)} 0 {ton(5)  + ramp} {vddl})
Vsel_even_n3  sel_even_n3  0        pwl(0 {vddl} {ton(5)} {vddl} {ton(5)  + ramp} 0 {ton(7)} 0 {ton(7)  + ramp} {vddl})
Vsel_even_n4  sel_even_n4  0        pwl(0 {vddl} {ton(7)} {vddl} {ton(7)  + ramp} 0 {ton(9)} 0 {ton(9)  + ramp} {vddl})
Vsel_even_n5  sel_even_n5  0        pwl(0 {vddl} {ton(9)} {vddl} {ton(9)  + ramp} 0 {ton(11)} 0 {ton(11) + ramp} {vddl})
Vsel_even_n6  sel_even_n6  0        pwl(0 {vddl} {ton(11)} {vddl} {ton(11) + ramp} 0 {ton(13)} 0 {ton(13) + ramp} {vddl})
Vsel_even_n7  sel_even_n7  0        pwl(0 {vddl} {ton(13)} {vddl} {ton(13) + ramp} 0 {ton(15)} 0 {ton(15) + ramp} {vddl})
Vsel_even_n8  sel_even_n8  0        pwl(0 {vddl} {ton(15)} {vddl} {ton(15) + ramp} 0 {ton(17)} 0 {ton(17) + ramp} {vddl})
Vsel_even_n9  sel_even_n9  0        pwl(0 {vddl} {ton(17)} {vddl} {ton(17) + ramp} 0 {ton(19)} 0 {ton(19) + ramp} {vddl})
Vsel_even_n10 sel_even_n10 0        pwl(0 {vddl} {ton(19)} {vddl} {ton(19) + ramp} 0 {ton(21)} 0 {ton(21) + ramp} {vddl})
Vsel_even_n11 sel_even_n11 0        pwl(0 {vddl} {ton(21)} {vddl} {ton(21) + ramp} 0 {ton(23)} 0 {ton(23) + ramp} {vddl})
Vsel_even_n12 sel_even_n12 0        pwl(0 {vddl} {ton(23)} {vddl} {ton(23) + ramp} 0 {ton(25)} 0 {ton(25) + ramp} {vddl})
Vsel_even_n13 sel_even_n13 0        pwl(0 {vddl} {ton(25)} {vddl} {ton(25) + ramp} 0 {ton(27)} 0 {ton(27) + ramp} {vddl})
Vsel_even_n14 sel_even_n14 0        pwl(0 {vddl} {ton(27)} {vddl} {ton(27) + ramp} 0)

* sel_odd_n j (tap 2j + 1) serves codes 2j and 2j + 1
Vsel_odd_n0   sel_odd_n0   0        pwl(0 0 {ton(2)} 0 {ton(2)  + ramp} {vddl})
Vsel_odd_n1   sel_odd_n1   0        pwl(0 {vddl} {ton(2)} {vddl} {ton(2)  + ramp} 0 {ton(4)} 0 {ton(4)  + ramp} {vddl})
Vsel_odd_n2   sel_odd_n2   0        pwl(0 {vddl} {ton(4)} {vddl} {ton(4)  + ramp} 0 {ton(6)} 0 {ton(6)  + ramp} {vddl})
Vsel_odd_n3   sel_odd_n3   0        pwl(0 {vddl} {ton(6)} {vddl} {ton(6)  + ramp} 0 {ton(8)} 0 {ton(8)  + ramp} {vddl})
Vsel_odd_n4   sel_odd_n4   0        pwl(0 {vddl} {ton(8)} {vddl} {ton(8)  + ramp} 0 {ton(10)} 0 {ton(10) + ramp} {vddl})
Vsel_odd_n5   sel_odd_n5   0        pwl(0 {vddl} {ton(10)} {vddl} {ton(10) + ramp} 0 {ton(12)} 0 {ton(12) + ramp} {vddl})
Vsel_odd_n6   sel_odd_n6   0        pwl(0 {vddl} {ton(12)} {vddl} {ton(12) + ramp} 0 {ton(14)} 0 {ton(14) + ramp} {vddl})
Vsel_odd_n7   sel_odd_n7   0        pwl(0 {vddl} {ton(14)} {vddl} {ton(14) + ramp} 0 {ton(16)} 0 {ton(16) + ramp} {vddl})
Vsel_odd_n8   sel_odd_n8   0        pwl(0 {vddl} {ton(16)} {vddl} {ton(16) + ramp} 0 {ton(18)} 0 {ton(18) + ramp} {vddl})
Vsel_odd_n9   sel_odd_n9   0        pwl(0 {vddl} {ton(18)} {vddl} {ton(18) + ramp} 0 {ton(20)} 0 {ton(20) + ramp} {vddl})
Vsel_odd_n10  sel_odd_n10  0        pwl(0 {vddl} {ton(20)} {vddl} {ton(20) + ramp} 0 {ton(22)} 0 {ton(22) + ramp} {vddl})
Vsel_odd_n11  sel_odd_n11  0        pwl(0 {vddl} {ton(22)} {vddl} {ton(22) + ramp} 0 {ton(24)} 0 {ton(24) + ramp} {vddl})
Vsel_odd_n12  sel_odd_n12  0        pwl(0 {vddl} {ton(24)} {vddl} {ton(24) + ramp} 0 {ton(26)} 0 {ton(26) + ramp} {vddl})
Vsel_odd_n13  sel_odd_n13  0        pwl(0 {vddl} {ton(26)} {vddl} {ton(26) + ramp} 0 {ton(28)} 0 {ton(28) + ramp} {vddl})
Vsel_odd_n14  sel_odd_n14  0        pwl(0 {vddl} {ton(28)} {vddl} {ton(28) + ramp} 0)

* all ten segments on odd for odd codes and for code 29
Vtherm      therm     0         pulse(0 {vddl} {ton(1)} {ramp} {ramp} {hold - ramp} {2*hold})

Vregion0    region0   0         pwl(0 0 {ton(20)} 0 {ton(20) + ramp} {vddl})
Vregion1    region1   0         pwl(0 0 {ton(22)} 0 {ton(22) + ramp} {vddl})

* Without the shunts the operating point of the re-sized line and interpolator
* fails at typical under gmin and source stepping.
.option rshunt=1e12

.tran 5p {tstop} 0 5p

.control
run

* -----------------------------------------------------------------------------
* delay of each code
* -----------------------------------------------------------------------------
* The output edge read in a code's last cycle is paired with the input edge
* before it, and the whole periods are restored from the code before, since no
* coarse step comes near half a period.
let input = v(ckin_p) - v(ckin_n)
let output = v(out_p) - v(out_n)
let period = 625e-12
let hold = 2*period
let first = 4*period
let delay = vector(30)*0
let failed = 0
let i = 0
while i < 30
  let window = first + (i - 1)*hold + period
  if i = 0
    let window = first - period
  end
  let t_out = -1
  let t_in = -1
  meas tran t_out when output=0 rise=1 td=$&window > /dev/null
  let before = t_out - period
  meas tran t_in when input=0 rise=1 td=$&before > /dev/null
  if t_out < 0 or t_in < 0
    let failed = 1
  end
  let phase = t_out - t_in
  if i = 0
    let delay[i] = phase
  else
    let previous = delay[i - 1]
    let wraps = floor((previous - phase)/period + 0.5)
    let delay[i] = phase + wraps*period
  end
  let i = i + 1
end

* -----------------------------------------------------------------------------
* swing of every cell, last cycle, every tail on
* -----------------------------------------------------------------------------
let start = first + 28*hold + period
let swing_min = 10
let swing_max = 0
foreach node tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n tap5_p tap5_n tap6_p tap6_n tap7_p tap7_n tap8_p tap8_n tap9_p tap9_n tap10_p tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p tap14_n tap15_p tap15_n tap16_p tap16_n tap17_p tap17_n tap18_p tap18_n tap19_p tap19_n tap20_p tap20_n tap21_p tap21_n tap22_p tap22_n tap23_p tap23_n tap24_p tap24_n tap25_p tap25_n tap26_p tap26_n tap27_p tap27_n tap28_p tap28_n tap29_p tap29_n xline.mid20_0_p xline.mid20_0_n xline.mid21_0_p xline.mid21_0_n xline.mid22_0_p xline.mid22_0_n xline.mid22_1_p xline.mid22_1_n xline.mid23_0_p xline.mid23_0_n xline.mid23_1_p xline.mid23_1_n xline.mid24_0_p xline.mid24_0_n xline.mid24_1_p xline.mid24_1_n xline.mid25_0_p xline.mid25_0_n xline.mid25_1_p xline.mid25_1_n xline.mid26_0_p xline.mid26_0_n xline.mid26_1_p xline.mid26_1_n xline.mid27_0_p xline.mid27_0_n xline.mid27_1_p xline.mid27_1_n xline.mid28_0_p xline.mid28_0_n xline.mid28_1_p xline.mid28_1_n xline.mid29_0_p xline.mid29_0_n xline.mid29_1_p xline.mid29_1_n
  let swing = -1
  meas tran swing pp v($node) from=$&start > /dev/null
  if swing < 0
    let failed = 1
  end
  if swing < swing_min
    let swing_min = swing
  end
  if swing > swing_max
    let swing_max = swing
  end
end

* -----------------------------------------------------------------------------
* figures
* -----------------------------------------------------------------------------
if failed = 0
  let span_ps = (delay[29] - delay[0])*1e12
  let delay_first_ps = delay[0]*1e12
  let delay_last_ps = delay[29]*1e12
  let cell_swing_min_mv = swing_min*1e3
  let cell_swing_max_mv = swing_max*1e3
  echo "span_ps = $&span_ps"
  echo "delay_first_ps = $&delay_first_ps"
  echo "delay_last_ps = $&delay_last_ps"
  echo "cell_swing_min_mv = $&cell_swing_min_mv"
  echo "cell_swing_max_mv = $&cell_swing_max_mv"
else
  echo "a measurement failed, so no figure is printed"
end
.endc

.end
