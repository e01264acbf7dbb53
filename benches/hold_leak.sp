hold_leak: off current of the hold switch at the stage's own trip point
* ---------------------------------------------------------------------------
* hold_leak.sp  hold switch off current at the trip point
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
* Bias block for vbp
* ---------------------------------------------------------------------------

xbias vdd 0 ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 vdd vdd cn vbp bias
cvbp vbp 0 40f
vcn  cn  0 0.4

* ---------------------------------------------------------------------------
* Stage holding the token
* ---------------------------------------------------------------------------

* setb is held low, so the stage keeps its token and its hold switch is off.
* The charging node and Q are driven from one source, so the steering switch
* has no drain-source voltage. The hold switch's own drain current is read
* from the device (channel, drain junction and GIDL), because the net current
* at Q also holds the n-well junction of the steering switch, which flows the
* other way.
vq     drive 0 0.2
vleak  xstage.q drive 0
xstage vdd 0 vbp drive 0 vdd vdd vdd token tokenb tripb stage

.option gmin=1e-15

* seeds of the reference loop
.nodeset v(xbias.gn)=0.15 v(xbias.gnc)=0.28 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.4} v(xbias.vglc)={vdd - 0.4}
.nodeset v(xbias.xref.c)={vdd}

.control
save v(vdd) v(xstage.sense) i(vleak) v(tokenb)

* ---------------------------------------------------------------------------
* DC trip point, where the sense node falls through mid-supply
* ---------------------------------------------------------------------------

dc vq 0.05 0.7 1m
let half = v(vdd)[0] / 2
let vtrip = -1
meas dc vtrip when v(xstage.sense)=half fall=1
let vtrip_mv = vtrip * 1e3
echo "vtrip_dc_mv = $&vtrip_mv"

* ---------------------------------------------------------------------------
* Off current at the trip point
* ---------------------------------------------------------------------------

if vtrip > 0
  alter vq dc = $&vtrip
  op
  let channel = @n.xstage.xmhold.nsg13_hv_nmos[ids]
  let junction = @n.xstage.xmhold.nsg13_hv_nmos[ijd]
  let gidl = @n.xstage.xmhold.nsg13_hv_nmos[igidl]
  let hold_leak_pa = (abs(channel) + abs(junction) + abs(gidl)) * 1e12
  let q_net_pa = -i(vleak) * 1e12
  echo "hold_leak_pa = $&hold_leak_pa"
  echo "q_net_leak_pa = $&q_net_pa"
end
rusage time
.endc

.end
