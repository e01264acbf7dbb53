start_margin: start-up drive over the leakage that holds the zero-current state
* ---------------------------------------------------------------------------
* start_margin.sp  start-up drive against the zero-current state
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Reference with its start-up drain brought out
* ---------------------------------------------------------------------------

vdd   vdd 0 {vdd}
xref  vdd 0 gn gn gnc gnc gp gpc sd vglp vbp ref_core
xctat vdd 0 gp gpc vglc ctat_gen

* The start-up drain is held at gnc by esd, so vsd reads the start-up
* current in any state. bsd returns that current to gnc until the zero
* clamp takes over.
esd   sd sdr gnc 0 1
vsd   sdr 0 0
bsd   gnc 0 i = (1 - v(zero)) * i(vsd)

* ---------------------------------------------------------------------------
* Running hold and zero clamp
* ---------------------------------------------------------------------------

* One swept source walks the bench from the held running state to the
* clamped zero state, so that every point is a continuation of the one
* before it. From step 0 to 20 the running hold is released from 1 S to
* 1e-20 S, and from 20 to 40 the zero clamp grows from 1e-20 S to 1 S while
* the start-up current is taken off gnc. A plain operating point of the
* clamped state, solved from scratch, failed in one mismatch sample at
* ss_cold once the start-up drain was left open.
vstep step 0 0
bhold hold 0 v = min(v(step), 20)
bzero zero 0 v = pow(10, min(v(step) - 40, 0))
brun1 gn 0 i = (1 - v(zero)) * (v(gn) - 0.17) * pow(10, -v(hold))
brun2 gp 0 i = (1 - v(zero)) * (v(gp) - v(vdd) + 0.28) * pow(10, -v(hold))

* The zero clamp holds every gate line at its zero-current value through
* v(zero) siemens: the NMOS gates at vss, the PMOS gates at vdd. vn1 to vp2
* read what the loop nodes leak into their clamps.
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

* The running point is the middle of the sweep, so it is a continuation
* from the running state and never ngspice's transient fallback. R_P's
* voltage must lie within a factor of two of its typical 20 mV.
*
* The zero-current state, its last point, has every gate line clamped and
* the start-up disconnected. The leakage that holds it is what the four loop
* nodes pass into their clamps, and the start-up current is read in that
* same solution, so the sense sees the state it must detect.
.control
save all
dc vstep 0 40 0.5
let last = 40
let vrun = v(xref.vr)[last]
let vrun_mv = vrun * 1e3
let residual_pa = abs(i(vsd)[last]) * 1e12
echo "vr_running_mv = $&vrun_mv"
echo "residual_pa = $&residual_pa"
set vrun = "$&vrun"

let izero = length(v(step)) - 1
if izero = 80
  let start = abs(i(vsd)[izero])
  let leak = abs(i(vn1)[izero]) + abs(i(vn2)[izero]) + abs(i(vp1)[izero]) + abs(i(vp2)[izero])
  let sense_v = v(xref.c)[izero]
else
  * The continuation can meet a fold where the running branch ends. The
  * clamped state is then solved on its own.
  echo "the sweep stopped at point $&izero, solving the zero state alone"
  let start = 0
  let leak = 1
  let sense_v = 0
  alter vstep dc = 40
  op
  let start = abs(i(vsd))
  let leak = abs(i(vn1)) + abs(i(vn2)) + abs(i(vp1)) + abs(i(vp2))
  let sense_v = v(xref.c)
end
let start_na = start * 1e9
let hold_pa = leak * 1e12
echo "start_na = $&start_na"
echo "hold_pa = $&hold_pa"
echo "sense_zero_v = $&sense_v"
let margin = start / leak
if ($vrun < 10m) | ($vrun > 40m)
  echo "running operating point off its typical value: R_P holds $vrun V"
  let margin = 0
end
echo "margin = $&margin"
.endc

.end
