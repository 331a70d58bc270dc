v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
mux_slice.sch                one input of the odd/even tap mux
=============================================================================} -640 -420 0 0 0.3 0.3 {}
T {pins} -640 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -240 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -600 -210 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -500 -240 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -500 -210 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -600 -170 0 0 {name=p5 lab=sel_n}
C {devices/ipin.sym} -600 -140 0 0 {name=p6 lab=vbt}
C {devices/iopin.sym} -500 -170 0 0 {name=p7 lab=dvdd}
C {devices/iopin.sym} -500 -140 0 0 {name=p8 lab=gnd}

T {degenerated input pair} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} 220 0 2 0 {name=l8 sig_type=std_logic lab=gnd}
T {smallest HBT, keeps the shared mux node light} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=R1 w=0.5e-6 l=0.73e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 20 130 0 0 {name=l10 sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 220 100 0 0 {name=R2 w=0.5e-6 l=0.73e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l11 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} 220 130 0 0 {name=l12 sig_type=std_logic lab=tail}
T {about 520 ohm, not 690: the 0.42 mA tail must steer nearly fully to keep 130 mV on the bus at slow} 240 90 0 0 0.2 0.2 {}

T {tail, twice the unit} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 220 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 120 190 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 220 0 0 {name=l14 sig_type=std_logic lab=tail_base}
C {devices/lab_pin.sym} 120 250 0 0 {name=l15 sig_type=std_logic lab=tail_emitter}
C {devices/lab_pin.sym} 120 220 2 0 {name=l16 sig_type=std_logic lab=gnd}
T {Nx=2 mirrors two unit tails, 0.42 mA} 140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 320 0 0 {name=R3 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 120 290 0 0 {name=l17 sig_type=std_logic lab=tail_emitter}
C {devices/lab_pin.sym} 120 350 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {unit emitter resistor 1.0k as the bias replica's, m=2 with Nx=2} 140 310 0 0 0.2 0.2 {}

T {tail switch} -280 80 0 0 0.3 0.3 {}
T {sel_n: active low, from the inverter of the slice's pin cell} -480 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 120 0 0 {name=l19 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} -220 150 0 0 {name=l20 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} -180 180 0 0 {name=l21 sig_type=std_logic lab=tail_base}
C {devices/lab_pin.sym} -180 150 2 0 {name=l22 sig_type=std_logic lab=vbt}
T {pass from vbt, carries only base current. Well on vbt, so it never clamps vbt while dvdd is down} -160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 220 0 0 {name=l23 sig_type=std_logic lab=tail_base}
C {devices/lab_pin.sym} -220 250 0 0 {name=l24 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} -180 280 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -180 250 2 0 {name=l26 sig_type=std_logic lab=gnd}
T {holds the off tail's base at gnd} -160 260 0 0 0.2 0.2 {}

