start_margin: start-up drive over the leakage that holds the zero-current state
* ---------------------------------------------------------------------------
* start_margin.sp  start-up drive against the zero-current state
* ---------------------------------------------------------------------------

* The drawn core joins the start-up drain that this bench brings out, so
* ref_core and ctat_gen are simulated from their schematics.
.include build/netlist/ref_core.spice
.include build/netlist/ctat_gen.spice

* ---------------------------------------------------------------------------
* Reference with its start-up drain brought out
* ---------------------------------------------------------------------------

vdd   vdd 0 {vdd}
xref  vdd 0 gn gn gnc gnc gp gpc sd vglp vbp ref_core
xctat vdd 0 gp gpc vglc ctat_gen

* The start-up drain is held at gnc by esd, so vsd reads the start-up
* current in any state. bsd returns that current to gnc while zero is 0.
vzero zero 0 0
esd   sd sdr gnc 0 1
vsd   sdr 0 0
bsd   gnc 0 i = (1 - v(zero)) * i(vsd)

* ---------------------------------------------------------------------------
* Running hold and zero clamp
* ---------------------------------------------------------------------------

* The running hold pulls gn and gp towards the running state through
* 10^-hold siemens.
vhold hold 0 0
brun1 gn 0 i = (1 - v(zero)) * (v(gn) - 0.17) * pow(10, -v(hold))
brun2 gp 0 i = (1 - v(zero)) * (v(gp) - v(vdd) + 0.28) * pow(10, -v(hold))

* While zero is 1, 1 S holds every gate line at its zero-current value: the
* NMOS gates at vss, the PMOS gates at vdd. vn1 to vp2 read what the loop
* nodes leak into their clamps.
vn1   n1 0 0
vn2   n2 0 0
vp1   p1 vdd 0
vp2   p2 vdd 0
bz1   gn   n1 i = v(zero) * v(gn)
bz2   gnc  n2 i = v(zero) * v(gnc)
bz3   gp   p1 i = v(zero) * v(gp, vdd)
bz4   gpc  p2 i = v(zero) * v(gpc, vdd)
bz5   vglp 0  i = v(zero) * v(vglp, vdd)
bz6   vbp  0  i = v(zero) * v(vbp, vdd)
bz7   vglc 0  i = v(zero) * v(vglc, vdd)

.option gmin=1e-15

* ---------------------------------------------------------------------------
* Margin
* ---------------------------------------------------------------------------

* The running point is reached by releasing the running hold step by step,
* so it is a continuation from the running state and never ngspice's
* transient fallback. R_P's voltage must lie within a factor of two of its
* typical 20 mV.
*
* The zero-current state is then solved with every gate line clamped and
* the start-up disconnected. The leakage that holds it is what the four loop
* nodes pass into their clamps, and the start-up current is read in that
* same solution, so the sense sees the state it must detect.
.control
save all
dc vhold 0 20 0.5
let last = length(v(xref.vr)) - 1
let vrun = v(xref.vr)[last]
let vrun_mv = vrun * 1e3
let residual_pa = abs(i(vsd)[last]) * 1e12
echo "vr_running_mv = $&vrun_mv"
echo "residual_pa = $&residual_pa"
set vrun = "$&vrun"

alter vhold dc = 40
alter vzero dc = 1
op
let start = abs(i(vsd))
let hold = abs(i(vn1)) + abs(i(vn2)) + abs(i(vp1)) + abs(i(vp2))
let start_na = start * 1e9
let hold_pa = hold * 1e12
let sense_v = v(xref.c)
echo "start_na = $&start_na"
echo "hold_pa = $&hold_pa"
echo "sense_zero_v = $&sense_v"
let margin = start / hold
if ($vrun < 10m) | ($vrun > 40m)
  echo "running operating point off its typical value: R_P holds $vrun V"
  let margin = 0
end
echo "margin = $&margin"
.endc

.end
