* =============================================================================
* line.spice                   graduated tapped delay line, 30 stages
* =============================================================================

* en_nk is active low: low turns on the tails of stage k. It comes from the
* inverter of the stage's pin cell. Every stage has one pass and one pull-down
* on the tail bases of all its cells.
.subckt line in_p in_n
+ tap0_p  tap0_n  tap1_p  tap1_n  tap2_p  tap2_n  tap3_p  tap3_n  tap4_p  tap4_n
+ tap5_p  tap5_n  tap6_p  tap6_n  tap7_p  tap7_n  tap8_p  tap8_n  tap9_p  tap9_n
+ tap10_p tap10_n tap11_p tap11_n tap12_p tap12_n tap13_p tap13_n tap14_p tap14_n
+ tap15_p tap15_n tap16_p tap16_n tap17_p tap17_n tap18_p tap18_n tap19_p tap19_n
+ tap20_p tap20_n tap21_p tap21_n tap22_p tap22_n tap23_p tap23_n tap24_p tap24_n
+ tap25_p tap25_n tap26_p tap26_n tap27_p tap27_n tap28_p tap28_n tap29_p tap29_n
+ en_n0  en_n1  en_n2  en_n3  en_n4  en_n5  en_n6  en_n7  en_n8  en_n9
+ en_n10 en_n11 en_n12 en_n13 en_n14 en_n15 en_n16 en_n17 en_n18 en_n19
+ en_n20 en_n21 en_n22 en_n23 en_n24 en_n25 en_n26 en_n27 en_n28 en_n29
+ vbt vcc gnd

* -----------------------------------------------------------------------------
* stages 0 to 19, one cell each
* -----------------------------------------------------------------------------
Xstage0     in_p       in_n       tap0_p     tap0_n     base0     vcc gnd cml_cell
Xstage1     tap0_p     tap0_n     tap1_p     tap1_n     base1     vcc gnd cml_cell
Xstage2     tap1_p     tap1_n     tap2_p     tap2_n     base2     vcc gnd cml_cell
Xstage3     tap2_p     tap2_n     tap3_p     tap3_n     base3     vcc gnd cml_cell
Xstage4     tap3_p     tap3_n     tap4_p     tap4_n     base4     vcc gnd cml_cell
Xstage5     tap4_p     tap4_n     tap5_p     tap5_n     base5     vcc gnd cml_cell
Xstage6     tap5_p     tap5_n     tap6_p     tap6_n     base6     vcc gnd cml_cell
Xstage7     tap6_p     tap6_n     tap7_p     tap7_n     base7     vcc gnd cml_cell
Xstage8     tap7_p     tap7_n     tap8_p     tap8_n     base8     vcc gnd cml_cell
Xstage9     tap8_p     tap8_n     tap9_p     tap9_n     base9     vcc gnd cml_cell
Xstage10    tap9_p     tap9_n     tap10_p    tap10_n    base10    vcc gnd cml_cell
Xstage11    tap10_p    tap10_n    tap11_p    tap11_n    base11    vcc gnd cml_cell
Xstage12    tap11_p    tap11_n    tap12_p    tap12_n    base12    vcc gnd cml_cell
Xstage13    tap12_p    tap12_n    tap13_p    tap13_n    base13    vcc gnd cml_cell
Xstage14    tap13_p    tap13_n    tap14_p    tap14_n    base14    vcc gnd cml_cell
Xstage15    tap14_p    tap14_n    tap15_p    tap15_n    base15    vcc gnd cml_cell
Xstage16    tap15_p    tap15_n    tap16_p    tap16_n    base16    vcc gnd cml_cell
Xstage17    tap16_p    tap16_n    tap17_p    tap17_n    base17    vcc gnd cml_cell
Xstage18    tap17_p    tap17_n    tap18_p    tap18_n    base18    vcc gnd cml_cell
Xstage19    tap18_p    tap18_n    tap19_p    tap19_n    base19    vcc gnd cml_cell

