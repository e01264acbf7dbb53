ref_dc: DC figures of the bias block
* ---------------------------------------------------------------------------
* ref_dc.sp  DC figures of the bias block
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Bias block, codes from sources
* ---------------------------------------------------------------------------

vdd  vdd 0 {vdd}
vcn  cn  0 0.6
vp7  p7  0 0
vc7  c7  0 0
vlo  lo  0 0
vload load 0 0
vpor  por  0 {vdd}
xbias vdd 0 lo lo lo lo lo lo lo p7 lo lo lo lo lo lo lo c7 load por cn vbp bias

* ring bias load on its own supply
ering ring 0 vdd 0 1
xmp 0 vbp ring ring sg13_lv_pmos w=1u l=10u

* ---------------------------------------------------------------------------
* Probes on their own supply
* ---------------------------------------------------------------------------

* The latches hold their state with load released and every pin low, except
* for the code-0 point, where load is asserted. A pin held high behind a
* released latch leaves its input stage floating, and reset held low did the
* same, so both made the operating point fall back to ngspice's transient
* one. The line currents and the replicas do not depend on the code, but
* i_ch_na is taken at whatever code the latches settle in.

eprobe probe 0 vdd 0 1

* Replicas of the two line diodes, with their drains held at the line
* voltages, read the line currents. The extraction renumbers the devices of
* the core, so no device inside it is probed by name.
xlpa  lpm xbias.vglp probe probe sg13_hv_pmos w=1u l=20u m=38
xlpb  lpd xbias.vglp lpm probe sg13_hv_pmos w=1u l=20u m=38
vlp   lpd lpf 0
elp   lpf 0 xbias.vglp 0 1
xlca  lcm xbias.vglc probe probe sg13_hv_pmos w=1u l=20u m=100
xlcb  lcd xbias.vglc lcm probe sg13_hv_pmos w=1u l=20u m=100
vlc   lcd lcf 0
elc   lcf 0 xbias.vglc 0 1

* A copy of the start-up device at its own voltages reads the residual.
erep   rep 0 xbias.gnc 0 1
vrep   rep drep 0
xrep   drep xbias.xref.c probe probe sg13_hv_pmos w=0.3u l=10u

* The default gmin of 1 pS would add picoamperes at every junction, which is
* the size of an array unit, and it stalls the operating point.
.option gmin=1e-15

* Running hold, released by a DC sweep of hold from 1 S to 1e-20 S so that
* every operating point is a continuation from the running state
vhold  hold 0 0
bhold1 xbias.gn        0 i = (v(xbias.gn) - 0.17) * pow(10, -v(hold))
bhold2 xbias.gnc       0 i = (v(xbias.gnc) - 0.3) * pow(10, -v(hold))
bhold3 xbias.gp        0 i = (v(xbias.gp) - v(vdd) + 0.28) * pow(10, -v(hold))
bhold4 xbias.gpc       0 i = (v(xbias.gpc) - v(vdd) + 0.57) * pow(10, -v(hold))
bhold5 xbias.vglp      0 i = (v(xbias.vglp) - v(vdd) + 0.4) * pow(10, -v(hold))
bhold6 xbias.vglc      0 i = (v(xbias.vglc) - v(vdd) + 0.4) * pow(10, -v(hold))
bhold7 xbias.xref.c    0 i = (v(xbias.xref.c) - v(vdd)) * pow(10, -v(hold))
bhold8 xbias.xctat.n2  0 i = (v(xbias.xctat.n2) - 0.26) * pow(10, -v(hold))
bhold9 xbias.xctat.n1  0 i = (v(xbias.xctat.n1) - 0.12) * pow(10, -v(hold))


* Every operating point below is the last step of a sweep that releases the
* running hold, so none of them needs ngspice's transient fallback. The
* nested sweeps release the hold again at each value of the outer source.
.control
let steps = 41

* The slopes of the line currents come from the line_slope bench.

* ---------------------------------------------------------------------------
* At the corner temperature
* ---------------------------------------------------------------------------

dc vhold 0 20 0.5
let last = steps - 1

let tmp = v(vdd)[last]
set vsup = "$&tmp"
let tmp = v(vdd)[last] - 0.25
set cntop = "$&tmp"
let vmid = v(xbias.xref.vr)[last]
let icmid = i(vlc)[last]
let ich_na = i(vcn)[last] * 1e9
let ibias_na = (-i(vdd)[last] - i(vcn)[last]) * 1e9
let ctat_line_na = icmid * 1e9
let ptat_line_na = i(vlp)[last] * 1e9
let res_pa = -i(vrep)[last] * 1e12
let vr_mv = vmid * 1e3
echo "vr_running_mv = $&vr_mv"
echo "i_ch_na = $&ich_na"
echo "i_bias_na = $&ibias_na"
echo "ctat_line_na = $&ctat_line_na"
echo "ptat_line_na = $&ptat_line_na"
echo "residual_pa = $&res_pa"
set vmid = "$&vmid"
set icmid = "$&icmid"

* a reference current off its typical 20 mV on R_P by a factor of two fails
* every row of this bench
set off = 0
if (vmid < 10m) | (vmid > 40m)
  echo "running operating point off its typical value: R_P holds $vmid V"
  set off = 1
end

* supply span
dc vhold 0 20 0.5 vdd 1.1 1.3 0.2
let vlow = v(xbias.xref.vr)[steps - 1]
let vhigh = v(xbias.xref.vr)[2 * steps - 1]
let iclow = i(vlc)[steps - 1]
let ichigh = i(vlc)[2 * steps - 1]
let span = 100 * abs(vhigh - vlow) / $vmid
let cspan = 100 * abs(ichigh - iclow) / $icmid
if $off = 1
  let span = 1e3
  let cspan = 1e3
end
echo "ref_span_pct = $&span"
echo "ctat_span_pct = $&cspan"

* charging current over the node range
dc vhold 0 20 0.5 vcn 0.35 $cntop 0.1
let ich = i(vcn)
let count = length(ich) / steps
let index = 1
let top = ich[steps - 1]
let bottom = top
let total = top
while index < count
  let value = ich[(index + 1) * steps - 1]
  if value > top
    let top = value
  end
  if value < bottom
    let bottom = value
  end
  let total = total + value
  let index = index + 1
end
let cnspan = 100 * (top - bottom) / (total / count)
echo "cn_span_pct = $&cnspan"

* both arrays at code 0, in PTAT LSBs (the smaller unit), one LSB being the
* PTAT line current over its 38 diode units
dc vhold 0 20 0.5
let lsb = i(vlp)[steps - 1] / 38
set lsb = "$&lsb"
alter vp7 dc = 0
alter vc7 dc = 0
alter vload dc = $vsup
dc vhold 0 20 0.5
let code0 = i(vcn)[steps - 1] / $lsb
echo "code0_lsb = $&code0"
alter vload dc = 0

.endc

.end
