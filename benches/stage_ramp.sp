stage_ramp: trip point and hand-off time of a stage
* ---------------------------------------------------------------------------
* stage_ramp.sp  trip point and hand-off time of a stage
* ---------------------------------------------------------------------------

.include spice/trim_array.sp
.include spice/bias.sp

* ---------------------------------------------------------------------------
* Supply, pins at code 128 / 128 through 10 kOhm
* ---------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vhigh high 0 {vdd}
rp0 ptat0 0 10k
rp1 ptat1 0 10k
rp2 ptat2 0 10k
rp3 ptat3 0 10k
rp4 ptat4 0 10k
rp5 ptat5 0 10k
rp6 ptat6 0 10k
rp7 ptat7 high 10k
rc0 ctat0 0 10k
rc1 ctat1 0 10k
rc2 ctat2 0 10k
rc3 ctat3 0 10k
rc4 ctat4 0 10k
rc5 ctat5 0 10k
rc6 ctat6 0 10k
rc7 ctat7 high 10k

* ---------------------------------------------------------------------------
* Bias block and start pulse
* ---------------------------------------------------------------------------

xbias vdd 0 ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 vdd por_b cn vbp bias

* Both are low for the operating point, which sets stage 1 and clears
* stage 2. The start pulse ends 3 us after por_b rises, as in the ring, where
* it ends only once stage 1 reports its token to the no-token detector.
vpor   por_b  0 pwl(0 0 2u 0 3u {vdd})
vstart startb 0 pwl(0 0 5u 0 6u {vdd})

* ---------------------------------------------------------------------------
* Stages 1 and 2 as in the ring
* ---------------------------------------------------------------------------

* The reset of stage 2 from stage 3 is tied inactive.
xstage1 vdd 0 vbp cn startb tokenb2 vdd    por_b token1 tokenb1 tripb1 stage
xstage2 vdd 0 vbp cn tripb1 vdd     startb vdd   token2 tokenb2 tripb2 stage

* ---------------------------------------------------------------------------
* Wire loads as in the top level
* ---------------------------------------------------------------------------

ccn    cn    0 40f
cvbp   vbp   0 40f
cpor_b por_b 0 20f

* ---------------------------------------------------------------------------
* DC probe stage
* ---------------------------------------------------------------------------

* A third stage, cleared and with its steering switch open, has its cap node
* driven by a source through the flattened node name for the DC sweep.
xprobe vdd 0 vbp vdd vdd vdd 0 vdd token_probe tokenb_probe tripb_probe stage
vq xprobe.q 0 0

* ---------------------------------------------------------------------------
* Simulator settings
* ---------------------------------------------------------------------------

* Simulator options as in the ring runs (benches/ring_start.inc)
.option cshunt=1f trtol=1 chgtol=1e-16 gmin=1e-15 abstol=1e-14

* seeds of the reference loop
.nodeset v(xbias.gn)=0.15 v(xbias.gnc)=0.28 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.4} v(xbias.vglc)={vdd - 0.4}
.nodeset v(xbias.xref.c)={vdd}

* ---------------------------------------------------------------------------
* Running hold
* ---------------------------------------------------------------------------

* The hold pulls nine loop nodes towards their targets through 10^-hold
* siemens. A DC sweep of hold from 0 to 20 releases it at each temperature,
* as in ref_dc. The targets are then set to the running voltages found, and
* the transient solves its operating point under the full hold and lets go
* of it within 2 us, so the reference starts running at every corner. With
* seeds alone the operating point at ss_cold fell back to ngspice's
* transient one, which left the reference dead.
vhold hold 0 dc 0 pwl(0 0 1u 0 2u 40)
vt1 t1 0 0.17
vt2 t2 0 0.3
vt3 t3 0 {vdd - 0.28}
vt4 t4 0 {vdd - 0.57}
vt5 t5 0 {vdd - 0.4}
vt6 t6 0 {vdd - 0.4}
vt7 t7 0 {vdd}
vt8 t8 0 0.26
vt9 t9 0 0.12
bhold1 xbias.gn       0 i = (v(xbias.gn) - v(t1)) * pow(10, -v(hold))
bhold2 xbias.gnc      0 i = (v(xbias.gnc) - v(t2)) * pow(10, -v(hold))
bhold3 xbias.gp       0 i = (v(xbias.gp) - v(t3)) * pow(10, -v(hold))
bhold4 xbias.gpc      0 i = (v(xbias.gpc) - v(t4)) * pow(10, -v(hold))
bhold5 xbias.vglp     0 i = (v(xbias.vglp) - v(t5)) * pow(10, -v(hold))
bhold6 xbias.vglc     0 i = (v(xbias.vglc) - v(t6)) * pow(10, -v(hold))
bhold7 xbias.xref.c   0 i = (v(xbias.xref.c) - v(t7)) * pow(10, -v(hold))
bhold8 xbias.xctat.n2 0 i = (v(xbias.xctat.n2) - v(t8)) * pow(10, -v(hold))
bhold9 xbias.xctat.n1 0 i = (v(xbias.xctat.n1) - v(t9)) * pow(10, -v(hold))