* -----------------------------------------------------------------------------
* stages 20 and 21, two cells each
* -----------------------------------------------------------------------------
Xstage20_0  tap19_p    tap19_n    mid20_0_p  mid20_0_n  base20    vcc gnd cml_cell
Xstage20_1  mid20_0_p  mid20_0_n  tap20_p    tap20_n    base20    vcc gnd cml_cell
Xstage21_0  tap20_p    tap20_n    mid21_0_p  mid21_0_n  base21    vcc gnd cml_cell
Xstage21_1  mid21_0_p  mid21_0_n  tap21_p    tap21_n    base21    vcc gnd cml_cell

* -----------------------------------------------------------------------------
* stages 22 to 29, three cells each
* -----------------------------------------------------------------------------
Xstage22_0  tap21_p    tap21_n    mid22_0_p  mid22_0_n  base22    vcc gnd cml_cell
Xstage22_1  mid22_0_p  mid22_0_n  mid22_1_p  mid22_1_n  base22    vcc gnd cml_cell
Xstage22_2  mid22_1_p  mid22_1_n  tap22_p    tap22_n    base22    vcc gnd cml_cell
Xstage23_0  tap22_p    tap22_n    mid23_0_p  mid23_0_n  base23    vcc gnd cml_cell
Xstage23_1  mid23_0_p  mid23_0_n  mid23_1_p  mid23_1_n  base23    vcc gnd cml_cell
Xstage23_2  mid23_1_p  mid23_1_n  tap23_p    tap23_n    base23    vcc gnd cml_cell
Xstage24_0  tap23_p    tap23_n    mid24_0_p  mid24_0_n  base24    vcc gnd cml_cell
Xstage24_1  mid24_0_p  mid24_0_n  mid24_1_p  mid24_1_n  base24    vcc gnd cml_cell
Xstage24_2  mid24_1_p  mid24_1_n  tap24_p    tap24_n    base24    vcc gnd cml_cell
Xstage25_0  tap24_p    tap24_n    mid25_0_p  mid25_0_n  base25    vcc gnd cml_cell
Xstage25_1  mid25_0_p  mid25_0_n  mid25_1_p  mid25_1_n  base25    vcc gnd cml_cell
Xstage25_2  mid25_1_p  mid25_1_n  tap25_p    tap25_n    base25    vcc gnd cml_cell
Xstage26_0  tap25_p    tap25_n    mid26_0_p  mid26_0_n  base26    vcc gnd cml_cell
Xstage26_1  mid26_0_p  mid26_0_n  mid26_1_p  mid26_1_n  base26    vcc gnd cml_cell
Xstage26_2  mid26_1_p  mid26_1_n  tap26_p    tap26_n    base26    vcc gnd cml_cell
Xstage27_0  tap26_p    tap26_n    mid27_0_p  mid27_0_n  base27    vcc gnd cml_cell
Xstage27_1  mid27_0_p  mid27_0_n  mid27_1_p  mid27_1_n  base27    vcc gnd cml_cell
Xstage27_2  mid27_1_p  mid27_1_n  tap27_p    tap27_n    base27    vcc gnd cml_cell
Xstage28_0  tap27_p    tap27_n    mid28_0_p  mid28_0_n  base28    vcc gnd cml_cell
Xstage28_1  mid28_0_p  mid28_0_n  mid28_1_p  mid28_1_n  base28    vcc gnd cml_cell
Xstage28_2  mid28_1_p  mid28_1_n  tap28_p    tap28_n    base28    vcc gnd cml_cell
Xstage29_0  tap28_p    tap28_n    mid29_0_p  mid29_0_n  base29    vcc gnd cml_cell
Xstage29_1  mid29_0_p  mid29_0_n  mid29_1_p  mid29_1_n  base29    vcc gnd cml_cell
Xstage29_2  mid29_1_p  mid29_1_n  tap29_p    tap29_n    base29    vcc gnd cml_cell

