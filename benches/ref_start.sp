ref_start: reference settling after a 10 us supply ramp
* ---------------------------------------------------------------------------
* ref_start.sp  reference settling after a 10 us supply ramp
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Supply ramp and bias block at its default code
* ---------------------------------------------------------------------------

* The ramp's two ends are eased over 0.5 us, as a regulator's are. With
* sharp corners the ff_hot run of the extracted core stopped with "timestep
* too small" at the end of the ramp.
vdd  vdd 0 dc {vdd} pwl(0 0 0.5u {0.0125 * vdd} 9.5u {0.9875 * vdd} 10u {vdd})
vpor por 0 dc {vdd} pwl(0 0 20u 0 21u {vdd})
vcn  cn  0 0.6
xbias vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 por cn vbp bias

* ring bias load
xmp 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u

* Running hold, released by a DC sweep of hold from 1 S to 1e-20 S so that
* every operating point is a continuation from the running state
vhold  hold 0 0
bhold1 xbias.gn        0 i = (v(xbias.gn) - 0.17) * pow(10, -v(hold))
bhold2 xbias.gnc       0 i = (v(xbias.gnc) - 0.3) * pow(10, -v(hold))
bhold3 xbias.gp        0 i = (v(xbias.gp) - v(vdd) + 0.28) * pow(10, -v(hold))
bhold4 xbias.gpc       0 i = (v(xbias.gpc) - v(vdd) + 0.57) * pow(10, -v(hold))
bhold5 xbias.vglp      0 i = (v(xbias.vglp) - v(vdd) + 0.2) * pow(10, -v(hold))
bhold6 xbias.vglc      0 i = (v(xbias.vglc) - v(vdd) + 0.25) * pow(10, -v(hold))
bhold7 xbias.xref.c    0 i = (v(xbias.xref.c) - v(vdd)) * pow(10, -v(hold))
bhold8 xbias.xctat.n2  0 i = (v(xbias.xctat.n2) - 0.26) * pow(10, -v(hold))
bhold9 xbias.xctat.n1  0 i = (v(xbias.xctat.n1) - 0.12) * pow(10, -v(hold))
.nodeset v(xbias.gn)=0.17 v(xbias.gnc)=0.3 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.4} v(xbias.vglc)={vdd - 0.4} v(xbias.xref.c)={vdd}

* ---------------------------------------------------------------------------
* Settling time
* ---------------------------------------------------------------------------

* The R_P voltage is proportional to the reference current. Its running
* value comes from an operating point at full supply, reached by releasing
* the running hold step by step so that no point needs ngspice's transient
* fallback, and checked to lie within a factor of two of its typical 20 mV.
* Settling counts against that value, so a reference that stays dead or
* stuck at part of its current never counts as settled.
.control
option gmin=1e-15
dc vhold 0 20 0.5
let vrun = v(xbias.xref.vr)[length(v(xbias.xref.vr)) - 1]
let vrun_mv = vrun * 1e3
echo "vr_running_mv = $&vrun_mv"
set vrun = "$&vrun"

* Currents of a few picoamperes need abstol and chgtol well below their
* defaults. With the defaults the run stops at the start-up edge, and with
* them the DC sweep above does not converge.
option gmin=1e-12 abstol=1e-14 vntol=1e-7 chgtol=1e-17

* The operating point of the transient takes the DC values of the sources,
* so they are set to their values at t = 0.
alter vdd dc = 0
alter vpor dc = 0
alter vhold dc = 40
save v(xbias.xref.vr)
tran 20u 30m 0 20u
let vr = v(xbias.xref.vr)
meas tran vfinal find vr at=30m
let dev = abs(vr / $vrun - 1)
let tlast = 0
meas tran tcross when dev=0.05 cross=last
if tcross > 0
  let tlast = tcross
end
let settle = (tlast - 10u) * 1e3
if settle < 0
  let settle = 0
end
if ($vrun < 10m) | ($vrun > 40m)
  echo "running operating point off its typical value: R_P holds $vrun V"
  let settle = 1e3
end
if abs(vfinal / $vrun - 1) > 0.05
  echo "reference never reaches its running value: R_P holds $&vfinal V"
  let settle = 1e3
end
echo "settle_ms = $&settle"
let vfinal_mv = vfinal * 1e3
echo "vr_final_mv = $&vfinal_mv"
.endc

.end
