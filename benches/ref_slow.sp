ref_slow: reference start from a slow ramp and from zero current
* ---------------------------------------------------------------------------
* ref_slow.sp  reference start from a slow ramp and from zero current
* ---------------------------------------------------------------------------

.include spice/bias.sp
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Two bias blocks at the default code
* ---------------------------------------------------------------------------

* Each copy runs in its own transient with the other one unpowered, so the
* fast start of one never sets the time step of the other.
vens ens 0 1
venz enz 0 0

* slow copy, supply ramped over 100 ms, reset released at full supply
vramp ramp 0 pwl(0 0 100m {vdd})
bslow vs   0 v = v(ramp) * v(ens)
vrels rels 0 pwl(0 0 100m 0 100.1m {vdd})
bpors pors 0 v = v(rels) * v(ens)
vcns  cns  0 0.6
xslow vs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pors cns vbps vbns bias

* zero-current copy, the NMOS gates held at ground until 1 ms
bzero vz   0 v = {vdd} * v(enz)
vrelz relz 0 pwl(0 0 0.5m 0 0.6m {vdd})
bporz porz 0 v = v(relz) * v(enz)
vcnz  cnz  0 0.6
xzero vz 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 porz cnz vbpz vbnz bias
vhold hold 0 pwl(0 1 1m 1 1.001m 0)
shold  xzero.gnc 0 hold 0 swhold
shold2 xzero.gn  0 hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e16

* Currents of a few picoamperes need abstol and chgtol well below their
* defaults. Below about 0.7 V of ramp the array gate lines carry almost no
* current and the solver loses them, so every node gets a 1 TOhm shunt,
* which draws at most 1.3 pA.
.option abstol=1e-14 vntol=1e-7 chgtol=1e-17 rshunt=1e12 cshunt=20f

* ---------------------------------------------------------------------------
* Settling times
* ---------------------------------------------------------------------------

* Each time counts from the moment the supply is full (100 ms or the release
* at 1 ms), and a run still moving 5 ms before its end counts as never settled.
.control
save v(xslow.xref.vr)
tran 20u 130m 0 50u

let vr = v(xslow.xref.vr)
meas tran vsfin find vr at=130m
meas tran vschk find vr at=125m
let dev = abs(vr / vsfin - 1)
meas tran tslow when dev=0.05 cross=last
let slow = (tslow - 100m) * 1e3
if slow < 0
  let slow = 0
end
if vsfin < 5m
  let slow = 1e3
end
if abs(vschk / vsfin - 1) > 0.01
  let slow = 1e3
end
echo "slow_settle_ms = $&slow"

alter vens dc = 0
alter venz dc = 1
save v(xzero.xref.vr)
tran 20u 30m 0 50u
let vz = v(xzero.xref.vr)
meas tran vzfin find vz at=30m
meas tran vzchk find vz at=25m
let dev = abs(vz / vzfin - 1)
meas tran tzero when dev=0.05 cross=last
let zero = (tzero - 1.001m) * 1e3
if zero < 0
  let zero = 0
end
if vzfin < 5m
  let zero = 1e3
end
if abs(vzchk / vzfin - 1) > 0.01
  let zero = 1e3
end
echo "zero_settle_ms = $&zero"
.endc

.end
