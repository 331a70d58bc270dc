v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
interp_load.sch              summing node load and output stage
=============================================================================} -640 -420 0 0 0.3 0.3 {}
T {pins} -640 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -240 0 0 {name=p1 lab=sum_p}
C {devices/iopin.sym} -600 -210 0 0 {name=p2 lab=sum_n}
C {devices/ipin.sym} -700 -240 0 0 {name=p11 lab=even_p}
C {devices/ipin.sym} -700 -210 0 0 {name=p12 lab=even_n}
C {devices/ipin.sym} -700 -180 0 0 {name=p13 lab=odd_p}
C {devices/ipin.sym} -700 -150 0 0 {name=p14 lab=odd_n}
C {devices/opin.sym} -500 -240 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -500 -210 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -600 -180 0 0 {name=p5 lab=region0}
T {region0 connects to nothing, because region 01 adds no load} -760 -60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -150 0 0 {name=p6 lab=region1}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=vbt}
C {devices/iopin.sym} -500 -180 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -500 -150 0 0 {name=p9 lab=dvdd}
C {devices/iopin.sym} -500 -120 0 0 {name=p10 lab=gnd}

T {summing node load} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1.0e-6 l=4.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sum_p}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=1.0e-6 l=4.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=sum_n}
T {about 1.1k, 550 mV DC from ten 50 uA segments, so region 11 keeps 150 mV at slow. The bare node then sits at 130 ps, so region 01 needs no added load} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 120 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 0 {name=l5 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 0 150 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 120 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 90 0 0 {name=l7 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 200 150 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {estimated bus past ten segments} 20 110 0 0 0.2 0.2 {}

T {region 11 capacitance} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l25 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 800 30 0 0 {name=l26 sig_type=std_logic lab=plate1_p}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C6 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l27 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l28 sig_type=std_logic lab=plate1_n}
T {about 45 fF more, 180 ps, 1.5 times the three-cell stage} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 120 0 0 {name=M3 l=0.13u w=10u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 90 0 0 {name=l29 sig_type=std_logic lab=plate1_p}
C {devices/lab_pin.sym} 760 120 0 0 {name=l30 sig_type=std_logic lab=region1}
C {devices/lab_pin.sym} 800 150 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 800 120 2 0 {name=l32 sig_type=std_logic lab=gnd}
T {about 15 ohm, keeps the plate within 20 mV of gnd} 820 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 120 0 0 {name=M4 l=0.13u w=10u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 90 0 0 {name=l33 sig_type=std_logic lab=plate1_n}
C {devices/lab_pin.sym} 960 120 0 0 {name=l34 sig_type=std_logic lab=region1}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1000 120 2 0 {name=l36 sig_type=std_logic lab=gnd}
T {same as M3} 1020 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=R5 w=0.5e-6 l=39e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 220 0 0 {name=l37 sig_type=std_logic lab=plate1_p}
C {devices/lab_pin.sym} 800 280 0 0 {name=l38 sig_type=std_logic lab=plate_bias}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=R6 w=0.5e-6 l=39e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l39 sig_type=std_logic lab=plate1_n}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l40 sig_type=std_logic lab=plate_bias}
T {20 kohm, holds an open plate mid-rail} 1020 240 0 0 0.2 0.2 {}

T {Open plates sit at half of dvdd, so the swing they follow stays inside the 1.2 V range} 400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 450 0 0 {name=R7 w=0.5e-6 l=39e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 420 0 0 {name=l41 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 400 480 0 0 {name=l42 sig_type=std_logic lab=plate_bias}
C {sg13g2_pr/rppd.sym} 600 450 0 0 {name=R8 w=0.5e-6 l=39e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 420 0 0 {name=l43 sig_type=std_logic lab=plate_bias}
C {devices/lab_pin.sym} 600 480 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {20 kohm each, 30 uA from dvdd} 420 440 0 0 0.2 0.2 {}

T {neutralization} 800 340 0 0 0.3 0.3 {}
T {Each mux node reaches the opposite sum node through ten collector-base capacitances. An equal cap to the same-side sum node cancels that coupling, so a zero-weight mux can change its tap without moving out.} 800 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=C7 model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 0 {name=l63 sig_type=std_logic lab=even_p}
C {devices/lab_pin.sym} 800 530 0 0 {name=l64 sig_type=std_logic lab=sum_p}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=C8 model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l65 sig_type=std_logic lab=even_n}
C {devices/lab_pin.sym} 900 530 0 0 {name=l66 sig_type=std_logic lab=sum_n}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=C9 model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l67 sig_type=std_logic lab=odd_p}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l68 sig_type=std_logic lab=sum_p}
C {sg13g2_pr/cap_cmim.sym} 1100 500 0 0 {name=C10 model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l69 sig_type=std_logic lab=odd_n}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l70 sig_type=std_logic lab=sum_n}
T {10 fF, ten times the Cbc of one input} 820 570 0 0 0.2 0.2 {}

T {output stage} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 420 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 390 0 0 {name=l45 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -20 420 0 0 {name=l46 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 20 450 0 0 {name=l47 sig_type=std_logic lab=out_tail}
C {devices/lab_pin.sym} 20 420 2 0 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 420 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 390 0 0 {name=l49 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 180 420 0 0 {name=l50 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 220 450 0 0 {name=l51 sig_type=std_logic lab=out_tail}
C {devices/lab_pin.sym} 220 420 2 0 {name=l52 sig_type=std_logic lab=gnd}
T {plain pair, restores the slow summed edge} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 540 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 510 0 0 {name=l53 sig_type=std_logic lab=out_tail}
C {devices/lab_pin.sym} 80 540 0 0 {name=l54 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 120 570 0 0 {name=l55 sig_type=std_logic lab=out_tail_emitter}
C {devices/lab_pin.sym} 120 540 2 0 {name=l56 sig_type=std_logic lab=gnd}
T {unit tail, always on} 140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 640 0 0 {name=R9 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 610 0 0 {name=l57 sig_type=std_logic lab=out_tail_emitter}
C {devices/lab_pin.sym} 120 670 0 0 {name=l58 sig_type=std_logic lab=gnd}
T {unit emitter resistor 1.0k, 0.21 mA} 140 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 420 0 0 {name=R10 w=0.5e-6 l=2.99e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 390 0 0 {name=l59 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -100 450 0 0 {name=l60 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rppd.sym} 300 420 0 0 {name=R11 w=0.5e-6 l=2.99e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 390 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 450 0 0 {name=l62 sig_type=std_logic lab=out_n}
T {about 1.65k, 348 mV at 0.21 mA} 320 410 0 0 0.2 0.2 {}
