ref_start: reference settling after a 10 us supply ramp
* ---------------------------------------------------------------------------
* ref_start.sp  reference settling after a 10 us supply ramp
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Supply ramp and bias block at its default code
* ---------------------------------------------------------------------------

vdd  vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpor por 0 dc {vdd} pwl(0 0 20u 0 21u {vdd})
vcn  cn  0 0.6
xbias vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 por cn vbp vbn bias

* ring bias loads
xmp 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xmn vdd vbn 0 0 sg13_lv_nmos w=1u l=10u

* Currents of a few picoamperes need abstol and chgtol well below their
* defaults. With the defaults the run stops at the start-up edge.
.option abstol=1e-14 vntol=1e-7 chgtol=1e-17

* seeds of the running state, for the separate operating point
.nodeset v(xbias.gn)=0.15 v(xbias.gnc)=0.28 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.2} v(xbias.vglc)={vdd - 0.25}
.nodeset v(xbias.xref.c)=0.05

* ---------------------------------------------------------------------------
* Settling time
* ---------------------------------------------------------------------------

* The R_P voltage is proportional to the reference current. Its running
* value comes from an operating point at full supply, seeded in the running
* state and checked to lie within a factor of two of the design value of
* n V_T ln(K), about 23 mV. Settling counts against that value, so a
* reference that stays dead or stuck at part of its current never counts as
* settled.
.control
option gmin=1e-15
op
let vrun = v(xbias.xref.vr)
let vrun_mv = vrun * 1e3
echo "vr_running_mv = $&vrun_mv"
set vrun = "$&vrun"
option gmin=1e-12

* The operating point of the transient takes the DC values of the sources,
* so they are set to their values at t = 0.
alter vdd dc = 0
alter vpor dc = 0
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
if ($vrun < 11.5m) | ($vrun > 46m)
  echo "running operating point off its design value: R_P holds $vrun V"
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
