v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
replica_tree.sch                 CML model of host clock tree and output path
=============================================================================} -320 -600 0 0 0.3 0.3 {}
T {pins} -320 -440 0 0 0.3 0.3 {}
T {delay stages 1 to 7} 60 -520 0 0 0.3 0.3 {}
T {pin driver} 3560 -520 0 0 0.3 0.3 {}
T {The stages are kept light, so each still reaches over 90% of its swing in a half period at 1.6 GHz
and the delay of the tree moves by only 3% between 0.8 and 1.6 GHz.} 60 -640 0 0 0.2 0.2 {}
T {The pin driver restores ckin's level (330 mV, vcc - 0.3 V, about 40 ps), so the receiver copy
is driven as the receiver is.} 3560 -640 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=in_n}
C {opin.sym} -220 -400 0 0 {name=p3 lab=out_p}
C {opin.sym} -220 -380 0 0 {name=p4 lab=out_n}
C {iopin.sym} -300 -360 0 0 {name=p5 lab=vbt}
C {iopin.sym} -300 -340 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -320 0 0 {name=p7 lab=gnd}

T {stage 1} 60 -480 0 0 0.25 0.25 {}
T {2.0 kohm: 420 mV at the 0.21 mA unit} 110 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -330 0 0 {name=R1 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -360 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 -300 0 0 {name=l2 sig_type=std_logic lab=delay1_n}
C {sg13g2_pr/rppd.sym} 260 -330 0 0 {name=R2 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -360 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 260 -300 0 0 {name=l4 sig_type=std_logic lab=delay1_p}
T {unit pair} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 80 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 -230 0 0 {name=l5 sig_type=std_logic lab=delay1_n}
C {lab_pin.sym} 60 -200 0 0 {name=l6 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 100 -170 0 0 {name=l7 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 100 -200 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 240 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -230 0 0 {name=l9 sig_type=std_logic lab=delay1_p}
C {lab_pin.sym} 220 -200 0 0 {name=l10 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 260 -170 0 0 {name=l11 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 260 -200 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {0.21 mA unit tail} 200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -130 0 0 {name=l13 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 140 -100 0 0 {name=l14 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 180 -70 0 0 {name=l15 sig_type=std_logic lab=degen1}
C {lab_pin.sym} 180 -100 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {1.0 kohm: unit degeneration} 200 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 0 0 0 {name=R3 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -30 0 0 {name=l17 sig_type=std_logic lab=degen1}
C {lab_pin.sym} 180 30 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {26 fF: trimmed so the model is never slower than the host tree} 330 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 -330 0 0 {name=C1 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -360 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 340 -300 0 0 {name=l20 sig_type=std_logic lab=delay1_p}
C {sg13g2_pr/cap_cmim.sym} 420 -330 0 0 {name=C2 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -360 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 -300 0 0 {name=l22 sig_type=std_logic lab=delay1_n}
T {stage wire estimate} 330 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 -130 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 -160 0 0 {name=l23 sig_type=std_logic lab=delay1_p}
C {lab_pin.sym} 340 -100 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 420 -130 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 -160 0 0 {name=l25 sig_type=std_logic lab=delay1_n}
C {lab_pin.sym} 420 -100 0 0 {name=l26 sig_type=std_logic lab=gnd}

T {stage 2} 560 -480 0 0 0.25 0.25 {}
T {2.0 kohm: 420 mV at the 0.21 mA unit} 610 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -330 0 0 {name=R4 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -360 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 600 -300 0 0 {name=l28 sig_type=std_logic lab=delay2_n}
C {sg13g2_pr/rppd.sym} 760 -330 0 0 {name=R5 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -360 0 0 {name=l29 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 760 -300 0 0 {name=l30 sig_type=std_logic lab=delay2_p}
T {unit pair} 560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 580 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 600 -230 0 0 {name=l31 sig_type=std_logic lab=delay2_n}
C {lab_pin.sym} 560 -200 0 0 {name=l32 sig_type=std_logic lab=delay1_p}
C {lab_pin.sym} 600 -170 0 0 {name=l33 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 600 -200 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 740 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 -230 0 0 {name=l35 sig_type=std_logic lab=delay2_p}
C {lab_pin.sym} 720 -200 0 0 {name=l36 sig_type=std_logic lab=delay1_n}
C {lab_pin.sym} 760 -170 0 0 {name=l37 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 760 -200 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {0.21 mA unit tail} 700 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 660 -100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 -130 0 0 {name=l39 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 640 -100 0 0 {name=l40 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 680 -70 0 0 {name=l41 sig_type=std_logic lab=degen2}
C {lab_pin.sym} 680 -100 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {1.0 kohm: unit degeneration} 700 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=R6 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -30 0 0 {name=l43 sig_type=std_logic lab=degen2}
C {lab_pin.sym} 680 30 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {26 fF: trimmed so the model is never slower than the host tree} 830 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -330 0 0 {name=C5 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -360 0 0 {name=l45 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 840 -300 0 0 {name=l46 sig_type=std_logic lab=delay2_p}
C {sg13g2_pr/cap_cmim.sym} 920 -330 0 0 {name=C6 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -360 0 0 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 920 -300 0 0 {name=l48 sig_type=std_logic lab=delay2_n}
T {stage wire estimate} 830 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 -130 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 -160 0 0 {name=l49 sig_type=std_logic lab=delay2_p}
C {lab_pin.sym} 840 -100 0 0 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 920 -130 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 -160 0 0 {name=l51 sig_type=std_logic lab=delay2_n}
C {lab_pin.sym} 920 -100 0 0 {name=l52 sig_type=std_logic lab=gnd}

T {stage 3} 1060 -480 0 0 0.25 0.25 {}
T {2.0 kohm: 420 mV at the 0.21 mA unit} 1110 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -330 0 0 {name=R7 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -360 0 0 {name=l53 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1100 -300 0 0 {name=l54 sig_type=std_logic lab=delay3_n}
C {sg13g2_pr/rppd.sym} 1260 -330 0 0 {name=R8 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -360 0 0 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1260 -300 0 0 {name=l56 sig_type=std_logic lab=delay3_p}
T {unit pair} 1060 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -230 0 0 {name=l57 sig_type=std_logic lab=delay3_n}
C {lab_pin.sym} 1060 -200 0 0 {name=l58 sig_type=std_logic lab=delay2_p}
C {lab_pin.sym} 1100 -170 0 0 {name=l59 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1100 -200 0 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1240 -200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 -230 0 0 {name=l61 sig_type=std_logic lab=delay3_p}
C {lab_pin.sym} 1220 -200 0 0 {name=l62 sig_type=std_logic lab=delay2_n}
C {lab_pin.sym} 1260 -170 0 0 {name=l63 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1260 -200 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {0.21 mA unit tail} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 -100 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 -130 0 0 {name=l65 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1140 -100 0 0 {name=l66 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1180 -70 0 0 {name=l67 sig_type=std_logic lab=degen3}
C {lab_pin.sym} 1180 -100 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {1.0 kohm: unit degeneration} 1200 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 0 0 0 {name=R9 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 -30 0 0 {name=l69 sig_type=std_logic lab=degen3}
C {lab_pin.sym} 1180 30 0 0 {name=l70 sig_type=std_logic lab=gnd}
T {26 fF: trimmed so the model is never slower than the host tree} 1330 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 -330 0 0 {name=C9 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1340 -360 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1340 -300 0 0 {name=l72 sig_type=std_logic lab=delay3_p}
C {sg13g2_pr/cap_cmim.sym} 1420 -330 0 0 {name=C10 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -360 0 0 {name=l73 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 -300 0 0 {name=l74 sig_type=std_logic lab=delay3_n}
T {stage wire estimate} 1330 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 -130 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1340 -160 0 0 {name=l75 sig_type=std_logic lab=delay3_p}
C {lab_pin.sym} 1340 -100 0 0 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1420 -130 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1420 -160 0 0 {name=l77 sig_type=std_logic lab=delay3_n}
C {lab_pin.sym} 1420 -100 0 0 {name=l78 sig_type=std_logic lab=gnd}

T {stage 4} 1560 -480 0 0 0.25 0.25 {}
T {2.0 kohm: 420 mV at the 0.21 mA unit} 1610 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -330 0 0 {name=R10 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -360 0 0 {name=l79 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 -300 0 0 {name=l80 sig_type=std_logic lab=delay4_n}
C {sg13g2_pr/rppd.sym} 1760 -330 0 0 {name=R11 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -360 0 0 {name=l81 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1760 -300 0 0 {name=l82 sig_type=std_logic lab=delay4_p}
T {unit pair} 1560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1580 -200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l83 sig_type=std_logic lab=delay4_n}
C {lab_pin.sym} 1560 -200 0 0 {name=l84 sig_type=std_logic lab=delay3_p}
C {lab_pin.sym} 1600 -170 0 0 {name=l85 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1600 -200 0 0 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1740 -200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 -230 0 0 {name=l87 sig_type=std_logic lab=delay4_p}
C {lab_pin.sym} 1720 -200 0 0 {name=l88 sig_type=std_logic lab=delay3_n}
C {lab_pin.sym} 1760 -170 0 0 {name=l89 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1760 -200 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {0.21 mA unit tail} 1700 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1660 -100 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1680 -130 0 0 {name=l91 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 1640 -100 0 0 {name=l92 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1680 -70 0 0 {name=l93 sig_type=std_logic lab=degen4}
C {lab_pin.sym} 1680 -100 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {1.0 kohm: unit degeneration} 1700 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R12 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l95 sig_type=std_logic lab=degen4}
C {lab_pin.sym} 1680 30 0 0 {name=l96 sig_type=std_logic lab=gnd}
T {26 fF: trimmed so the model is never slower than the host tree} 1830 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 -330 0 0 {name=C13 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1840 -360 0 0 {name=l97 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1840 -300 0 0 {name=l98 sig_type=std_logic lab=delay4_p}
C {sg13g2_pr/cap_cmim.sym} 1920 -330 0 0 {name=C14 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -360 0 0 {name=l99 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1920 -300 0 0 {name=l100 sig_type=std_logic lab=delay4_n}
T {stage wire estimate} 1830 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 -130 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1840 -160 0 0 {name=l101 sig_type=std_logic lab=delay4_p}
C {lab_pin.sym} 1840 -100 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1920 -130 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 -160 0 0 {name=l103 sig_type=std_logic lab=delay4_n}
C {lab_pin.sym} 1920 -100 0 0 {name=l104 sig_type=std_logic lab=gnd}

T {stage 5} 2060 -480 0 0 0.25 0.25 {}
T {2.0 kohm: 420 mV at the 0.21 mA unit} 2110 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -330 0 0 {name=R13 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -360 0 0 {name=l105 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2100 -300 0 0 {name=l106 sig_type=std_logic lab=delay5_n}
C {sg13g2_pr/rppd.sym} 2260 -330 0 0 {name=R14 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 -360 0 0 {name=l107 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2260 -300 0 0 {name=l108 sig_type=std_logic lab=delay5_p}
T {unit pair} 2060 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2080 -200 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 -230 0 0 {name=l109 sig_type=std_logic lab=delay5_n}
C {lab_pin.sym} 2060 -200 0 0 {name=l110 sig_type=std_logic lab=delay4_p}
C {lab_pin.sym} 2100 -170 0 0 {name=l111 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 2100 -200 0 0 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2240 -200 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 -230 0 0 {name=l113 sig_type=std_logic lab=delay5_p}
C {lab_pin.sym} 2220 -200 0 0 {name=l114 sig_type=std_logic lab=delay4_n}
C {lab_pin.sym} 2260 -170 0 0 {name=l115 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 2260 -200 0 0 {name=l116 sig_type=std_logic lab=gnd}
T {0.21 mA unit tail} 2200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 -100 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 -130 0 0 {name=l117 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 2140 -100 0 0 {name=l118 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2180 -70 0 0 {name=l119 sig_type=std_logic lab=degen5}
C {lab_pin.sym} 2180 -100 0 0 {name=l120 sig_type=std_logic lab=gnd}
T {1.0 kohm: unit degeneration} 2200 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2180 0 0 0 {name=R15 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 -30 0 0 {name=l121 sig_type=std_logic lab=degen5}
C {lab_pin.sym} 2180 30 0 0 {name=l122 sig_type=std_logic lab=gnd}
T {26 fF: trimmed so the model is never slower than the host tree} 2330 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 -330 0 0 {name=C17 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 -360 0 0 {name=l123 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2340 -300 0 0 {name=l124 sig_type=std_logic lab=delay5_p}
C {sg13g2_pr/cap_cmim.sym} 2420 -330 0 0 {name=C18 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2420 -360 0 0 {name=l125 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2420 -300 0 0 {name=l126 sig_type=std_logic lab=delay5_n}
T {stage wire estimate} 2330 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2340 -130 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2340 -160 0 0 {name=l127 sig_type=std_logic lab=delay5_p}
C {lab_pin.sym} 2340 -100 0 0 {name=l128 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2420 -130 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2420 -160 0 0 {name=l129 sig_type=std_logic lab=delay5_n}
C {lab_pin.sym} 2420 -100 0 0 {name=l130 sig_type=std_logic lab=gnd}

T {stage 6} 2560 -480 0 0 0.25 0.25 {}
T {2.0 kohm: 420 mV at the 0.21 mA unit} 2610 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -330 0 0 {name=R16 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -360 0 0 {name=l131 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2600 -300 0 0 {name=l132 sig_type=std_logic lab=delay6_n}
C {sg13g2_pr/rppd.sym} 2760 -330 0 0 {name=R17 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 -360 0 0 {name=l133 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2760 -300 0 0 {name=l134 sig_type=std_logic lab=delay6_p}
T {unit pair} 2560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2580 -200 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2600 -230 0 0 {name=l135 sig_type=std_logic lab=delay6_n}
C {lab_pin.sym} 2560 -200 0 0 {name=l136 sig_type=std_logic lab=delay5_p}
C {lab_pin.sym} 2600 -170 0 0 {name=l137 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 2600 -200 0 0 {name=l138 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2740 -200 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2760 -230 0 0 {name=l139 sig_type=std_logic lab=delay6_p}
C {lab_pin.sym} 2720 -200 0 0 {name=l140 sig_type=std_logic lab=delay5_n}
C {lab_pin.sym} 2760 -170 0 0 {name=l141 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 2760 -200 0 0 {name=l142 sig_type=std_logic lab=gnd}
T {0.21 mA unit tail} 2700 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2660 -100 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2680 -130 0 0 {name=l143 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 2640 -100 0 0 {name=l144 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2680 -70 0 0 {name=l145 sig_type=std_logic lab=degen6}
C {lab_pin.sym} 2680 -100 0 0 {name=l146 sig_type=std_logic lab=gnd}
T {1.0 kohm: unit degeneration} 2700 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2680 0 0 0 {name=R18 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2680 -30 0 0 {name=l147 sig_type=std_logic lab=degen6}
C {lab_pin.sym} 2680 30 0 0 {name=l148 sig_type=std_logic lab=gnd}
T {26 fF: trimmed so the model is never slower than the host tree} 2830 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2840 -330 0 0 {name=C21 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2840 -360 0 0 {name=l149 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2840 -300 0 0 {name=l150 sig_type=std_logic lab=delay6_p}
C {sg13g2_pr/cap_cmim.sym} 2920 -330 0 0 {name=C22 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2920 -360 0 0 {name=l151 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2920 -300 0 0 {name=l152 sig_type=std_logic lab=delay6_n}
T {stage wire estimate} 2830 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2840 -130 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2840 -160 0 0 {name=l153 sig_type=std_logic lab=delay6_p}
C {lab_pin.sym} 2840 -100 0 0 {name=l154 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2920 -130 0 0 {name=C24 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2920 -160 0 0 {name=l155 sig_type=std_logic lab=delay6_n}
C {lab_pin.sym} 2920 -100 0 0 {name=l156 sig_type=std_logic lab=gnd}

T {stage 7} 3060 -480 0 0 0.25 0.25 {}
T {2.0 kohm: 420 mV at the 0.21 mA unit} 3110 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 -330 0 0 {name=R19 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -360 0 0 {name=l157 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3100 -300 0 0 {name=l158 sig_type=std_logic lab=delay7_n}
C {sg13g2_pr/rppd.sym} 3260 -330 0 0 {name=R20 w=0.5e-6 l=3.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3260 -360 0 0 {name=l159 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3260 -300 0 0 {name=l160 sig_type=std_logic lab=delay7_p}
T {unit pair} 3060 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3080 -200 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3100 -230 0 0 {name=l161 sig_type=std_logic lab=delay7_n}
C {lab_pin.sym} 3060 -200 0 0 {name=l162 sig_type=std_logic lab=delay6_p}
C {lab_pin.sym} 3100 -170 0 0 {name=l163 sig_type=std_logic lab=tail7}
C {lab_pin.sym} 3100 -200 0 0 {name=l164 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3240 -200 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3260 -230 0 0 {name=l165 sig_type=std_logic lab=delay7_p}
C {lab_pin.sym} 3220 -200 0 0 {name=l166 sig_type=std_logic lab=delay6_n}
C {lab_pin.sym} 3260 -170 0 0 {name=l167 sig_type=std_logic lab=tail7}
C {lab_pin.sym} 3260 -200 0 0 {name=l168 sig_type=std_logic lab=gnd}
T {0.21 mA unit tail} 3200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3160 -100 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3180 -130 0 0 {name=l169 sig_type=std_logic lab=tail7}
C {lab_pin.sym} 3140 -100 0 0 {name=l170 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3180 -70 0 0 {name=l171 sig_type=std_logic lab=degen7}
C {lab_pin.sym} 3180 -100 0 0 {name=l172 sig_type=std_logic lab=gnd}
T {1.0 kohm: unit degeneration} 3200 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3180 0 0 0 {name=R21 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3180 -30 0 0 {name=l173 sig_type=std_logic lab=degen7}
C {lab_pin.sym} 3180 30 0 0 {name=l174 sig_type=std_logic lab=gnd}
T {26 fF: trimmed so the model is never slower than the host tree} 3330 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3340 -330 0 0 {name=C25 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3340 -360 0 0 {name=l175 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3340 -300 0 0 {name=l176 sig_type=std_logic lab=delay7_p}
C {sg13g2_pr/cap_cmim.sym} 3420 -330 0 0 {name=C26 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3420 -360 0 0 {name=l177 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3420 -300 0 0 {name=l178 sig_type=std_logic lab=delay7_n}
T {stage wire estimate} 3330 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3340 -130 0 0 {name=C27 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3340 -160 0 0 {name=l179 sig_type=std_logic lab=delay7_p}
C {lab_pin.sym} 3340 -100 0 0 {name=l180 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 3420 -130 0 0 {name=C28 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3420 -160 0 0 {name=l181 sig_type=std_logic lab=delay7_n}
C {lab_pin.sym} 3420 -100 0 0 {name=l182 sig_type=std_logic lab=gnd}

T {500 ohm: 0.15 V drop puts the common mode at vcc - 0.3 V} 3690 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3680 -430 0 0 {name=R22 w=0.5e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3680 -460 0 0 {name=l183 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3680 -400 0 0 {name=l184 sig_type=std_logic lab=common}
T {1.1 kohm: 330 mV, mid-range of ckin} 3610 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -330 0 0 {name=R23 w=0.5e-6 l=1.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -360 0 0 {name=l185 sig_type=std_logic lab=common}
C {lab_pin.sym} 3600 -300 0 0 {name=l186 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rppd.sym} 3760 -330 0 0 {name=R24 w=0.5e-6 l=1.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3760 -360 0 0 {name=l187 sig_type=std_logic lab=common}
C {lab_pin.sym} 3760 -300 0 0 {name=l188 sig_type=std_logic lab=out_p}
T {unit pair} 3560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3580 -200 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3600 -230 0 0 {name=l189 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3560 -200 0 0 {name=l190 sig_type=std_logic lab=delay7_p}
C {lab_pin.sym} 3600 -170 0 0 {name=l191 sig_type=std_logic lab=tail8}
C {lab_pin.sym} 3600 -200 0 0 {name=l192 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3740 -200 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3760 -230 0 0 {name=l193 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3720 -200 0 0 {name=l194 sig_type=std_logic lab=delay7_n}
C {lab_pin.sym} 3760 -170 0 0 {name=l195 sig_type=std_logic lab=tail8}
C {lab_pin.sym} 3760 -200 0 0 {name=l196 sig_type=std_logic lab=gnd}
T {0.317 mA tail: about 40 ps edges into the receiver copy} 3700 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3660 -100 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3680 -130 0 0 {name=l197 sig_type=std_logic lab=tail8}
C {lab_pin.sym} 3640 -100 0 0 {name=l198 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3680 -70 0 0 {name=l199 sig_type=std_logic lab=degen8}
C {lab_pin.sym} 3680 -100 0 0 {name=l200 sig_type=std_logic lab=gnd}
T {630 ohm: keeps 0.317 mA on the lower vbt} 3700 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3680 0 0 0 {name=R25 w=0.5e-6 l=0.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3680 -30 0 0 {name=l201 sig_type=std_logic lab=degen8}
C {lab_pin.sym} 3680 30 0 0 {name=l202 sig_type=std_logic lab=gnd}
T {route to the receiver copy} 3830 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3840 -330 0 0 {name=C29 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3840 -360 0 0 {name=l203 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3840 -300 0 0 {name=l204 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 3920 -330 0 0 {name=C30 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3920 -360 0 0 {name=l205 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3920 -300 0 0 {name=l206 sig_type=std_logic lab=gnd}
