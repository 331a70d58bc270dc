v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
pi_slice.sch                 one segment of the ten-step interpolator
=============================================================================} -640 -420 0 0 0.3 0.3 {}
T {pins} -640 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -240 0 0 {name=p1 lab=even_p}
C {devices/ipin.sym} -600 -210 0 0 {name=p2 lab=even_n}
C {devices/ipin.sym} -600 -180 0 0 {name=p3 lab=odd_p}
C {devices/ipin.sym} -600 -150 0 0 {name=p4 lab=odd_n}
C {devices/opin.sym} -500 -240 0 0 {name=p5 lab=sum_p}
C {devices/opin.sym} -500 -210 0 0 {name=p6 lab=sum_n}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=therm}
C {devices/ipin.sym} -600 -90 0 0 {name=p8 lab=vbt}
C {devices/iopin.sym} -500 -180 0 0 {name=p9 lab=dvdd}
C {devices/iopin.sym} -500 -150 0 0 {name=p10 lab=gnd}

T {even pair, on while therm is low} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=even_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=even_emitter_p}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=even_n}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=even_emitter_n}
C {devices/lab_pin.sym} 220 0 2 0 {name=l8 sig_type=std_logic lab=gnd}
T {smallest HBT, ten of them load each mux node} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=R1 w=0.5e-6 l=0.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 sig_type=std_logic lab=even_emitter_p}
C {devices/lab_pin.sym} 20 130 0 0 {name=l10 sig_type=std_logic lab=even_tail}
C {sg13g2_pr/rppd.sym} 220 100 0 0 {name=R2 w=0.5e-6 l=0.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l11 sig_type=std_logic lab=even_emitter_n}
C {devices/lab_pin.sym} 220 130 0 0 {name=l12 sig_type=std_logic lab=even_tail}
T {about 600 ohm, 1.5 times for two thirds of the segment, keeps the input capacitance equal on and off} 240 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 220 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 190 0 0 {name=l13 sig_type=std_logic lab=even_tail}
C {devices/lab_pin.sym} 80 220 0 0 {name=l14 sig_type=std_logic lab=even_base}
C {devices/lab_pin.sym} 120 250 0 0 {name=l15 sig_type=std_logic lab=even_tail_emitter}
C {devices/lab_pin.sym} 120 220 2 0 {name=l16 sig_type=std_logic lab=gnd}
T {one segment, a quarter of the unit tail, 50 uA} 140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 320 0 0 {name=R3 w=0.5e-6 l=9.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 290 0 0 {name=l17 sig_type=std_logic lab=even_tail_emitter}
C {devices/lab_pin.sym} 120 350 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {about 5.0 kohm for 50 uA from vbt} 140 310 0 0 0.2 0.2 {}

T {odd pair, on while therm is high} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l35 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l36 sig_type=std_logic lab=odd_p}
C {devices/lab_pin.sym} 420 30 0 0 {name=l37 sig_type=std_logic lab=odd_emitter_p}
C {devices/lab_pin.sym} 420 0 2 0 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l39 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l40 sig_type=std_logic lab=odd_n}
C {devices/lab_pin.sym} 620 30 0 0 {name=l41 sig_type=std_logic lab=odd_emitter_n}
C {devices/lab_pin.sym} 620 0 2 0 {name=l42 sig_type=std_logic lab=gnd}
T {same as the even pair} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=R4 w=0.5e-6 l=0.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l43 sig_type=std_logic lab=odd_emitter_p}
C {devices/lab_pin.sym} 420 130 0 0 {name=l44 sig_type=std_logic lab=odd_tail}
C {sg13g2_pr/rppd.sym} 620 100 0 0 {name=R5 w=0.5e-6 l=0.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 70 0 0 {name=l45 sig_type=std_logic lab=odd_emitter_n}
C {devices/lab_pin.sym} 620 130 0 0 {name=l46 sig_type=std_logic lab=odd_tail}
T {same as the even pair} 640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 220 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 190 0 0 {name=l47 sig_type=std_logic lab=odd_tail}
C {devices/lab_pin.sym} 480 220 0 0 {name=l48 sig_type=std_logic lab=odd_base}
C {devices/lab_pin.sym} 520 250 0 0 {name=l49 sig_type=std_logic lab=odd_tail_emitter}
C {devices/lab_pin.sym} 520 220 2 0 {name=l50 sig_type=std_logic lab=gnd}
T {same as the even tail} 540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=R6 w=0.5e-6 l=9.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 290 0 0 {name=l51 sig_type=std_logic lab=odd_tail_emitter}
C {devices/lab_pin.sym} 520 350 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {same as the even tail} 540 310 0 0 0.2 0.2 {}

T {tail switches} -280 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 120 0 0 {name=l19 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} -220 150 0 0 {name=l20 sig_type=std_logic lab=therm}
C {devices/lab_pin.sym} -180 180 0 0 {name=l21 sig_type=std_logic lab=even_base}
C {devices/lab_pin.sym} -180 150 2 0 {name=l22 sig_type=std_logic lab=vbt}
T {pass from vbt, carries only base current. Well on vbt, so it never clamps vbt while dvdd is down} -160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 220 0 0 {name=l23 sig_type=std_logic lab=even_base}
C {devices/lab_pin.sym} -220 250 0 0 {name=l24 sig_type=std_logic lab=therm}
C {devices/lab_pin.sym} -180 280 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -180 250 2 0 {name=l26 sig_type=std_logic lab=gnd}
T {holds the off tail's base at gnd} -160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 0 {name=l53 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} -220 400 0 0 {name=l54 sig_type=std_logic lab=therm_b}
C {devices/lab_pin.sym} -180 430 0 0 {name=l55 sig_type=std_logic lab=odd_base}
C {devices/lab_pin.sym} -180 400 2 0 {name=l56 sig_type=std_logic lab=vbt}
T {same as the even pass} -160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 470 0 0 {name=l57 sig_type=std_logic lab=odd_base}
C {devices/lab_pin.sym} -220 500 0 0 {name=l58 sig_type=std_logic lab=therm_b}
C {devices/lab_pin.sym} -180 530 0 0 {name=l59 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -180 500 2 0 {name=l60 sig_type=std_logic lab=gnd}
T {same as the even pull-down} -160 510 0 0 0.2 0.2 {}

T {therm inverter} -480 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 150 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 120 0 0 {name=l27 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} -420 150 0 0 {name=l28 sig_type=std_logic lab=therm}
C {devices/lab_pin.sym} -380 180 0 0 {name=l29 sig_type=std_logic lab=therm_b}
C {devices/lab_pin.sym} -380 150 2 0 {name=l30 sig_type=std_logic lab=dvdd}
T {twice the NMOS for even edges} -360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 250 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 220 0 0 {name=l31 sig_type=std_logic lab=therm_b}
C {devices/lab_pin.sym} -420 250 0 0 {name=l32 sig_type=std_logic lab=therm}
C {devices/lab_pin.sym} -380 280 0 0 {name=l33 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -380 250 2 0 {name=l34 sig_type=std_logic lab=gnd}
T {small, switches once per code change} -360 260 0 0 0.2 0.2 {}
