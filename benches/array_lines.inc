* ---------------------------------------------------------------------------
* array_lines.inc  gate lines of both trim arrays on their own diodes
* ---------------------------------------------------------------------------

* charging node at the trip and line currents, as in the array bench
.param vcn_trip = {vdd < 1.15 ? 0.49  : vdd < 1.25 ? 0.36  : 0.24}
.param iline_p  = {vdd < 1.15 ? 59p   : vdd < 1.25 ? 118p  : 175p}
.param iline_c  = {vdd < 1.15 ? 1110p : vdd < 1.25 ? 456p  : 167p}

* line diodes in the unit shape of trim_bit, as in the array bench
vdd    vdd 0 {vdd}
ilinep vglp 0 {iline_p}
ilinec vglc 0 {iline_c}
xdiodep1 diodepm vglp vdd     vdd sg13_hv_pmos w=1u l=20u m=38
xdiodep2 vglp    vglp diodepm vdd sg13_hv_pmos w=1u l=20u m=38
xdiodec1 diodecm vglc vdd     vdd sg13_hv_pmos w=1u l=20u m=100
xdiodec2 vglc    vglc diodecm vdd sg13_hv_pmos w=1u l=20u m=100
cvglp  vglp 0 30f
cvglc  vglc 0 30f
