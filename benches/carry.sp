carry: largest trim step at the major carries
* ---------------------------------------------------------------------------
* carry.sp  largest trim step at the major carries
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Bias block, every select pin on its own source
* ---------------------------------------------------------------------------

vdd vdd 0 {vdd}
vcn cn  0 0.6
vp0  p0  0 0
vp1  p1  0 0
vp2  p2  0 0
vp3  p3  0 0
vp4  p4  0 0
vp5  p5  0 0
vp6  p6  0 0
vp7  p7  0 {vdd}
vc0  c0  0 0
vc1  c1  0 0
vc2  c2  0 0
vc3  c3  0 0
vc4  c4  0 0
vc5  c5  0 0
vc6  c6  0 0
vc7  c7  0 {vdd}
xbias vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 c0 c1 c2 c3 c4 c5 c6 c7 vdd vdd cn vbp vbn bias

* gmin and seeds as in the DC bench
.option gmin=1e-15
.nodeset v(xbias.gn)=0.15 v(xbias.gnc)=0.28 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.2} v(xbias.vglc)={vdd - 0.25}
.nodeset v(xbias.xref.c)=0.05

* ---------------------------------------------------------------------------
* Steps at codes 63 to 64 and 127 to 128 of each array
* ---------------------------------------------------------------------------

.control
op
let tmp = v(vdd)
set vsup = "$&tmp"
let tmp = i(vcn)
set idef = "$&tmp"
set worst = 0

* PTAT array, 63 to 64
alter vp0 dc = $vsup
alter vp1 dc = $vsup
alter vp2 dc = $vsup
alter vp3 dc = $vsup
alter vp4 dc = $vsup
alter vp5 dc = $vsup
alter vp6 dc = 0
alter vp7 dc = 0
op
let tmp = i(vcn)
set ilo = "$&tmp"
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vp4 dc = 0
alter vp5 dc = 0
alter vp6 dc = $vsup
alter vp7 dc = 0
op
let step = 100 * abs(i(vcn) - $ilo) / $idef
if step > $worst
  set worst = "$&step"
end

* PTAT array, 127 to 128
alter vp0 dc = $vsup
alter vp1 dc = $vsup
alter vp2 dc = $vsup
alter vp3 dc = $vsup
alter vp4 dc = $vsup
alter vp5 dc = $vsup
alter vp6 dc = $vsup
alter vp7 dc = 0
op
let tmp = i(vcn)
set ilo = "$&tmp"
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vp4 dc = 0
alter vp5 dc = 0
alter vp6 dc = 0
alter vp7 dc = $vsup
op
let step = 100 * abs(i(vcn) - $ilo) / $idef
if step > $worst
  set worst = "$&step"
end
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vp4 dc = 0
alter vp5 dc = 0
alter vp6 dc = 0
alter vp7 dc = $vsup

* CTAT array, 63 to 64
alter vc0 dc = $vsup
alter vc1 dc = $vsup
alter vc2 dc = $vsup
alter vc3 dc = $vsup
alter vc4 dc = $vsup
alter vc5 dc = $vsup
alter vc6 dc = 0
alter vc7 dc = 0
op
let tmp = i(vcn)
set ilo = "$&tmp"
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = $vsup
alter vc7 dc = 0
op
let step = 100 * abs(i(vcn) - $ilo) / $idef
if step > $worst
  set worst = "$&step"
end

* CTAT array, 127 to 128
alter vc0 dc = $vsup
alter vc1 dc = $vsup
alter vc2 dc = $vsup
alter vc3 dc = $vsup
alter vc4 dc = $vsup
alter vc5 dc = $vsup
alter vc6 dc = $vsup
alter vc7 dc = 0
op
let tmp = i(vcn)
set ilo = "$&tmp"
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = $vsup
op
let step = 100 * abs(i(vcn) - $ilo) / $idef
if step > $worst
  set worst = "$&step"
end
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vc7 dc = $vsup

echo "carry_step_pct = $worst"
.endc

.end
