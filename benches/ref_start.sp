ref_start: reference settling after a 10 us supply ramp
* ---------------------------------------------------------------------------
* ref_start.sp  reference settling after a 10 us supply ramp
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Supply ramp and bias block at its default code
* ---------------------------------------------------------------------------

vdd  vdd 0 pwl(0 0 10u {vdd})
vpor por 0 pwl(0 0 20u 0 21u {vdd})
vcn  cn  0 0.6
xbias vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 por cn vbp vbn bias

* ring bias loads
xmp 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u
xmn vdd vbn 0 0 sg13_lv_nmos w=1u l=10u

* Currents of a few picoamperes need abstol and chgtol well below their
* defaults. With the defaults the run stops at the start-up edge.
.option abstol=1e-14 vntol=1e-7 chgtol=1e-17

* ---------------------------------------------------------------------------
* Settling time
* ---------------------------------------------------------------------------

* The R_P voltage is proportional to the reference current. The run is taken
* as settled only if the last 5 ms stay within 1 % of the final value.
.control
save v(xbias.xref.vr)
tran 20u 30m 0 20u
let vr = v(xbias.xref.vr)
meas tran vfinal find vr at=30m
meas tran vcheck find vr at=25m
let dev = abs(vr / vfinal - 1)
let late = abs(vcheck / vfinal - 1)
let tlast = 0
meas tran tcross when dev=0.05 cross=last
if tcross > 0
  let tlast = tcross
end
let settle = (tlast - 10u) * 1e3
if settle < 0
  let settle = 0
end
if vfinal < 5m
  echo "reference dead: R_P holds $&vfinal V"
  let settle = 1e3
end
if late > 0.01
  echo "reference still moving 25 ms after the ramp"
  let settle = 1e3
end
echo "settle_ms = $&settle"
let vfinal_mv = vfinal * 1e3
echo "vr_final_mv = $&vfinal_mv"
.endc

.end
