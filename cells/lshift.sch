v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
lshift.sch                   CML to c2c level shifter
=============================================================================} -420 -660 0 0 0.3 0.3 {}
T {pins} -420 -540 0 0 0.3 0.3 {}
T {followers} -40 -540 0 0 0.3 0.3 {}
T {dividers, 0.470 of the emitter} 420 -540 0 0 0.3 0.3 {}
T {The divider scales the emitter's spread of supply and Vbe by 0.47 along with the signal,
which keeps the output common mode inside the c2c input window at the corner crossings.
C3 and C4 compensate the divider against the wire and c2c gate load (R3 C3 = R4 C_load), so
the ratio holds at 1.6 GHz. Without them the doubled divider left 89 mV of a 150 mV swing there.
R7 and R8 drop 0.2 V ahead of the tails, which keeps their Vce under the kit's 1.6 V
at the fast corner with 110 C and 2.625 V.} -420 260 0 0 0.2 0.2 {}
T {2.0 kohm: tail Vce, 0.2 V drop} 60 -250 0 0 0.2 0.2 {}
T {2.0 kohm: tail Vce, 0.2 V drop} 260 -250 0 0 0.2 0.2 {}
T {half-unit follower} -40 -355 0 0 0.2 0.2 {}
T {half-unit follower} 160 -355 0 0 0.2 0.2 {}
T {half-unit tail} -40 -155 0 0 0.2 0.2 {}
T {half-unit tail} 160 -155 0 0 0.2 0.2 {}
T {2.0 kohm: half unit, 0.11 mA} -60 -15 0 0 0.2 0.2 {}
T {2.0 kohm: half unit, 0.11 mA} 140 -15 0 0 0.2 0.2 {}
T {20.7 kohm: divider top, doubled} 400 -355 0 0 0.2 0.2 {}
T {18.3 kohm: divider bottom, doubled} 400 -155 0 0 0.2 0.2 {}
T {20.7 kohm: divider top, doubled} 640 -355 0 0 0.2 0.2 {}
T {18.3 kohm: divider bottom, doubled} 640 -155 0 0 0.2 0.2 {}
T {output wire estimate} 860 -255 0 0 0.2 0.2 {}
T {output wire estimate} 1020 -235 0 0 0.2 0.2 {}
C {ipin.sym} -380 -500 0 0 {name=p1 lab=in_p}
C {ipin.sym} -380 -480 0 0 {name=p2 lab=in_n}
C {opin.sym} -300 -460 0 0 {name=p3 lab=out_p}
C {opin.sym} -300 -440 0 0 {name=p4 lab=out_n}
C {ipin.sym} -380 -420 0 0 {name=p5 lab=vbt}
C {iopin.sym} -380 -400 0 0 {name=p6 lab=vcc}
C {iopin.sym} -380 -380 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 220 -370 0 1 {name=l7 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 220 -400 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 1 {name=l13 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 180 -200 0 0 {name=l14 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 220 -170 0 1 {name=l15 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 220 -200 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 20 -60 0 0 {name=R1 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -90 0 1 {name=l17 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 20 -30 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 220 -60 0 0 {name=R2 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -90 0 1 {name=l19 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 220 -30 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 440 -400 0 0 {name=R3 w=0.5e-6 l=41.03e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -430 0 1 {name=l21 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 440 -370 0 1 {name=l22 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rppd.sym} 440 -200 0 0 {name=R4 w=0.5e-6 l=36.35e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -230 0 1 {name=l23 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 440 -170 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 680 -400 0 0 {name=R5 w=0.5e-6 l=41.03e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -430 0 1 {name=l25 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 680 -370 0 1 {name=l26 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rppd.sym} 680 -200 0 0 {name=R6 w=0.5e-6 l=36.35e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -230 0 1 {name=l27 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 680 -170 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 -300 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l29 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 900 -270 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1060 -300 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l31 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1060 -270 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R7 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 1 {name=l33 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 100 -270 0 1 {name=l34 sig_type=std_logic lab=sink_p}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R8 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l35 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 300 -270 0 1 {name=l36 sig_type=std_logic lab=sink_n}
C {sg13g2_pr/cap_cmim.sym} 540 -300 0 0 {name=C3 model=cap_cmim w=3.16e-6 l=3.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l37 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 540 -270 0 1 {name=l38 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 780 -300 0 0 {name=C4 model=cap_cmim w=3.16e-6 l=3.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 1 {name=l39 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 780 -270 0 1 {name=l40 sig_type=std_logic lab=out_n}
T {15 fF: divider compensation} 520 -255 0 0 0.2 0.2 {}
T {15 fF: divider compensation} 760 -255 0 0 0.2 0.2 {}
