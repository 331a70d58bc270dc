v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
outbuf.sch                 CML driver of the host clock tree
=============================================================================} -320 -560 0 0 0.3 0.3 {}
T {pins} -320 -440 0 0 0.3 0.3 {}
T {predriver} 60 -440 0 0 0.3 0.3 {}
T {output stage} 660 -440 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=in_n}
C {opin.sym} -220 -400 0 0 {name=p3 lab=out_p}
C {opin.sym} -220 -380 0 0 {name=p4 lab=out_n}
C {iopin.sym} -300 -360 0 0 {name=p5 lab=vbt}
C {iopin.sym} -300 -340 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -320 0 0 {name=p7 lab=gnd}

T {route from the interpolator} -140 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 -330 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 -360 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -100 -300 0 0 {name=l2 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -20 -330 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l3 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -20 -300 0 0 {name=l4 sig_type=std_logic lab=gnd}

T {3 x 2.0 kohm: 420 mV at three 0.21 mA tails} 110 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -330 0 0 {name=R1 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=3}
C {lab_pin.sym} 100 -360 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 -300 0 0 {name=l6 sig_type=std_logic lab=drive_n}
C {sg13g2_pr/rppd.sym} 260 -330 0 0 {name=R2 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=3}
C {lab_pin.sym} 260 -360 0 0 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 260 -300 0 0 {name=l8 sig_type=std_logic lab=drive_p}
T {unit pair, light load on the interpolator} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 80 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 -230 0 0 {name=l9 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 60 -200 0 0 {name=l10 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 100 -170 0 0 {name=l11 sig_type=std_logic lab=tail_drive}
C {lab_pin.sym} 100 -200 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 240 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -230 0 0 {name=l13 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 220 -200 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 260 -170 0 0 {name=l15 sig_type=std_logic lab=tail_drive}
C {lab_pin.sym} 260 -200 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {three 0.21 mA tails: about 35 ps edges into the Nx=2 pair} 200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 180 -130 0 0 {name=l17 sig_type=std_logic lab=tail_drive}
C {lab_pin.sym} 140 -100 0 0 {name=l18 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 180 -70 0 0 {name=l19 sig_type=std_logic lab=degen_drive}
C {lab_pin.sym} 180 -100 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {1.0 kohm / 3: degeneration of the 0.21 mA unit} 200 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 0 0 0 {name=R3 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=3}
C {lab_pin.sym} 180 -30 0 0 {name=l21 sig_type=std_logic lab=degen_drive}
C {lab_pin.sym} 180 30 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {stage wire estimate} 330 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 -330 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 -360 0 0 {name=l23 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 340 -300 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 420 -330 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 -360 0 0 {name=l25 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 420 -300 0 0 {name=l26 sig_type=std_logic lab=gnd}

T {10 x 1.9 kohm: 400 mV at ten slices} 710 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -330 0 0 {name=R4 w=0.5e-6 l=3.49e-6 model=rppd body=gnd spiceprefix=X b=0 m=10}
C {lab_pin.sym} 700 -360 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 -300 0 0 {name=l28 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rppd.sym} 860 -330 0 0 {name=R5 w=0.5e-6 l=3.49e-6 model=rppd body=gnd spiceprefix=X b=0 m=10}
C {lab_pin.sym} 860 -360 0 0 {name=l29 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 860 -300 0 0 {name=l30 sig_type=std_logic lab=out_p}
T {Nx=2: 2.1 mA without high injection} 660 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 700 -230 0 0 {name=l31 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 660 -200 0 0 {name=l32 sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 700 -170 0 0 {name=l33 sig_type=std_logic lab=tail_out}
C {lab_pin.sym} 700 -200 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 860 -230 0 0 {name=l35 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 820 -200 0 0 {name=l36 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 860 -170 0 0 {name=l37 sig_type=std_logic lab=tail_out}
C {lab_pin.sym} 860 -200 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {ten slices: edges under 60 ps into 150 fF slow} 800 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 760 -100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 780 -130 0 0 {name=l39 sig_type=std_logic lab=tail_out}
C {lab_pin.sym} 740 -100 0 0 {name=l40 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 780 -70 0 0 {name=l41 sig_type=std_logic lab=degen_out}
C {lab_pin.sym} 780 -100 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {950 ohm / 10: 5% under the unit, so the swing stays over 340 mV at every corner} 800 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R6 w=0.5e-6 l=1.59e-6 model=rppd body=gnd spiceprefix=X b=0 m=10}
C {lab_pin.sym} 780 -30 0 0 {name=l43 sig_type=std_logic lab=degen_out}
C {lab_pin.sym} 780 30 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {route to the tree root} 930 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 -330 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 940 -360 0 0 {name=l45 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 940 -300 0 0 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1020 -330 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1020 -360 0 0 {name=l47 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1020 -300 0 0 {name=l48 sig_type=std_logic lab=gnd}
