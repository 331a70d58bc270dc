v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
rx.sch                 CML clock receiver with four equal branches
=============================================================================} -320 -560 0 0 0.3 0.3 {}
T {pins} -320 -440 0 0 0.3 0.3 {}
T {input stage} 60 -440 0 0 0.3 0.3 {}
T {line branch} 660 -440 0 0 0.3 0.3 {}
T {pd branch} 1160 -440 0 0 0.3 0.3 {}
T {divider branch} 1660 -440 0 0 0.3 0.3 {}
T {monitor branch} 2160 -440 0 0 0.3 0.3 {}
T {The four branches are drawn alike and must stay alike, because the replica's copy of this cell
times the feedback through its pd branch. Each branch tail has its own bias pin, so the copy can
turn off the line and divider branches that it does not use.} 660 -520 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=in_n}
C {opin.sym} -220 -400 0 0 {name=p3 lab=line_p}
C {opin.sym} -220 -380 0 0 {name=p4 lab=line_n}
C {opin.sym} -220 -360 0 0 {name=p5 lab=pd_p}
C {opin.sym} -220 -340 0 0 {name=p6 lab=pd_n}
C {opin.sym} -220 -320 0 0 {name=p7 lab=div_p}
C {opin.sym} -220 -300 0 0 {name=p8 lab=div_n}
C {opin.sym} -220 -280 0 0 {name=p9 lab=mon_p}
C {opin.sym} -220 -260 0 0 {name=p10 lab=mon_n}
C {iopin.sym} -300 -240 0 0 {name=p11 lab=vbt}
C {iopin.sym} -300 -220 0 0 {name=p12 lab=vbt_line}
C {iopin.sym} -300 -200 0 0 {name=p13 lab=vbt_pd}
C {iopin.sym} -300 -180 0 0 {name=p14 lab=vbt_div}
C {iopin.sym} -300 -160 0 0 {name=p15 lab=vbt_mon}
C {iopin.sym} -300 -140 0 0 {name=p16 lab=vcc}
C {iopin.sym} -300 -120 0 0 {name=p17 lab=gnd}

