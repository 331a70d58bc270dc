v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
bias.sch                     replica tail bias of the CML blocks
=============================================================================} -320 -620 0 0 0.3 0.3 {}
T {pins} -320 -480 0 0 0.3 0.3 {}
T {swing reference} -120 -480 0 0 0.3 0.3 {}
T {replica half cell} 120 -480 0 0 0.3 0.3 {}
T {input followers} 360 -480 0 0 0.3 0.3 {}
T {error amplifier} 620 -480 0 0 0.3 0.3 {}
T {vbt driver} 900 -480 0 0 0.3 0.3 {}
T {The loop holds the replica's low level at vref. The unit tail is then (vcc - vref) / rload, and
the swing follows that drop rather than Vbe or the rppd sheet. The followers keep the amplifier's
collectors above its bases, and every branch has a resistor path to start the loop.} -320 160 0 0 0.2 0.2 {}
T {6.3 kohm: vref = 0.874 vcc} -90 -390 0 0 0.2 0.2 {}
T {44 kohm: 50 uA divider} -90 -270 0 0 0.2 0.2 {}
T {cell load copy} 150 -390 0 0 0.2 0.2 {}
T {switched-on pair copy: tail Vce as in the cell} 260 -360 0 0 0.2 0.2 {}
T {cell tail copy} 160 -250 0 0 0.2 0.2 {}
T {cell tail resistor copy} 150 -160 0 0 0.2 0.2 {}
T {matched pair of followers} 400 -330 0 0 0.2 0.2 {}
T {23 kohm: 60 uA per follower} 390 -200 0 0 0.2 0.2 {}
T {unit devices, gain about 12} 660 -300 0 0 0.2 0.2 {}
T {11.4 kohm: amplifier balanced at typical} 650 -390 0 0 0.2 0.2 {}
T {copy of R8: equal Vce, Q5 kept below BVceo} 780 -420 0 0 0.2 0.2 {}
T {5.5 kohm: tail current tracks Vbe} 650 -160 0 0 0.2 0.2 {}
T {2 pF: dominant pole of the loop} 760 -160 0 0 0.2 0.2 {}
T {emitter follower: base currents of the tails} 940 -330 0 0 0.2 0.2 {}
T {5 kohm: 0.2 mA standing current} 940 -160 0 0 0.2 0.2 {}
T {2 pF: absorbs tail switching kicks} 1060 -160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -460 0 0 {name=p1 lab=vbt}
C {iopin.sym} -300 -440 0 0 {name=p2 lab=vcc}
C {iopin.sym} -300 -420 0 0 {name=p3 lab=gnd}
C {sg13g2_pr/rppd.sym} -120 -400 0 0 {name=R1 w=0.5e-6 l=12.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -430 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -120 -370 0 0 {name=l2 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} -120 -280 0 0 {name=R2 w=0.5e-6 l=84.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -310 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} -120 -250 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 120 -400 0 0 {name=R3 w=0.5e-6 l=2.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -430 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 120 -370 0 0 {name=l6 sig_type=std_logic lab=replica}
C {sg13g2_pr/npn13G2.sym} 120 -280 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -310 0 0 {name=l7 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 100 -280 0 0 {name=l8 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 140 -250 0 0 {name=l9 sig_type=std_logic lab=degen}
C {lab_pin.sym} 140 -280 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 -340 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 -370 0 0 {name=l47 sig_type=std_logic lab=replica}
C {lab_pin.sym} 200 -340 0 0 {name=l48 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 240 -310 0 0 {name=l49 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 240 -340 0 0 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 140 -180 0 0 {name=R4 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -210 0 0 {name=l11 sig_type=std_logic lab=degen}
C {lab_pin.sym} 140 -150 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -430 0 0 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 340 -400 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 380 -370 0 0 {name=l15 sig_type=std_logic lab=shifted_ref}
C {lab_pin.sym} 380 -400 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -430 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 440 -400 0 0 {name=l18 sig_type=std_logic lab=replica}
C {lab_pin.sym} 480 -370 0 0 {name=l19 sig_type=std_logic lab=shifted_replica}
C {lab_pin.sym} 480 -400 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 380 -240 0 0 {name=R5 w=0.5e-6 l=44.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -270 0 0 {name=l21 sig_type=std_logic lab=shifted_ref}
C {lab_pin.sym} 380 -210 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 480 -240 0 0 {name=R6 w=0.5e-6 l=44.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -270 0 0 {name=l23 sig_type=std_logic lab=shifted_replica}
C {lab_pin.sym} 480 -210 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 640 -400 0 0 {name=R8 w=0.5e-6 l=21.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -430 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 640 -370 0 0 {name=l26 sig_type=std_logic lab=control}
C {sg13g2_pr/npn13G2.sym} 620 -300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 -330 0 0 {name=l27 sig_type=std_logic lab=control}
C {lab_pin.sym} 600 -300 0 0 {name=l28 sig_type=std_logic lab=shifted_ref}
C {lab_pin.sym} 640 -270 0 0 {name=l29 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 640 -300 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 760 -400 0 0 {name=R10 w=0.5e-6 l=21.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -430 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 760 -370 0 0 {name=l52 sig_type=std_logic lab=balance}
C {sg13g2_pr/npn13G2.sym} 740 -300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 -330 0 0 {name=l31 sig_type=std_logic lab=balance}
C {lab_pin.sym} 720 -300 0 0 {name=l32 sig_type=std_logic lab=shifted_replica}
C {lab_pin.sym} 760 -270 0 0 {name=l33 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 760 -300 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 640 -180 0 0 {name=R7 w=0.5e-6 l=10.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -210 0 0 {name=l35 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 640 -150 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 760 -180 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -210 0 0 {name=l37 sig_type=std_logic lab=control}
C {lab_pin.sym} 760 -150 0 0 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 920 -400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 -430 0 0 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 900 -400 0 0 {name=l40 sig_type=std_logic lab=control}
C {lab_pin.sym} 940 -370 0 0 {name=l41 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 940 -400 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 940 -180 0 0 {name=R9 w=0.5e-6 l=9.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -210 0 0 {name=l43 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 940 -150 0 0 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1060 -180 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -210 0 0 {name=l45 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1060 -150 0 0 {name=l46 sig_type=std_logic lab=gnd}
