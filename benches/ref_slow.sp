ref_slow: reference start from a 100 ms supply ramp
* ---------------------------------------------------------------------------
* ref_slow.sp  reference start from a 100 ms supply ramp
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Bias block at the default code, supply ramped over 100 ms
* ---------------------------------------------------------------------------

* reset released at full supply, charging node ramped with the supply
vdd  vdd 0 dc {vdd} pwl(0 0 100m {vdd})
vpor por 0 dc {vdd} pwl(0 0 100m 0 100.1m {vdd})
vcn  cn  0 dc 0.6 pwl(0 0 100m 0.6)
xbias vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 por cn vbp bias

* 20 fF on every node for the transient
.option cshunt=20f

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

* The running value of R_P's voltage comes from an operating point at full
* supply, seeded in the running state, and must lie within a factor of two
* of its typical 20 mV. The time counts from the moment the
* supply is full, and a run whose last value is more than 5 % off the
* running value counts as never settled. Below about 0.7 V of ramp the
* array gate lines carry almost no current and the solver loses them, so
* the transient puts 1 TOhm on every node, which draws at most 1.3 pA.
* The transient starts from every node at zero, the true state at zero
* supply, because its own operating point would take the DC values of the
* sources. With the charging node held at 0.6 V above a low supply the run
* stopped at 31 ms to 34 ms.
.control
option gmin=1e-15
dc vhold 0 20 0.5
let vrun = v(xbias.xref.vr)[length(v(xbias.xref.vr)) - 1]
let vrun_mv = vrun * 1e3
echo "vr_running_mv = $&vrun_mv"
set vrun = "$&vrun"
* Currents of a few picoamperes need abstol and chgtol well below their
* defaults in the transient, and the DC sweep above does not converge with
* them.
option gmin=1e-12 rshunt=1e12 abstol=1e-14 vntol=1e-7 chgtol=1e-17
alter vhold dc = 40

save v(xbias.xref.vr)
tran 20u 130m 0 50u uic
let vr = v(xbias.xref.vr)
meas tran vfinal find vr at=130m
let dev = abs(vr / $vrun - 1)
let tslow = 0
meas tran tslow when dev=0.05 cross=last
let slow = (tslow - 100m) * 1e3
if slow < 0
  let slow = 0
end
if ($vrun < 10m) | ($vrun > 40m)
  echo "running operating point off its typical value: R_P holds $vrun V"
  let slow = 1e3
end
if abs(vfinal / $vrun - 1) > 0.05
  echo "reference never reaches its running value: R_P holds $&vfinal V"
  let slow = 1e3
end
echo "slow_settle_ms = $&slow"
let vfinal_mv = vfinal * 1e3
echo "vr_final_mv = $&vfinal_mv"
.endc

.end
