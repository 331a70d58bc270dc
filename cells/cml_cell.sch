v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
cml_cell.sch                 unit cell of the graduated delay line
=============================================================================} -320 -520 0 0 0.3 0.3 {}
T {pins} -320 -380 0 0 0.3 0.3 {}
T {pair and loads} 160 -420 0 0 0.3 0.3 {}
T {tail} 280 -140 0 0 0.3 0.3 {}
T {delay trim and wire load} 500 -420 0 0 0.3 0.3 {}
T {1.48 kohm: 310 mV at the 0.21 mA tail, centred in 255 to 345 mV over corners} 230 -330 0 0 0.2 0.2 {}
T {1.48 kohm: 310 mV at the 0.21 mA tail, centred in 255 to 345 mV over corners} 430 -330 0 0 0.2 0.2 {}
T {unit pair, full switch at 300 mV} 130 -160 0 0 0.2 0.2 {}
T {unit tail, base from the stage switch} 340 -60 0 0 0.2 0.2 {}
T {1.0 kohm: bias replica copy, vbt under 1.26 V} 340 20 0 0 0.2 0.2 {}
T {17.0 fF: 45.9 ps with the tap load at 1.48 kohm} 530 -260 0 0 0.2 0.2 {}
T {17.0 fF: 45.9 ps with the tap load at 1.48 kohm} 610 -230 0 0 0.2 0.2 {}
T {cell-to-cell wire estimate} 690 -260 0 0 0.2 0.2 {}
T {cell-to-cell wire estimate} 770 -230 0 0 0.2 0.2 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=inn}
C {opin.sym} -240 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -240 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=base}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=vcc}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1 w=0.5e-6 l=2.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 200 -270 0 0 {name=l2 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R2 w=0.5e-6 l=2.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 -270 0 0 {name=l4 sig_type=std_logic lab=outp}
C {sg13g2_pr/npn13G2.sym} 180 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 -230 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 160 -200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 -170 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 -200 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 380 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 -230 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 360 -200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 -170 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 -200 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -130 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l14 sig_type=std_logic lab=base}
C {lab_pin.sym} 320 -70 0 0 {name=l15 sig_type=std_logic lab=degen}
C {lab_pin.sym} 320 -100 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R3 w=0.5e-6 l=1.67e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l17 sig_type=std_logic lab=degen}
C {lab_pin.sym} 320 30 0 0 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 -300 0 0 {name=C1 model=cap_cmim w=3.31e-6 l=3.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 -270 0 0 {name=l20 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C2 model=cap_cmim w=3.31e-6 l=3.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 600 -270 0 0 {name=l22 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cpara.sym} 680 -300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 -270 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 760 -300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 -270 0 0 {name=l26 sig_type=std_logic lab=gnd}
