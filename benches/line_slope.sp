line_slope: temperature slopes of the PTAT and CTAT line currents
* ---------------------------------------------------------------------------
* line_slope.sp  PTAT and CTAT line current slopes
* ---------------------------------------------------------------------------

* The line currents are read in devices of the reference by name, which the
* extraction renumbers, so ref_core and ctat_gen are simulated from their
* schematics.
.include build/netlist/ref_core.spice
.include build/netlist/ctat_gen.spice

* ---------------------------------------------------------------------------
* Reference and CTAT generator with their line diodes
* ---------------------------------------------------------------------------

* The arrays are left out. With their latches the operating point at 0 C
* did not converge from the hold even through ngspice's transient fallback.
vdd   vdd 0 {vdd}
xref  vdd 0 gn gn gnc gnc gp gpc gnc vglp vbp ref_core
xctat vdd 0 gp gpc vglc ctat_gen
xload 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u

* Running hold, released by a DC sweep of hold from 1 S to 1e-20 S
vhold  hold 0 0
bhold1 gn        0 i = (v(gn) - 0.17) * pow(10, -v(hold))
bhold2 gp        0 i = (v(gp) - v(vdd) + 0.28) * pow(10, -v(hold))
bhold3 xctat.n2  0 i = (v(xctat.n2) - 0.26) * pow(10, -v(hold))
bhold4 xctat.n1  0 i = (v(xctat.n1) - 0.12) * pow(10, -v(hold))

.option gmin=1e-15

* ---------------------------------------------------------------------------
* Slopes from 0 C and 70 C
* ---------------------------------------------------------------------------

* The line currents are read in the cascodes that feed the line diodes. A DC
* sweep of temp moved the PTAT current by 24 % from 27 C to 0 C, so it does
* not update the kit's OSDI models, and each temperature is set as an option
* and solved on its own. R_P's voltage must lie within a factor of two of
* its typical 20 mV at both temperatures.
.control
save all @n.xctat.xmc.nsg13_lv_nmos[ids] @n.xref.xmspc.nsg13_lv_nmos[ids]
set off = 0

option temp = 0
dc vhold 0 20 0.5
let last = length(v(hold)) - 1
let ip0 = @n.xref.xmspc.nsg13_lv_nmos[ids][last]
let ic0 = @n.xctat.xmc.nsg13_lv_nmos[ids][last]
let vr0 = v(xref.vr)[last]
if (vr0 < 10m) | (vr0 > 40m)
  echo "reference off its typical value at 0 C: R_P holds $&vr0 V"
  set off = 1
end
set ip0 = "$&ip0"
set ic0 = "$&ic0"

option temp = 70
dc vhold 0 20 0.5
let last = length(v(hold)) - 1
let ip70 = @n.xref.xmspc.nsg13_lv_nmos[ids][last]
let ic70 = @n.xctat.xmc.nsg13_lv_nmos[ids][last]
let vr70 = v(xref.vr)[last]
if (vr70 < 10m) | (vr70 > 40m)
  echo "reference off its typical value at 70 C: R_P holds $&vr70 V"
  set off = 1
end
let pslope = 100 * ln(ip70 / $ip0) / 70
let cslope = 100 * ln(ic70 / $ic0) / 70
if $off = 1
  let pslope = 1e3
  let cslope = 1e3
end
let ic0_na = $ic0 * 1e9
let ic70_na = ic70 * 1e9
echo "ctat_0c_na = $&ic0_na"
echo "ctat_70c_na = $&ic70_na"
echo "ptat_slope_pct_per_k = $&pslope"
echo "ctat_slope_pct_per_k = $&cslope"
.endc

.end
