* made-up bias cell and a second cell, for the netlist reader
.subckt bias vbt vcc gnd
XR1 vcc vref gnd rppd w=0.5e-6 l=12.0e-6 m=1 b=0
XQ1 mid vref
+ vbt gnd npn13G2 Nx=1
R2 mid control 1k
XC1 control gnd cap_cmim w=36e-6 l=36e-6 m=1
.ends
.subckt other a b
R1 a hidden 1k
.ends
