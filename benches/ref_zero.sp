ref_zero: reference start from the zero-current state at full supply
* ---------------------------------------------------------------------------
* ref_zero.sp  reference start from the zero-current state
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Bias block at the default code, NMOS gates held at ground until 1 ms
* ---------------------------------------------------------------------------

vdd  vdd 0 {vdd}
vpor por 0 dc {vdd} pwl(0 0 0.5m 0 0.6m {vdd})
vcn  cn  0 0.6
xbias vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 por cn vbp vbn bias

* The switches stand for the zero-current state. They are open in the
* operating point, which gives the running value. With an off resistance
* of 1e16 Ohm the operating point failed, while 1e14 Ohm passes about 3 fA.
vhold hold 0 dc 0 pwl(0 1 1m 1 1.001m 0)
shold_gnc xbias.gnc 0 hold 0 swhold
shold_gn  xbias.gn  0 hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e14

* Currents of a few picoamperes need abstol and chgtol well below their
* defaults.
.option abstol=1e-14 vntol=1e-7 chgtol=1e-17 cshunt=20f

* seeds of the running state, for the separate operating point
.nodeset v(xbias.gn)=0.15 v(xbias.gnc)=0.28 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.2} v(xbias.vglc)={vdd - 0.25}
.nodeset v(xbias.xref.c)=0.05

* ---------------------------------------------------------------------------
* Settling time
* ---------------------------------------------------------------------------

* The time counts from the release of the NMOS gates at 1 ms and is taken
* against the running value of R_P's voltage, as in ref_slow.
.control
option gmin=1e-15
op
let vrun = v(xbias.xref.vr)
let vrun_mv = vrun * 1e3
echo "vr_running_mv = $&vrun_mv"
set vrun = "$&vrun"
option gmin=1e-12 rshunt=1e12

* The operating point of the transient takes the DC values of the sources,
* so they are set to their values at t = 0, which hold the NMOS gates at
* ground and the reset asserted.
alter vhold dc = 1
alter vpor dc = 0
save v(xbias.xref.vr)
tran 20u 30m 0 50u
let vr = v(xbias.xref.vr)
meas tran vfinal find vr at=30m
let dev = abs(vr / $vrun - 1)
let tzero = 0
meas tran tzero when dev=0.05 cross=last
let zero = (tzero - 1.001m) * 1e3
if zero < 0
  let zero = 0
end
if ($vrun < 11.5m) | ($vrun > 46m)
  echo "running operating point off its design value: R_P holds $vrun V"
  let zero = 1e3
end
if abs(vfinal / $vrun - 1) > 0.05
  echo "reference never reaches its running value: R_P holds $&vfinal V"
  let zero = 1e3
end
echo "zero_settle_ms = $&zero"
let vfinal_mv = vfinal * 1e3
echo "vr_final_mv = $&vfinal_mv"
.endc

.end