* -----------------------------------------------------------------------------
* tail switches
* -----------------------------------------------------------------------------
* The pass is 0.5 um a cell, so each tail base sees the drop of a single-cell
* stage. Its well is on vbt, so no well clamps vbt while the rails come up.
Xpass0      base0     en_n0  vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold0      base0     en_n0  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass1      base1     en_n1  vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold1      base1     en_n1  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass2      base2     en_n2  vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold2      base2     en_n2  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass3      base3     en_n3  vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold3      base3     en_n3  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass4      base4     en_n4  vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold4      base4     en_n4  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass5      base5     en_n5  vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold5      base5     en_n5  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass6      base6     en_n6  vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold6      base6     en_n6  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass7      base7     en_n7  vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold7      base7     en_n7  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass8      base8     en_n8  vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold8      base8     en_n8  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass9      base9     en_n9  vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold9      base9     en_n9  gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass10     base10    en_n10 vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold10     base10    en_n10 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass11     base11    en_n11 vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold11     base11    en_n11 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass12     base12    en_n12 vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold12     base12    en_n12 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass13     base13    en_n13 vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold13     base13    en_n13 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass14     base14    en_n14 vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold14     base14    en_n14 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass15     base15    en_n15 vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold15     base15    en_n15 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass16     base16    en_n16 vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold16     base16    en_n16 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass17     base17    en_n17 vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold17     base17    en_n17 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass18     base18    en_n18 vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold18     base18    en_n18 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass19     base19    en_n19 vbt vbt sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xhold19     base19    en_n19 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass20     base20    en_n20 vbt vbt sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
Xhold20     base20    en_n20 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass21     base21    en_n21 vbt vbt sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
Xhold21     base21    en_n21 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass22     base22    en_n22 vbt vbt sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
Xhold22     base22    en_n22 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass23     base23    en_n23 vbt vbt sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
Xhold23     base23    en_n23 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass24     base24    en_n24 vbt vbt sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
Xhold24     base24    en_n24 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass25     base25    en_n25 vbt vbt sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
Xhold25     base25    en_n25 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass26     base26    en_n26 vbt vbt sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
Xhold26     base26    en_n26 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass27     base27    en_n27 vbt vbt sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
Xhold27     base27    en_n27 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass28     base28    en_n28 vbt vbt sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
Xhold28     base28    en_n28 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpass29     base29    en_n29 vbt vbt sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
Xhold29     base29    en_n29 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* -----------------------------------------------------------------------------
* inner-node trim, stages 20 to 29
* -----------------------------------------------------------------------------
* An inner node carries no tap route or mux input. 4.0 fF on top of the
* cell's 16.4 fF keeps the delays of stages 20 to 29 at the old unit's.
* It sits here because a cell parameter can't reach the netlisted cell.
Xtrim20_0_p    vcc mid20_0_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim20_0_n    vcc mid20_0_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim21_0_p    vcc mid21_0_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim21_0_n    vcc mid21_0_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim22_0_p    vcc mid22_0_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim22_0_n    vcc mid22_0_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim22_1_p    vcc mid22_1_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim22_1_n    vcc mid22_1_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim23_0_p    vcc mid23_0_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim23_0_n    vcc mid23_0_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim23_1_p    vcc mid23_1_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim23_1_n    vcc mid23_1_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim24_0_p    vcc mid24_0_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim24_0_n    vcc mid24_0_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim24_1_p    vcc mid24_1_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim24_1_n    vcc mid24_1_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim25_0_p    vcc mid25_0_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim25_0_n    vcc mid25_0_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim25_1_p    vcc mid25_1_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim25_1_n    vcc mid25_1_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim26_0_p    vcc mid26_0_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim26_0_n    vcc mid26_0_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim26_1_p    vcc mid26_1_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim26_1_n    vcc mid26_1_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim27_0_p    vcc mid27_0_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim27_0_n    vcc mid27_0_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim27_1_p    vcc mid27_1_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim27_1_n    vcc mid27_1_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim28_0_p    vcc mid28_0_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim28_0_n    vcc mid28_0_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim28_1_p    vcc mid28_1_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim28_1_n    vcc mid28_1_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim29_0_p    vcc mid29_0_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim29_0_n    vcc mid29_0_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim29_1_p    vcc mid29_1_p  cap_cmim w=1.58e-6 l=1.58e-6 m=1
Xtrim29_1_n    vcc mid29_1_n  cap_cmim w=1.58e-6 l=1.58e-6 m=1

