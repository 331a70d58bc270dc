v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
c2c.sch                      shifted CML to 1.2 V CMOS converter
=============================================================================} -420 -660 0 0 0.3 0.3 {}
T {pins} -420 -540 0 0 0.3 0.3 {}
T {mirror-loaded pair} -40 -540 0 0 0.3 0.3 {}
T {output inverters} 560 -540 0 0 0.3 0.3 {}
T {The pair has a resistor tail instead of a current source, so it keeps its gain down to an
input common mode of 0.5 V, where the sources sit only tens of millivolts above gnd.} -420 220 0 0 0.2 0.2 {}
T {4u: matched to the pair} -60 -355 0 0 0.2 0.2 {}
T {4u: matched to the pair} 180 -355 0 0 0.2 0.2 {}
T {4u: gain at 0.5 V common mode} -60 -155 0 0 0.2 0.2 {}
T {4u: gain at 0.5 V common mode} 180 -155 0 0 0.2 0.2 {}
T {2.2 kohm: 20 to 180 uA over the window} 60 -15 0 0 0.2 0.2 {}
T {minimum inverter on the amplifier} 540 -355 0 0 0.2 0.2 {}
T {minimum inverter on the amplifier} 540 -155 0 0 0.2 0.2 {}
T {drives a kit flip-flop clock} 800 -355 0 0 0.2 0.2 {}
T {drives a kit flip-flop clock} 800 -155 0 0 0.2 0.2 {}
T {output wire estimate} 1020 -255 0 0 0.2 0.2 {}
C {ipin.sym} -380 -500 0 0 {name=p1 lab=in_p}
C {ipin.sym} -380 -480 0 0 {name=p2 lab=in_n}
C {opin.sym} -300 -460 0 0 {name=p3 lab=out}
C {iopin.sym} -380 -440 0 0 {name=p4 lab=dvdd}
C {iopin.sym} -380 -420 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -400 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -430 0 1 {name=l5 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 220 -400 0 0 {name=l6 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 260 -370 0 1 {name=l7 sig_type=std_logic lab=amplified}
C {lab_pin.sym} 260 -400 0 1 {name=l8 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=source}
C {lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -200 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -230 0 1 {name=l13 sig_type=std_logic lab=amplified}
C {lab_pin.sym} 220 -200 0 0 {name=l14 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 260 -170 0 1 {name=l15 sig_type=std_logic lab=source}
C {lab_pin.sym} 260 -200 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 140 -60 0 0 {name=R1 w=0.5e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -90 0 1 {name=l17 sig_type=std_logic lab=source}
C {lab_pin.sym} 140 -30 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l19 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 580 -400 0 0 {name=l20 sig_type=std_logic lab=amplified}
C {lab_pin.sym} 620 -370 0 1 {name=l21 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 620 -400 0 1 {name=l22 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l23 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 580 -200 0 0 {name=l24 sig_type=std_logic lab=amplified}
C {lab_pin.sym} 620 -170 0 1 {name=l25 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 -200 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -430 0 1 {name=l27 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 840 -400 0 0 {name=l28 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 880 -370 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 -400 0 1 {name=l30 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -230 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 840 -200 0 0 {name=l32 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 880 -170 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 880 -200 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1060 -300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1060 -270 0 1 {name=l36 sig_type=std_logic lab=gnd}
