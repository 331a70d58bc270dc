v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
cml_ff.sch                   master-slave CML D flip-flop
=============================================================================} -420 -860 0 0 0.3 0.3 {}
T {pins} -420 -740 0 0 0.3 0.3 {}
T {clock followers} -60 -520 0 0 0.3 0.3 {}
T {master, tracks while ck is low} 460 -720 0 0 0.3 0.3 {}
T {slave, tracks while ck is high} 1360 -720 0 0 0.3 0.3 {}
T {The clock RC (R3, R4 into the clock-pair bases) delays the clock handover by about the
master's data time constant, so the decision flips with d and ck edges aligned.
Without it d had to lead ck by 16 ps at typical.
Q19 and Q20 cancel the kick of the slave's collectors into the master through its track pair,
which otherwise held each decision towards the previous one over a band of up to 2.4 ps.
R11 and R12 drop 0.2 V ahead of the follower tails, which keeps their Vce under the kit's
1.6 V at the fast corner with 110 C and 2.625 V.
The latch tails are 4x mirrors of Q21 with no emitter resistor, so their bases sit a Vbe at
a quarter of the density below vbt less a degeneration drop. A base on vbt sat 0.37 V above the
tail collector at the clock crossing at slow process, 0 C and 2.375 V.} -420 320 0 0 0.2 0.2 {}
T {2.0 kohm: tail Vce, 0.2 V drop} 60 -250 0 0 0.2 0.2 {}
T {2.0 kohm: tail Vce, 0.2 V drop} 260 -250 0 0 0.2 0.2 {}
T {half-unit follower} -40 -355 0 0 0.2 0.2 {}
T {half-unit follower} 160 -355 0 0 0.2 0.2 {}
T {half-unit tail} -40 -155 0 0 0.2 0.2 {}
T {half-unit tail} 160 -155 0 0 0.2 0.2 {}
T {2.0 kohm: half unit, 0.11 mA} -60 -15 0 0 0.2 0.2 {}
T {2.0 kohm: half unit, 0.11 mA} 140 -15 0 0 0.2 0.2 {}
T {3.5 kohm: aperture centring, 2.0k master loads} -60 125 0 0 0.2 0.2 {}
T {3.5 kohm: aperture centring, 2.0k master loads} 140 125 0 0 0.2 0.2 {}
T {wire estimate} -20 265 0 0 0.2 0.2 {}
T {wire estimate} 180 265 0 0 0.2 0.2 {}
T {2.0 kohm: 400 mV at 0.21 mA} 440 -555 0 0 0.2 0.2 {}
T {2.0 kohm: 400 mV at 0.21 mA} 640 -555 0 0 0.2 0.2 {}
T {wire estimate} 880 -555 0 0 0.2 0.2 {}
T {wire estimate} 980 -535 0 0 0.2 0.2 {}
T {unit device} 460 -355 0 0 0.2 0.2 {}
T {unit device} 660 -355 0 0 0.2 0.2 {}
T {unit device} 860 -355 0 0 0.2 0.2 {}
T {unit device} 1060 -355 0 0 0.2 0.2 {}
T {unit device} 560 -155 0 0 0.2 0.2 {}
T {unit device} 960 -155 0 0 0.2 0.2 {}
T {4x tail, mirror of Q21} 760 -15 0 0 0.2 0.2 {}
T {2.0 kohm: 400 mV at 0.21 mA} 1340 -555 0 0 0.2 0.2 {}
T {2.0 kohm: 400 mV at 0.21 mA} 1540 -555 0 0 0.2 0.2 {}
T {output wire estimate} 1780 -555 0 0 0.2 0.2 {}
T {output wire estimate} 1880 -535 0 0 0.2 0.2 {}
T {unit device} 1360 -355 0 0 0.2 0.2 {}
T {unit device} 1560 -355 0 0 0.2 0.2 {}
T {unit device} 1760 -355 0 0 0.2 0.2 {}
T {unit device} 1960 -355 0 0 0.2 0.2 {}
T {unit device} 1460 -155 0 0 0.2 0.2 {}
T {unit device} 1860 -155 0 0 0.2 0.2 {}
T {4x tail, mirror of Q21} 1660 -15 0 0 0.2 0.2 {}
T {latch tail bias} 1140 20 0 0 0.3 0.3 {}
T {4.9 kohm: a quarter of the tail current} 1240 65 0 0 0.2 0.2 {}
T {reference, 1x} 1240 185 0 0 0.2 0.2 {}
T {unit device, kick cancel} 1140 -155 0 0 0.2 0.2 {}
T {unit device, kick cancel} 2040 -155 0 0 0.2 0.2 {}
C {ipin.sym} -380 -700 0 0 {name=p1 lab=d_p}
C {ipin.sym} -380 -680 0 0 {name=p2 lab=d_n}
C {ipin.sym} -380 -660 0 0 {name=p3 lab=ck_p}
C {ipin.sym} -380 -640 0 0 {name=p4 lab=ck_n}
C {opin.sym} -300 -620 0 0 {name=p5 lab=q_p}
C {opin.sym} -300 -600 0 0 {name=p6 lab=q_n}
C {ipin.sym} -380 -580 0 0 {name=p7 lab=vbt}
C {iopin.sym} -380 -560 0 0 {name=p8 lab=vcc}
C {iopin.sym} -380 -540 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=ck_low_p}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 220 -370 0 1 {name=l7 sig_type=std_logic lab=ck_low_n}
C {lab_pin.sym} 220 -400 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=follower_emitter_p}
C {lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 1 {name=l13 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 180 -200 0 0 {name=l14 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 220 -170 0 1 {name=l15 sig_type=std_logic lab=follower_emitter_n}
C {lab_pin.sym} 220 -200 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 20 -60 0 0 {name=R1 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -90 0 1 {name=l17 sig_type=std_logic lab=follower_emitter_p}
C {lab_pin.sym} 20 -30 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 220 -60 0 0 {name=R2 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -90 0 1 {name=l19 sig_type=std_logic lab=follower_emitter_n}
C {lab_pin.sym} 220 -30 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 20 80 0 0 {name=R3 w=0.5e-6 l=6.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 50 0 1 {name=l21 sig_type=std_logic lab=ck_low_p}
C {lab_pin.sym} 20 110 0 1 {name=l22 sig_type=std_logic lab=ck_base_p}
C {sg13g2_pr/rppd.sym} 220 80 0 0 {name=R4 w=0.5e-6 l=6.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 50 0 1 {name=l23 sig_type=std_logic lab=ck_low_n}
C {lab_pin.sym} 220 110 0 1 {name=l24 sig_type=std_logic lab=ck_base_n}
C {sg13g2_pr/cap_cpara.sym} 20 220 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=ck_base_p}
C {lab_pin.sym} 20 250 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 220 220 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l27 sig_type=std_logic lab=ck_base_n}
C {lab_pin.sym} 220 250 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 720 -600 0 0 {name=R6 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -630 0 1 {name=l29 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 -570 0 1 {name=l30 sig_type=std_logic lab=master_p}
C {sg13g2_pr/rppd.sym} 520 -600 0 0 {name=R7 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -630 0 1 {name=l31 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 -570 0 1 {name=l32 sig_type=std_logic lab=master_n}
C {sg13g2_pr/cap_cpara.sym} 920 -600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l33 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 920 -570 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1020 -600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l35 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1020 -570 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -400 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -430 0 1 {name=l37 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 480 -400 0 0 {name=l38 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 520 -370 0 1 {name=l39 sig_type=std_logic lab=master_track}
C {lab_pin.sym} 520 -400 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 -400 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -430 0 1 {name=l41 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 680 -400 0 0 {name=l42 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 720 -370 0 1 {name=l43 sig_type=std_logic lab=master_track}
C {lab_pin.sym} 720 -400 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 -400 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -430 0 1 {name=l45 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 880 -400 0 0 {name=l46 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 920 -370 0 1 {name=l47 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 920 -400 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 -400 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -430 0 1 {name=l49 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1080 -400 0 0 {name=l50 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1120 -370 0 1 {name=l51 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 1120 -400 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 1 {name=l53 sig_type=std_logic lab=master_track}
C {lab_pin.sym} 580 -200 0 0 {name=l54 sig_type=std_logic lab=ck_base_n}
C {lab_pin.sym} 620 -170 0 1 {name=l55 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 620 -200 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -230 0 1 {name=l57 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 980 -200 0 0 {name=l58 sig_type=std_logic lab=ck_base_p}
C {lab_pin.sym} 1020 -170 0 1 {name=l59 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 1020 -200 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 -60 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 820 -90 0 1 {name=l61 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 780 -60 0 0 {name=l62 sig_type=std_logic lab=tail_base}
C {lab_pin.sym} 820 -30 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 -60 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1620 -600 0 0 {name=R9 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -630 0 1 {name=l67 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1620 -570 0 1 {name=l68 sig_type=std_logic lab=q_p}
C {sg13g2_pr/rppd.sym} 1420 -600 0 0 {name=R10 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -630 0 1 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 -570 0 1 {name=l70 sig_type=std_logic lab=q_n}
C {sg13g2_pr/cap_cpara.sym} 1820 -600 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l71 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1820 -570 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1920 -600 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=l73 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1920 -570 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 -400 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -430 0 1 {name=l75 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1380 -400 0 0 {name=l76 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1420 -370 0 1 {name=l77 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 1420 -400 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 -400 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -430 0 1 {name=l79 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1580 -400 0 0 {name=l80 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1620 -370 0 1 {name=l81 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 1620 -400 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 -400 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -430 0 1 {name=l83 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1780 -400 0 0 {name=l84 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1820 -370 0 1 {name=l85 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1820 -400 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 -400 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -430 0 1 {name=l87 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1980 -400 0 0 {name=l88 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2020 -370 0 1 {name=l89 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 2020 -400 0 1 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 -200 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -230 0 1 {name=l91 sig_type=std_logic lab=slave_track}
C {lab_pin.sym} 1480 -200 0 0 {name=l92 sig_type=std_logic lab=ck_base_p}
C {lab_pin.sym} 1520 -170 0 1 {name=l93 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 1520 -200 0 1 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1900 -200 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 -230 0 1 {name=l95 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1880 -200 0 0 {name=l96 sig_type=std_logic lab=ck_base_n}
C {lab_pin.sym} 1920 -170 0 1 {name=l97 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 1920 -200 0 1 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1700 -60 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1720 -90 0 1 {name=l99 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 1680 -60 0 0 {name=l100 sig_type=std_logic lab=tail_base}
C {lab_pin.sym} 1720 -30 0 1 {name=l101 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1720 -60 0 1 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 -200 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -230 0 1 {name=l105 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1180 -200 0 0 {name=l106 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1220 -170 0 1 {name=l107 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1220 -200 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 -200 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -230 0 1 {name=l109 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2080 -200 0 0 {name=l110 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 2120 -170 0 1 {name=l111 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 2120 -200 0 1 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R11 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 1 {name=l113 sig_type=std_logic lab=ck_low_p}
C {lab_pin.sym} 100 -270 0 1 {name=l114 sig_type=std_logic lab=sink_p}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R12 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l115 sig_type=std_logic lab=ck_low_n}
C {lab_pin.sym} 300 -270 0 1 {name=l116 sig_type=std_logic lab=sink_n}
C {sg13g2_pr/rppd.sym} 1220 80 0 0 {name=R13 w=0.5e-6 l=9.45e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 50 0 1 {name=l117 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1220 110 0 1 {name=l118 sig_type=std_logic lab=tail_base}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l119 sig_type=std_logic lab=tail_base}
C {lab_pin.sym} 1180 200 0 0 {name=l120 sig_type=std_logic lab=tail_base}
C {lab_pin.sym} 1220 230 0 1 {name=l121 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 200 0 1 {name=l122 sig_type=std_logic lab=gnd}
