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
xbias vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 por cn vbp bias

* The switches stand for the zero-current state. They are open in the
* operating point, which gives the running value. With an off resistance
* of 1e16 Ohm the operating point failed, while 1e14 Ohm passes about 3 fA.
vhold hold 0 dc 0 pwl(0 1 1m 1 1.001m 0)
shold_gnc xbias.gnc 0 hold 0 swhold
shold_gn  xbias.gn  0 hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e14

* 20 fF on every node for the transient
.option cshunt=20f

* Running hold, released by a DC sweep of release from 1 S to 1e-20 S so that
* every operating point is a continuation from the running state
vrelease release 0 0
bhold1 xbias.gn        0 i = (v(xbias.gn) - 0.17) * pow(10, -v(release))
bhold2 xbias.gnc       0 i = (v(xbias.gnc) - 0.3) * pow(10, -v(release))
bhold3 xbias.gp        0 i = (v(xbias.gp) - v(vdd) + 0.28) * pow(10, -v(release))
bhold4 xbias.gpc       0 i = (v(xbias.gpc) - v(vdd) + 0.57) * pow(10, -v(release))
bhold5 xbias.vglp      0 i = (v(xbias.vglp) - v(vdd) + 0.2) * pow(10, -v(release))
bhold6 xbias.vglc      0 i = (v(xbias.vglc) - v(vdd) + 0.25) * pow(10, -v(release))
bhold7 xbias.xref.c    0 i = (v(xbias.xref.c) - v(vdd)) * pow(10, -v(release))
bhold8 xbias.xctat.n2  0 i = (v(xbias.xctat.n2) - 0.26) * pow(10, -v(release))
bhold9 xbias.xctat.n1  0 i = (v(xbias.xctat.n1) - 0.12) * pow(10, -v(release))
.nodeset v(xbias.gn)=0.17 v(xbias.gnc)=0.3 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.4} v(xbias.vglc)={vdd - 0.4} v(xbias.xref.c)={vdd}

* ---------------------------------------------------------------------------
* Settling time
* ---------------------------------------------------------------------------

* The time counts from the release of the NMOS gates at 1 ms and is taken
* against the running value of R_P's voltage, as in ref_slow.
.control
option gmin=1e-15
dc vrelease 0 20 0.5
let vrun = v(xbias.xref.vr)[length(v(xbias.xref.vr)) - 1]
let vrun_mv = vrun * 1e3
echo "vr_running_mv = $&vrun_mv"
set vrun = "$&vrun"
* Currents of a few picoamperes need abstol and chgtol well below their
* defaults in the transient, and the DC sweep above does not converge with
* them.
option gmin=1e-12 rshunt=1e12 abstol=1e-14 vntol=1e-7 chgtol=1e-17

* The operating point of the transient takes the DC values of the sources,
* so they are set to their values at t = 0, which hold the NMOS gates at
* ground and the reset asserted.
alter vhold dc = 1
alter vrelease dc = 40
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
if ($vrun < 10m) | ($vrun > 40m)
  echo "running operating point off its typical value: R_P holds $vrun V"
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
