mismatch: untrimmed period estimate from DC charging current and trip points
* ---------------------------------------------------------------------------
* mismatch.sp  untrimmed period estimate from DC benches
* ---------------------------------------------------------------------------

.include spice/trim_array.sp
.include spice/bias.sp

* ---------------------------------------------------------------------------
* Bias block at the default code
* ---------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vcn   cn  0 0.4
vp7   p7  0 {vdd}
vc7   c7  0 {vdd}
vlo   lo  0 0
xbias vdd 0 lo lo lo lo lo lo lo p7 lo lo lo lo lo lo lo c7 vdd vdd cn vbp vbn bias

* ---------------------------------------------------------------------------
* Nine stages holding the token, charging node from a source
* ---------------------------------------------------------------------------

* Each stage is its own instance, so each draws its own mismatch.
vstage stage_supply 0 {vdd}
* Q ramps at about the ring's own slope, 0.4 V/ms
vq     qn 0 pwl(0 0.05 1.5m 0.65)
vset   setb 0 0
xs1 stage_supply 0 vbp qn setb stage_supply stage_supply stage_supply t1 tb1 r1 stage
xs2 stage_supply 0 vbp qn setb stage_supply stage_supply stage_supply t2 tb2 r2 stage
xs3 stage_supply 0 vbp qn setb stage_supply stage_supply stage_supply t3 tb3 r3 stage
xs4 stage_supply 0 vbp qn setb stage_supply stage_supply stage_supply t4 tb4 r4 stage
xs5 stage_supply 0 vbp qn setb stage_supply stage_supply stage_supply t5 tb5 r5 stage
xs6 stage_supply 0 vbp qn setb stage_supply stage_supply stage_supply t6 tb6 r6 stage
xs7 stage_supply 0 vbp qn setb stage_supply stage_supply stage_supply t7 tb7 r7 stage
xs8 stage_supply 0 vbp qn setb stage_supply stage_supply stage_supply t8 tb8 r8 stage
xs9 stage_supply 0 vbp qn setb stage_supply stage_supply stage_supply t9 tb9 r9 stage

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

* Every node carries 50 fF and steps are limited to 1 us, because Newton
* diverges at a switching edge otherwise.
.option gmin=1e-15 cshunt=50f
.nodeset v(xbias.gn)=0.15 v(xbias.gnc)=0.28 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.2} v(xbias.vglc)={vdd - 0.25}
.nodeset v(xbias.xref.c)=0.05

* each stage latched with the token
.ic v(t1)={vdd} v(t2)={vdd} v(t3)={vdd} v(t4)={vdd} v(t5)={vdd} v(t6)={vdd} v(t7)={vdd} v(t8)={vdd} v(t9)={vdd}
.ic v(tb1)=0 v(tb2)=0 v(tb3)=0 v(tb4)=0 v(tb5)=0 v(tb6)=0 v(tb7)=0 v(tb8)=0 v(tb9)=0

.control
save i(vcn) v(qn) v(xs1.sense) v(xs2.sense) v(xs3.sense) v(xs4.sense) v(xs5.sense) v(xs6.sense) v(xs7.sense) v(xs8.sense) v(xs9.sense)
tran 10u 1.5m 0 1u
* I_CH is read at the end, after the reference start-up has acted on an
* operating point that may have settled in the zero-current state.
let ich = i(vcn)[length(time) - 1]

* effective trip point of each stage, where its sense node falls through mid-supply
meas tran trip1 find v(qn) when v(xs1.sense)=0.6 fall=1
meas tran trip2 find v(qn) when v(xs2.sense)=0.6 fall=1
meas tran trip3 find v(qn) when v(xs3.sense)=0.6 fall=1
meas tran trip4 find v(qn) when v(xs4.sense)=0.6 fall=1
meas tran trip5 find v(qn) when v(xs5.sense)=0.6 fall=1
meas tran trip6 find v(qn) when v(xs6.sense)=0.6 fall=1
meas tran trip7 find v(qn) when v(xs7.sense)=0.6 fall=1
meas tran trip8 find v(qn) when v(xs8.sense)=0.6 fall=1
meas tran trip9 find v(qn) when v(xs9.sense)=0.6 fall=1
let sum = trip1 + trip2 + trip3 + trip4 + trip5 + trip6 + trip7 + trip8 + trip9

* C_L of 45 um by 45 um at 1.5 fF/um2 plus 0.15 pF of charging node; t_HAND left out
let charge_cap = 45 * 45 * 1.5e-15 + 0.15e-12
let period = charge_cap * sum / ich * 1e3
let trip_mean = sum / 9 * 1e3
let ich_na = ich * 1e9
echo "period_est_ms = $&period"
echo "trip_mean_mv = $&trip_mean"
echo "ich_na = $&ich_na"
.endc

.end
