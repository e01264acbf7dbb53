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
vp7  p7  0 {vdd}
vc7  c7  0 {vdd}
vlo  lo  0 0
xbias vdd 0 lo lo lo lo lo lo lo p7 lo lo lo lo lo lo lo c7 vdd vdd cn vbp vbn bias

* ring bias loads on their own supply
vring ring 0 {vdd}
xmp 0 vbp ring ring sg13_lv_pmos w=1u l=10u
xmn ring vbn 0 0 sg13_lv_nmos w=1u l=10u

* ---------------------------------------------------------------------------
* Probes on their own supply
* ---------------------------------------------------------------------------

* Code-128 replicas of each array's bits read I_PTAT and I_CTAT alone.
vprobe probe 0 {vdd}
vptat  dp 0 0.6
vctat  dc 0 0.6
xptat  dp xbias.vglp probe probe sg13_lv_pmos w=0.15u l=270u m=128
xctat  dc xbias.vglc probe probe sg13_lv_pmos w=0.15u l=270u m=128

* A copy of the start-up device at its own voltages reads the residual.
erep   rep 0 xbias.gnc 0 1
vrep   rep drep 0
xrep   drep xbias.xref.s probe probe sg13_lv_pmos w=0.15u l=100u

* The default gmin of 1 pS would add picoamperes at every junction, which is
* the size of an array unit, and it stalls the operating point.
.option gmin=1e-15

* The gate lines and the bit gates sit behind subthreshold switches, so the
* operating point is seeded near the running state.
.nodeset v(xbias.gn)=0.15 v(xbias.gnc)=0.28 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.2} v(xbias.vglc)={vdd - 0.25}
.nodeset v(xbias.xref.c)=0.05
.nodeset v(xbias.xptat.xbit7.gb)={vdd - 0.2} v(xbias.xctata.xbit7.gb)={vdd - 0.25}

.control
save all

* ---------------------------------------------------------------------------
* At the corner temperature
* ---------------------------------------------------------------------------

op
let tmp = v(vdd)
set vsup = "$&tmp"
let tmp = v(vdd) - 0.25
set cntop = "$&tmp"
let v0 = v(xbias.xref.vr)
let ic0 = i(vctat)
let ich = i(vcn)
let ibias = -i(vdd) - i(vcn)
let ires = -i(vrep)
let ich_na = ich * 1e9
let iptat_na = i(vptat) * 1e9
let ictat_na = i(vctat) * 1e9
let ibias_na = ibias * 1e9
let res_pa = ires * 1e12
set vmid = "$&v0"
set icmid = "$&ic0"
echo "i_ch_na = $&ich_na"
echo "i_bias_na = $&ibias_na"
echo "i_ptat_na = $&iptat_na"
echo "i_ctat_na = $&ictat_na"
echo "residual_pa = $&res_pa"

* supply span
alter vdd dc = 1.1
alter vprobe dc = 1.1
op
let tmp = v(xbias.xref.vr)
set vlow = "$&tmp"
let tmp = i(vctat)
set iclow = "$&tmp"
alter vdd dc = 1.3
alter vprobe dc = 1.3
op
let span = 100 * abs(v(xbias.xref.vr) - $vlow) / $vmid
let cspan = 100 * abs(i(vctat) - $iclow) / $icmid
echo "ref_span_pct = $&span"
echo "ctat_span_pct = $&cspan"
alter vdd dc = $vsup
alter vprobe dc = $vsup

* charging current over the node range
dc vcn 0.35 $cntop 0.05
let ich = i(vcn)
let cnspan = 100 * (vecmax(ich) - vecmin(ich)) / mean(ich)
echo "cn_span_pct = $&cnspan"

* headroom of a bit, where I_CH has fallen 1 % below its value at vdd - 0.3 V
let tmp = $vsup - 0.3
set cnref = "$&tmp"
dc vcn $cnref $vsup 0.005
let ich = i(vcn)
let iknee = 0.99 * ich[0]
meas dc cn_knee when ich=iknee fall=1
let vdsmin = ($vsup - cn_knee) * 1e3
echo "bit_vds_min_mv = $&vdsmin"

* both arrays at code 0, in PTAT LSBs (the smaller unit)
op
let lsb = i(vptat) / 128
set lsb = "$&lsb"
alter vp7 dc = 0
alter vc7 dc = 0
op
let code0 = i(vcn) / $lsb
echo "code0_lsb = $&code0"
alter vp7 dc = $vsup
alter vc7 dc = $vsup

* ---------------------------------------------------------------------------
* Temperature slopes from 0 C and 70 C
* ---------------------------------------------------------------------------

option temp = 0
op
let tmp = i(vptat)
set ip0 = "$&tmp"
let tmp = i(vctat)
set ic0 = "$&tmp"
option temp = 70
op
let pslope = 100 * ln(i(vptat) / $ip0) / 70
let cslope = 100 * ln(i(vctat) / $ic0) / 70
echo "ptat_slope_pct_per_k = $&pslope"
echo "ctat_slope_pct_per_k = $&cslope"
.endc

.end
