tubule-deskew bias cell alone, the starting point of the loop-path bench
* =============================================================================
* char_bias.sp                 operating point of the bias cell alone
* =============================================================================

* header.spice and cells.spice hold the corner's models and the leaf cells.
* characterise.py gives the voltages printed here to the loop-path bench as
* nodesets, without which its operating point fails at the slow corner.
.include header.spice
.include cells.spice

Vcc      vcc      0    {vdd}
Xbias    vbt vcc gnd bias

.control
op
print all
quit
.endc

.end