.control

* ---------------------------------------------------------------------------
* Ramp of stage 1 to the hand-off, at three temperatures
* ---------------------------------------------------------------------------

* 27 C comes last, so the DC trip sweep below runs under the hold at the
* 27 C running point.
foreach t 0 70 27
  option temp = $t

  * release of the hold, and targets at the running point
  save all
  dc vhold 0 20 0.5
  let last = length(v(hold)) - 1
  let vr_run = v(xbias.xref.vr)[last]
  let vr_mv = vr_run * 1e3
  echo "vr_running_mv_{$t}c = $&vr_mv"
  set vr_run = "$&vr_run"
  let tmp = v(xbias.gn)[last]
  alter vt1 dc = $&tmp
  let tmp = v(xbias.gnc)[last]
  alter vt2 dc = $&tmp
  let tmp = v(xbias.gp)[last]
  alter vt3 dc = $&tmp
  let tmp = v(xbias.gpc)[last]
  alter vt4 dc = $&tmp
  let tmp = v(xbias.vglp)[last]
  alter vt5 dc = $&tmp
  let tmp = v(xbias.vglc)[last]
  alter vt6 dc = $&tmp
  let tmp = v(xbias.xref.c)[last]
  alter vt7 dc = $&tmp
  let tmp = v(xbias.xctat.n2)[last]
  alter vt8 dc = $&tmp
  let tmp = v(xbias.xctat.n1)[last]
  alter vt9 dc = $&tmp
  destroy all

  * ramp of stage 1
  save v(vdd) v(xstage1.q) v(tripb1) v(tokenb2) v(cn) v(xbias.xref.vr)
  stop when v(tokenb2) < 0.3
  tran 10u 4m 0 5u
  delete all
  let half = v(vdd)[0] / 2
  meas tran ttrip when v(tripb1)=half fall=1
  meas tran vtrip find v(xstage1.q) when v(tripb1)=half fall=1
  meas tran tsteer when v(tokenb2)=half fall=1
  meas tran vr_trip find v(xbias.xref.vr) when v(tripb1)=half fall=1
  if abs(vr_trip / $vr_run - 1) > 0.05
    echo "reference off its running value at the trip: R_P holds $&vr_trip V"
  else
    let vtrip_mv = vtrip * 1e3
    let thand_us = (tsteer - ttrip) * 1e6
    let ramp_v_per_ms = vtrip / (ttrip - 3e-6) * 1e-3
    echo "vtrip_eff_mv_{$t}c = $&vtrip_mv"
    echo "thand_us_{$t}c = $&thand_us"
    echo "ramp_v_per_ms_{$t}c = $&ramp_v_per_ms"
  end
  destroy all
end

* ---------------------------------------------------------------------------
* DC trip point at 27 C
* ---------------------------------------------------------------------------

option temp = 27
alter vhold dc = 0
save v(vdd) v(tripb_probe)
dc vq 0.2 0.6 2m
let half = v(vdd)[0] / 2
meas dc vtdc when v(tripb_probe)=half fall=1
let vtdc_mv = vtdc * 1e3
echo "vtrip_dc_mv_27c = $&vtdc_mv"
rusage all
.endc

.end
