v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
mux_load.sch                 shared collector load of one tap mux
=============================================================================} -640 -420 0 0 0.3 0.3 {}
T {pins} -640 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -240 0 0 {name=p1 lab=out_p}
C {devices/iopin.sym} -600 -210 0 0 {name=p2 lab=out_n}
C {devices/iopin.sym} -600 -180 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -600 -150 0 0 {name=p4 lab=gnd}

T {load} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1.0e-6 l=2.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=1.0e-6 l=2.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=out_n}
T {about 620 ohm, not 420: the bus capacitance, not the load, sets the swing at 1.6 GHz} 20 -60 0 0 0.2 0.2 {}

T {estimated wiring} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l7 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 200 230 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {bus past 15 mux inputs and 10 segments} 20 150 0 0 0.2 0.2 {}
