jitter: noise of the charging node and trip stage at the trip point
* ---------------------------------------------------------------------------
* jitter.sp  noise of the charging node and trip stage
* ---------------------------------------------------------------------------

.include spice/trim_array.sp
.include spice/bias.sp

* charging node at the trip of a stage, 27 C, tt (stage_ramp)
.param vtrip = 0.35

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
* Bias block, released from reset
* ---------------------------------------------------------------------------

xbias vdd 0 ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 vdd vdd cn vbp bias
cvbp vbp 0 40f

* ---------------------------------------------------------------------------
* Charging node at the trip point
* ---------------------------------------------------------------------------

* C_L of one stage and the wire to the ring
xcl cn 0 cap_cmim w=45u l=45u m=1
ccn cn 0 40f

* The inductor holds cn at the trip point for the operating point and is
* open at every noise frequency. Inductors make no noise in ngspice.
lhold cn hold 1e12
vhold hold 0 {vtrip}

* noise input, and the probe for Z(cn)
icn 0 cn dc 0 ac 1

* ---------------------------------------------------------------------------
* Trip stage with its cap node on a source
* ---------------------------------------------------------------------------

* A cleared stage with its steering switch open, driven through the
* flattened node name, stands for a stage just below its trip point.
xprobe vdd 0 vbp vdd vdd vdd 0 vdd token_probe tokenb_probe tripb_probe stage
vq xprobe.q 0 dc 0 ac 1

* The trip output is held low, as it is until the stage decides, so the
* feedback device stays on and the sense node has one operating point for
* every Q. With it free, operating points near the trip fell on either side
* of the hysteresis or failed.
vtrip_hold xprobe.trip 0 0

* ---------------------------------------------------------------------------
* Simulator settings
* ---------------------------------------------------------------------------

* KLU is left off because it breaks .noise.
.option gmin=1e-15

* seeds of the reference loop
.nodeset v(xbias.gn)=0.15 v(xbias.gnc)=0.28 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.4} v(xbias.vglc)={vdd - 0.4}
.nodeset v(xbias.xref.c)={vdd}

.control
save all

* ---------------------------------------------------------------------------
* Charging current at the trip point
* ---------------------------------------------------------------------------

op
let ich = i(vhold)
let ich_na = ich * 1e9
let vtrip_mv = v(cn) * 1e3
echo "i_ch_na = $&ich_na"
echo "vtrip_mv = $&vtrip_mv"

* ---------------------------------------------------------------------------
* Bias point of the trip stage
* ---------------------------------------------------------------------------

* The sense node is taken where it has fallen to three quarters of vdd. It has
* high gain there, and the feedback of the trip inverter has not yet set in.
* The point is found by bisection over operating points.
let senselevel = 0.75 * v(vdd)
set senselevel = "$&senselevel"
set qlow = 0.05
set qhigh = 0.75
repeat 16
  let qmid = ($qlow + $qhigh) / 2
  set qmid = "$&qmid"
  alter vq dc = $qmid
  op
  if v(xprobe.sense) > $senselevel
    set qlow = $qmid
  else
    set qhigh = $qmid
  end
end
let qbias = ($qlow + $qhigh) / 2
let qbias_mv = qbias * 1e3
echo "q_bias_mv = $&qbias_mv"
alter vq dc = $&qbias
op
let vsense_mv = v(xprobe.sense) * 1e3
echo "v_sense_mv = $&vsense_mv"

* ---------------------------------------------------------------------------
* Current noise at the charging node
* ---------------------------------------------------------------------------

set wr_singlescale
set wr_vecnames
* The totals plot is the current one after .noise, the spectrum the one before.
noise v(cn) icn dec 10 0.1 1e6
let onoise_uv = onoise_total * 1e6
echo "cn_onoise_total_uv = $&onoise_uv"
setplot previous
wrdata cn_noise.txt onoise_spectrum inoise_spectrum

alter vq acmag = 0
ac dec 10 0.1 1e6
let zmag = mag(v(cn))
wrdata cn_impedance.txt zmag
alter vq acmag = 1

* ---------------------------------------------------------------------------
* Input noise of the trip stage
* ---------------------------------------------------------------------------

noise v(xprobe.sense) vq dec 10 0.1 1e6
setplot previous
wrdata trip_noise.txt onoise_spectrum inoise_spectrum
rusage all
.endc

.end
