array: static figures of both trim arrays on the charging node
* ---------------------------------------------------------------------------
* array.sp  static figures of both trim arrays
* ---------------------------------------------------------------------------

* The arrays are judged from their schematics on lines of their own.
.include build/netlist/trim_latch.spice
.include build/netlist/trim_bit.spice
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Corner values
* ---------------------------------------------------------------------------

* Charging node at the trip (its highest voltage in a period, ring bench)
* and the line currents of the present reference (ref_dc), keyed on the
* supply of each corner. The arrays are judged on their own lines, so a
* change in ref_core or ctat_gen does not move these figures.
.param vcn_trip = {vdd < 1.15 ? 0.49  : vdd < 1.25 ? 0.36  : 0.24}
.param iline_p  = {vdd < 1.15 ? 59p   : vdd < 1.25 ? 118p  : 175p}
.param iline_c  = {vdd < 1.15 ? 1110p : vdd < 1.25 ? 456p  : 167p}

* ---------------------------------------------------------------------------
* Gate lines
* ---------------------------------------------------------------------------

* Line diodes in the unit shape of trim_bit, 38 and 100 units as in ref_core
* and ctat_gen. The gate current of a line is the sink current less the
* diode's drain current.
vdd    vdd 0 {vdd}
ilinep sinkp 0 {iline_p}
ilinec sinkc 0 {iline_c}
vsinkp vglp sinkp 0
vsinkc vglc sinkc 0
xdiodep1 diodepm vglp vdd    vdd sg13_hv_pmos w=1u l=20u m=38
xdiodep2 diodep  vglp diodepm vdd sg13_hv_pmos w=1u l=20u m=38
xdiodec1 diodecm vglc vdd    vdd sg13_hv_pmos w=1u l=20u m=100
xdiodec2 diodec  vglc diodecm vdd sg13_hv_pmos w=1u l=20u m=100
vdiodep diodep vglp 0
vdiodec diodec vglc 0
cvglp  vglp 0 30f
cvglc  vglc 0 30f

* ---------------------------------------------------------------------------
* Arrays on the charging node, pins from sources
* ---------------------------------------------------------------------------

vcn cn 0 {vcn_trip}
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0
vp6 p6 0 0
vp7 p7 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 {vdd}
xptat vdd 0 vglp cn vdd vdd p0 p1 p2 p3 p4 p5 p6 p7 trim_array
xctat vdd 0 vglc cn vdd vdd c0 c1 c2 c3 c4 c5 c6 c7 trim_array

* Junction currents are picoamperes here, so gmin must stay far below them.
.option gmin=1e-15

.control

* ---------------------------------------------------------------------------
* Default code 128 on both arrays
* ---------------------------------------------------------------------------

* Plots are dropped before every operating point, so a failed one leaves no
* stale vector behind and voids the run.
op
let tmp = v(vdd)
set vsup = "$&tmp"
let gatep = abs(i(vsinkp) - i(vdiodep))
let gatec = abs(i(vsinkc) - i(vdiodec))
let line_gate_pct = 100 * gatep / i(vdiodep)
let ctat_line_gate_pct = 100 * gatec / i(vdiodec)
let i_default_na = i(vcn) * 1e9
echo "line_gate_pct = $&line_gate_pct"
echo "ctat_line_gate_pct = $&ctat_line_gate_pct"
echo "i_default_na = $&i_default_na"

* ---------------------------------------------------------------------------
* Code 0, and one array at a time at code 128
* ---------------------------------------------------------------------------

alter vp7 dc = 0
alter vc7 dc = 0
destroy all
op
let tmp = i(vcn)
set izero = "$&tmp"
let worst = 0
foreach bit 0 1 2 3 4 5 6 7
  let rail = max(v(xptat.en$bit), v(xctat.en$bit))
  if rail > worst
    let worst = rail
  end
end
set enlow = "$&worst"

* early in a stage the charging node sits lower and the off switches leak
* more, so code 0 is also taken at half the trip voltage (recorded)
let tmp = v(cn) / 2
set vhalf = "$&tmp"
let tmp = v(cn)
set vtrip = "$&tmp"
alter vcn dc = $vhalf
destroy all
op
let tmp = i(vcn)
set izerohalf = "$&tmp"
alter vcn dc = $vtrip

alter vp7 dc = $vsup
destroy all
op
let tmp = i(vcn)
set iptat = "$&tmp"

alter vp7 dc = 0
alter vc7 dc = $vsup
destroy all
op
let tmp = i(vcn)
set ictat = "$&tmp"

let lsbp = ($iptat - $izero) / 128
let lsbc = ($ictat - $izero) / 128
let lsb = min(lsbp, lsbc)
let code0_lsb = abs($izero) / lsb
let code0_half_lsb = abs($izerohalf) / lsb
let i_code0_pa = $izero * 1e12
let lsb_ptat_pa = lsbp * 1e12
let lsb_ctat_pa = lsbc * 1e12
echo "code0_lsb = $&code0_lsb"
echo "code0_half_lsb = $&code0_half_lsb"
echo "i_code0_pa = $&i_code0_pa"
echo "lsb_ptat_pa = $&lsb_ptat_pa"
echo "lsb_ctat_pa = $&lsb_ctat_pa"

* ---------------------------------------------------------------------------
* Full code on both arrays
* ---------------------------------------------------------------------------

foreach bit 0 1 2 3 4 5 6 7
  alter vp$bit dc = $vsup
  alter vc$bit dc = $vsup
end
destroy all
op
let vds = $vsup
let drop = 0
let enhigh = $vsup
foreach bit 0 1 2 3 4 5 6 7
  let unit = min($vsup - v(xptat.xbit{$bit}.drain), $vsup - v(xctat.xbit{$bit}.drain))
  if unit < vds
    let vds = unit
  end
  let switch = max(v(xptat.xbit{$bit}.drain), v(xctat.xbit{$bit}.drain)) - v(cn)
  if switch > drop
    let drop = switch
  end
  let rail = min(v(xptat.en$bit), v(xctat.en$bit))
  if rail < enhigh
    let enhigh = rail
  end
end
let bit_vds_mv = vds * 1e3
let switch_drop_mv = drop * 1e3
let i_full_na = i(vcn) * 1e9
let en_rail_mv = max($enlow, $vsup - enhigh) * 1e3
echo "bit_vds_mv = $&bit_vds_mv"
echo "switch_drop_mv = $&switch_drop_mv"
echo "i_full_na = $&i_full_na"
echo "en_rail_mv = $&en_rail_mv"
.endc

.end