* -----------------------------------------------------------------------------
* tap routes to the mux, estimated
* -----------------------------------------------------------------------------
* The cell carries its own short wire to the next cell. Each tap adds its run
* to the mux inputs, which brings a single-cell stage to the 45 ps budget.
Xroute0_p   tap0_p     gnd cparasitic c=10f
Xroute0_n   tap0_n     gnd cparasitic c=10f
Xroute1_p   tap1_p     gnd cparasitic c=10f
Xroute1_n   tap1_n     gnd cparasitic c=10f
Xroute2_p   tap2_p     gnd cparasitic c=10f
Xroute2_n   tap2_n     gnd cparasitic c=10f
Xroute3_p   tap3_p     gnd cparasitic c=10f
Xroute3_n   tap3_n     gnd cparasitic c=10f
Xroute4_p   tap4_p     gnd cparasitic c=10f
Xroute4_n   tap4_n     gnd cparasitic c=10f
Xroute5_p   tap5_p     gnd cparasitic c=10f
Xroute5_n   tap5_n     gnd cparasitic c=10f
Xroute6_p   tap6_p     gnd cparasitic c=10f
Xroute6_n   tap6_n     gnd cparasitic c=10f
Xroute7_p   tap7_p     gnd cparasitic c=10f
Xroute7_n   tap7_n     gnd cparasitic c=10f
Xroute8_p   tap8_p     gnd cparasitic c=10f
Xroute8_n   tap8_n     gnd cparasitic c=10f
Xroute9_p   tap9_p     gnd cparasitic c=10f
Xroute9_n   tap9_n     gnd cparasitic c=10f
Xroute10_p  tap10_p    gnd cparasitic c=10f
Xroute10_n  tap10_n    gnd cparasitic c=10f
Xroute11_p  tap11_p    gnd cparasitic c=10f
Xroute11_n  tap11_n    gnd cparasitic c=10f
Xroute12_p  tap12_p    gnd cparasitic c=10f
Xroute12_n  tap12_n    gnd cparasitic c=10f
Xroute13_p  tap13_p    gnd cparasitic c=10f
Xroute13_n  tap13_n    gnd cparasitic c=10f
Xroute14_p  tap14_p    gnd cparasitic c=10f
Xroute14_n  tap14_n    gnd cparasitic c=10f
Xroute15_p  tap15_p    gnd cparasitic c=10f
Xroute15_n  tap15_n    gnd cparasitic c=10f
Xroute16_p  tap16_p    gnd cparasitic c=10f
Xroute16_n  tap16_n    gnd cparasitic c=10f
Xroute17_p  tap17_p    gnd cparasitic c=10f
Xroute17_n  tap17_n    gnd cparasitic c=10f
Xroute18_p  tap18_p    gnd cparasitic c=10f
Xroute18_n  tap18_n    gnd cparasitic c=10f
Xroute19_p  tap19_p    gnd cparasitic c=10f
Xroute19_n  tap19_n    gnd cparasitic c=10f
Xroute20_p  tap20_p    gnd cparasitic c=10f
Xroute20_n  tap20_n    gnd cparasitic c=10f
Xroute21_p  tap21_p    gnd cparasitic c=10f
Xroute21_n  tap21_n    gnd cparasitic c=10f
Xroute22_p  tap22_p    gnd cparasitic c=10f
Xroute22_n  tap22_n    gnd cparasitic c=10f
Xroute23_p  tap23_p    gnd cparasitic c=10f
Xroute23_n  tap23_n    gnd cparasitic c=10f
Xroute24_p  tap24_p    gnd cparasitic c=10f
Xroute24_n  tap24_n    gnd cparasitic c=10f
Xroute25_p  tap25_p    gnd cparasitic c=10f
Xroute25_n  tap25_n    gnd cparasitic c=10f
Xroute26_p  tap26_p    gnd cparasitic c=10f
Xroute26_n  tap26_n    gnd cparasitic c=10f
Xroute27_p  tap27_p    gnd cparasitic c=10f
Xroute27_n  tap27_n    gnd cparasitic c=10f
Xroute28_p  tap28_p    gnd cparasitic c=10f
Xroute28_n  tap28_n    gnd cparasitic c=10f
Xroute29_p  tap29_p    gnd cparasitic c=10f
Xroute29_n  tap29_n    gnd cparasitic c=10f

.ends line