T {pin wire estimate} -140 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 -330 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 -360 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -100 -300 0 0 {name=l2 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -20 -330 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l3 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -20 -300 0 0 {name=l4 sig_type=std_logic lab=gnd}

T {1.33 kohm: 420 mV at 0.317 mA} 110 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -330 0 0 {name=R1 w=0.5e-6 l=2.35e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -360 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 -300 0 0 {name=l6 sig_type=std_logic lab=stage_n}
C {sg13g2_pr/rppd.sym} 260 -330 0 0 {name=R2 w=0.5e-6 l=2.35e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -360 0 0 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 260 -300 0 0 {name=l8 sig_type=std_logic lab=stage_p}
T {unit pair, small load on the pins} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 80 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 -230 0 0 {name=l9 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 60 -200 0 0 {name=l10 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 100 -170 0 0 {name=l11 sig_type=std_logic lab=tail_in}
C {lab_pin.sym} 100 -200 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 240 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -230 0 0 {name=l13 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 220 -200 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 260 -170 0 0 {name=l15 sig_type=std_logic lab=tail_in}
C {lab_pin.sym} 260 -200 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {0.317 mA tail: enough for four branch inputs} 200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -130 0 0 {name=l17 sig_type=std_logic lab=tail_in}
C {lab_pin.sym} 140 -100 0 0 {name=l18 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 180 -70 0 0 {name=l19 sig_type=std_logic lab=degen_in}
C {lab_pin.sym} 180 -100 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {630 ohm: keeps 0.317 mA on the lower vbt} 200 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 0 0 0 {name=R3 w=0.5e-6 l=0.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -30 0 0 {name=l21 sig_type=std_logic lab=degen_in}
C {lab_pin.sym} 180 30 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {fan-out wire estimate} 330 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 -330 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 340 -360 0 0 {name=l23 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 340 -300 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 420 -330 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 420 -360 0 0 {name=l25 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 420 -300 0 0 {name=l26 sig_type=std_logic lab=gnd}

T {965 ohm: 410 mV at two 0.21 mA tails, under 460 mV at fast} 710 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -330 0 0 {name=R4 w=0.5e-6 l=1.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -360 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 -300 0 0 {name=l28 sig_type=std_logic lab=line_n}
C {sg13g2_pr/rppd.sym} 860 -330 0 0 {name=R5 w=0.5e-6 l=1.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -360 0 0 {name=l29 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 860 -300 0 0 {name=l30 sig_type=std_logic lab=line_p}
T {unit pair, light load on the stage} 660 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 -230 0 0 {name=l31 sig_type=std_logic lab=line_n}
C {lab_pin.sym} 660 -200 0 0 {name=l32 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 700 -170 0 0 {name=l33 sig_type=std_logic lab=tail_line}
C {lab_pin.sym} 700 -200 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 840 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -230 0 0 {name=l35 sig_type=std_logic lab=line_p}
C {lab_pin.sym} 820 -200 0 0 {name=l36 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 860 -170 0 0 {name=l37 sig_type=std_logic lab=tail_line}
C {lab_pin.sym} 860 -200 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {two 0.21 mA tails: edges under 60 ps slow} 800 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 760 -100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 780 -130 0 0 {name=l39 sig_type=std_logic lab=tail_line}
C {lab_pin.sym} 740 -100 0 0 {name=l40 sig_type=std_logic lab=vbt_line}
C {lab_pin.sym} 780 -70 0 0 {name=l41 sig_type=std_logic lab=degen_line}
C {lab_pin.sym} 780 -100 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {1.0 kohm / 2: degeneration of the 0.21 mA unit} 800 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R6 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 780 -30 0 0 {name=l43 sig_type=std_logic lab=degen_line}
C {lab_pin.sym} 780 30 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {route to the line} 930 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 -330 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 940 -360 0 0 {name=l45 sig_type=std_logic lab=line_p}
C {lab_pin.sym} 940 -300 0 0 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1020 -330 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1020 -360 0 0 {name=l47 sig_type=std_logic lab=line_n}
C {lab_pin.sym} 1020 -300 0 0 {name=l48 sig_type=std_logic lab=gnd}

T {965 ohm: 410 mV at two 0.21 mA tails, under 460 mV at fast} 1210 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -330 0 0 {name=R7 w=0.5e-6 l=1.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -360 0 0 {name=l49 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1200 -300 0 0 {name=l50 sig_type=std_logic lab=pd_n}
C {sg13g2_pr/rppd.sym} 1360 -330 0 0 {name=R8 w=0.5e-6 l=1.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -360 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1360 -300 0 0 {name=l52 sig_type=std_logic lab=pd_p}
T {unit pair, light load on the stage} 1160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l53 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1160 -200 0 0 {name=l54 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 1200 -170 0 0 {name=l55 sig_type=std_logic lab=tail_pd}
C {lab_pin.sym} 1200 -200 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1340 -200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1360 -230 0 0 {name=l57 sig_type=std_logic lab=pd_p}
C {lab_pin.sym} 1320 -200 0 0 {name=l58 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 1360 -170 0 0 {name=l59 sig_type=std_logic lab=tail_pd}
C {lab_pin.sym} 1360 -200 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {two 0.21 mA tails: edges under 60 ps slow} 1300 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 -100 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1280 -130 0 0 {name=l61 sig_type=std_logic lab=tail_pd}
C {lab_pin.sym} 1240 -100 0 0 {name=l62 sig_type=std_logic lab=vbt_pd}
C {lab_pin.sym} 1280 -70 0 0 {name=l63 sig_type=std_logic lab=degen_pd}
C {lab_pin.sym} 1280 -100 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {1.0 kohm / 2: degeneration of the 0.21 mA unit} 1300 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R9 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1280 -30 0 0 {name=l65 sig_type=std_logic lab=degen_pd}
C {lab_pin.sym} 1280 30 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {route to the pd} 1430 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 -330 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440 -360 0 0 {name=l67 sig_type=std_logic lab=pd_p}
C {lab_pin.sym} 1440 -300 0 0 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1520 -330 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1520 -360 0 0 {name=l69 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1520 -300 0 0 {name=l70 sig_type=std_logic lab=gnd}

T {965 ohm: 410 mV at two 0.21 mA tails, under 460 mV at fast} 1710 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -330 0 0 {name=R10 w=0.5e-6 l=1.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -360 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1700 -300 0 0 {name=l72 sig_type=std_logic lab=div_n}
C {sg13g2_pr/rppd.sym} 1860 -330 0 0 {name=R11 w=0.5e-6 l=1.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 -360 0 0 {name=l73 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1860 -300 0 0 {name=l74 sig_type=std_logic lab=div_p}
T {unit pair, light load on the stage} 1660 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 -200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l75 sig_type=std_logic lab=div_n}
C {lab_pin.sym} 1660 -200 0 0 {name=l76 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 1700 -170 0 0 {name=l77 sig_type=std_logic lab=tail_div}
C {lab_pin.sym} 1700 -200 0 0 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1840 -200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1860 -230 0 0 {name=l79 sig_type=std_logic lab=div_p}
C {lab_pin.sym} 1820 -200 0 0 {name=l80 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 1860 -170 0 0 {name=l81 sig_type=std_logic lab=tail_div}
C {lab_pin.sym} 1860 -200 0 0 {name=l82 sig_type=std_logic lab=gnd}
T {two 0.21 mA tails: edges under 60 ps slow} 1800 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 -100 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1780 -130 0 0 {name=l83 sig_type=std_logic lab=tail_div}
C {lab_pin.sym} 1740 -100 0 0 {name=l84 sig_type=std_logic lab=vbt_div}
C {lab_pin.sym} 1780 -70 0 0 {name=l85 sig_type=std_logic lab=degen_div}
C {lab_pin.sym} 1780 -100 0 0 {name=l86 sig_type=std_logic lab=gnd}
T {1.0 kohm / 2: degeneration of the 0.21 mA unit} 1800 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 0 0 0 {name=R12 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1780 -30 0 0 {name=l87 sig_type=std_logic lab=degen_div}
C {lab_pin.sym} 1780 30 0 0 {name=l88 sig_type=std_logic lab=gnd}
T {route to the divider} 1930 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1940 -330 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1940 -360 0 0 {name=l89 sig_type=std_logic lab=div_p}
C {lab_pin.sym} 1940 -300 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2020 -330 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2020 -360 0 0 {name=l91 sig_type=std_logic lab=div_n}
C {lab_pin.sym} 2020 -300 0 0 {name=l92 sig_type=std_logic lab=gnd}

T {965 ohm: 410 mV at two 0.21 mA tails, under 460 mV at fast} 2210 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -330 0 0 {name=R13 w=0.5e-6 l=1.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -360 0 0 {name=l93 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2200 -300 0 0 {name=l94 sig_type=std_logic lab=mon_n}
C {sg13g2_pr/rppd.sym} 2360 -330 0 0 {name=R14 w=0.5e-6 l=1.62e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 -360 0 0 {name=l95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2360 -300 0 0 {name=l96 sig_type=std_logic lab=mon_p}
T {unit pair, light load on the stage} 2160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2180 -200 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2200 -230 0 0 {name=l97 sig_type=std_logic lab=mon_n}
C {lab_pin.sym} 2160 -200 0 0 {name=l98 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 2200 -170 0 0 {name=l99 sig_type=std_logic lab=tail_mon}
C {lab_pin.sym} 2200 -200 0 0 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2340 -200 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2360 -230 0 0 {name=l101 sig_type=std_logic lab=mon_p}
C {lab_pin.sym} 2320 -200 0 0 {name=l102 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 2360 -170 0 0 {name=l103 sig_type=std_logic lab=tail_mon}
C {lab_pin.sym} 2360 -200 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {two 0.21 mA tails: edges under 60 ps slow} 2300 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2260 -100 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2280 -130 0 0 {name=l105 sig_type=std_logic lab=tail_mon}
C {lab_pin.sym} 2240 -100 0 0 {name=l106 sig_type=std_logic lab=vbt_mon}
C {lab_pin.sym} 2280 -70 0 0 {name=l107 sig_type=std_logic lab=degen_mon}
C {lab_pin.sym} 2280 -100 0 0 {name=l108 sig_type=std_logic lab=gnd}
T {1.0 kohm / 2: degeneration of the 0.21 mA unit} 2300 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2280 0 0 0 {name=R15 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2280 -30 0 0 {name=l109 sig_type=std_logic lab=degen_mon}
C {lab_pin.sym} 2280 30 0 0 {name=l110 sig_type=std_logic lab=gnd}
T {route to the monitor} 2430 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -330 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2440 -360 0 0 {name=l111 sig_type=std_logic lab=mon_p}
C {lab_pin.sym} 2440 -300 0 0 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2520 -330 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2520 -360 0 0 {name=l113 sig_type=std_logic lab=mon_n}
C {lab_pin.sym} 2520 -300 0 0 {name=l114 sig_type=std_logic lab=gnd}
