tubule-deskew d_cosim probe, check lines in the ngspice log
* =============================================================================
* cosim_probe.sp               Icarus under d_cosim, ten clock edges
* =============================================================================

Vclk     clk      0    pulse(0 1 1n 0.1n 0.1n 4.9n 10n)
Ain      [clk] [d_clk] to_logic
.model to_logic adc_bridge(in_low=0.5 in_high=0.5)

Aprobe   [d_clk] [d_toggle] probe
.model probe d_cosim simulation="ivlng" sim_args=["cosim_probe.vvp"]

Aout     [d_toggle] [toggle] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1)
Rload    toggle   0    1k

.control
run
let done_v = v(toggle)
set wr_singlescale
set wr_vecnames
wrdata waves.txt done_v
quit
.endc

.tran 0.1n 100n
.end
