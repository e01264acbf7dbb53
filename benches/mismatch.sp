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
vcn   cn  0 0.4 ac 0
vp7   p7  0 {vdd}
vc7   c7  0 {vdd}
vlo   lo  0 0
xbias vdd 0 lo lo lo lo lo lo lo p7 lo lo lo lo lo lo lo c7 vdd vdd cn vbp bias

* ---------------------------------------------------------------------------
* Nine stages holding the token, charging node from a source
* ---------------------------------------------------------------------------

* Each stage is its own instance, so each draws its own mismatch, and each
* takes Q through its own ammeter, so its own capacitance can be read. The
* stages take vbp from a source set to the bias core's own vbp, because the
* DC sweep diverged in the reference loop while the stages tripped on it.
vstage stage_supply 0 {vdd}
vbps   vbps 0 {vdd - 0.3}
vq     qn 0 0.15 ac 0
vset   setb 0 0
vm1 qn q1 0
vm2 qn q2 0
vm3 qn q3 0
vm4 qn q4 0
vm5 qn q5 0
vm6 qn q6 0
vm7 qn q7 0
vm8 qn q8 0
vm9 qn q9 0
xs1 stage_supply 0 vbps q1 setb stage_supply stage_supply stage_supply t1 tb1 r1 stage
xs2 stage_supply 0 vbps q2 setb stage_supply stage_supply stage_supply t2 tb2 r2 stage
xs3 stage_supply 0 vbps q3 setb stage_supply stage_supply stage_supply t3 tb3 r3 stage
xs4 stage_supply 0 vbps q4 setb stage_supply stage_supply stage_supply t4 tb4 r4 stage
xs5 stage_supply 0 vbps q5 setb stage_supply stage_supply stage_supply t5 tb5 r5 stage
xs6 stage_supply 0 vbps q6 setb stage_supply stage_supply stage_supply t6 tb6 r6 stage
xs7 stage_supply 0 vbps q7 setb stage_supply stage_supply stage_supply t7 tb7 r7 stage
xs8 stage_supply 0 vbps q8 setb stage_supply stage_supply stage_supply t8 tb8 r8 stage
xs9 stage_supply 0 vbps q9 setb stage_supply stage_supply stage_supply t9 tb9 r9 stage

* Each trip output is held low, so the feedback never regenerates and the
* sense node follows Q continuously through the DC sweep.
vhold1 xs1.trip 0 0
vhold2 xs2.trip 0 0
vhold3 xs3.trip 0 0
vhold4 xs4.trip 0 0
vhold5 xs5.trip 0 0
vhold6 xs6.trip 0 0
vhold7 xs7.trip 0 0
vhold8 xs8.trip 0 0
vhold9 xs9.trip 0 0

* ---------------------------------------------------------------------------
* Seeds of the running reference
* ---------------------------------------------------------------------------

.nodeset v(xbias.gn)=0.15 v(xbias.gnc)=0.28 v(xbias.gp)={vdd - 0.28} v(xbias.gpc)={vdd - 0.57}
.nodeset v(xbias.vglp)={vdd - 0.4} v(xbias.vglc)={vdd - 0.4}
.nodeset v(xbias.xref.c)={vdd}

* Running hold of the reference, as in ref_dc, released by a DC sweep of
* vhold. The AC runs and the trip sweep keep it on at vhold = 0, where it
* holds the bias core at its seeded point and the stages see none of it.
vhold  hold 0 0
bhold1 xbias.gn        0 i = (v(xbias.gn) - 0.17) * pow(10, -v(hold))
bhold2 xbias.gnc       0 i = (v(xbias.gnc) - 0.3) * pow(10, -v(hold))
bhold3 xbias.gp        0 i = (v(xbias.gp) - v(vdd) + 0.28) * pow(10, -v(hold))
bhold4 xbias.gpc       0 i = (v(xbias.gpc) - v(vdd) + 0.57) * pow(10, -v(hold))
bhold5 xbias.vglp      0 i = (v(xbias.vglp) - v(vdd) + 0.4) * pow(10, -v(hold))
bhold6 xbias.vglc      0 i = (v(xbias.vglc) - v(vdd) + 0.4) * pow(10, -v(hold))
bhold7 xbias.xref.c    0 i = (v(xbias.xref.c) - v(vdd)) * pow(10, -v(hold))
bhold8 xbias.xctat.n2  0 i = (v(xbias.xctat.n2) - 0.26) * pow(10, -v(hold))
bhold9 xbias.xctat.n1  0 i = (v(xbias.xctat.n1) - 0.12) * pow(10, -v(hold))

* ---------------------------------------------------------------------------
* Period estimate
* ---------------------------------------------------------------------------

* period = sum over stages of (C_Q,k + C_CN) V_TRIP,k / I_CH, t_HAND left out.
* The capacitances come from AC runs at an operating point with Q at half
* the trip. C_CN holds the bias core's own part of the charging node, and the
* top level's wire to the ring is left out.
.control
option gmin=1e-15
dc vhold 0 20 0.5
let last = length(v(vdd)) - 1
let vrun = v(xbias.xref.vr)[last]
let ich = i(vcn)[last]
set vrun = "$&vrun"
set ich = "$&ich"
let vbias = v(vbp)[last]
set vbias = "$&vbias"
alter vbps dc = $vbias
let vrun_mv = vrun * 1e3
let ich_na = ich * 1e9
echo "vr_running_mv = $&vrun_mv"
echo "ich_na = $&ich_na"

* capacitance at each stage's Q at 0.1 Hz, slow against the charging ramp
alter vq acmag = 1
ac lin 1 0.1 0.1
let cq1 = imag(i(vm1)) / (2 * pi * 0.1)
let cq2 = imag(i(vm2)) / (2 * pi * 0.1)
let cq3 = imag(i(vm3)) / (2 * pi * 0.1)
let cq4 = imag(i(vm4)) / (2 * pi * 0.1)
let cq5 = imag(i(vm5)) / (2 * pi * 0.1)
let cq6 = imag(i(vm6)) / (2 * pi * 0.1)
let cq7 = imag(i(vm7)) / (2 * pi * 0.1)
let cq8 = imag(i(vm8)) / (2 * pi * 0.1)
let cq9 = imag(i(vm9)) / (2 * pi * 0.1)
set cq1 = "$&cq1"
set cq2 = "$&cq2"
set cq3 = "$&cq3"
set cq4 = "$&cq4"
set cq5 = "$&cq5"
set cq6 = "$&cq6"
set cq7 = "$&cq7"
set cq8 = "$&cq8"
set cq9 = "$&cq9"
alter vq acmag = 0

* capacitance at the charging node at 10 kHz, where the gate lines hold
* still, as they do through a hand-off
alter vcn acmag = 1
ac lin 1 1e4 1e4
let ccn = -imag(i(vcn)) / (2 * pi * 1e4)
set ccn = "$&ccn"

* trip point of each stage, where its sense node falls through mid-supply
* on a rising DC sweep of Q
dc vq 0.15 0.6 1m
let half = v(stage_supply)[0] / 2
set half = "$&half"
meas dc trip1 when v(xs1.sense)=$half fall=1
meas dc trip2 when v(xs2.sense)=$half fall=1
meas dc trip3 when v(xs3.sense)=$half fall=1
meas dc trip4 when v(xs4.sense)=$half fall=1
meas dc trip5 when v(xs5.sense)=$half fall=1
meas dc trip6 when v(xs6.sense)=$half fall=1
meas dc trip7 when v(xs7.sense)=$half fall=1
meas dc trip8 when v(xs8.sense)=$half fall=1
meas dc trip9 when v(xs9.sense)=$half fall=1

let charge = ($cq1 + $ccn) * trip1 + ($cq2 + $ccn) * trip2 + ($cq3 + $ccn) * trip3
let charge = charge + ($cq4 + $ccn) * trip4 + ($cq5 + $ccn) * trip5 + ($cq6 + $ccn) * trip6
let charge = charge + ($cq7 + $ccn) * trip7 + ($cq8 + $ccn) * trip8 + ($cq9 + $ccn) * trip9
let trip_mean = (trip1 + trip2 + trip3 + trip4 + trip5 + trip6 + trip7 + trip8 + trip9) / 9 * 1e3
let cq_mean = ($cq1 + $cq2 + $cq3 + $cq4 + $cq5 + $cq6 + $cq7 + $cq8 + $cq9) / 9 * 1e12
let ccn_pf = $ccn * 1e12
echo "trip_mean_mv = $&trip_mean"
echo "cq_mean_pf = $&cq_mean"
echo "ccn_pf = $&ccn_pf"

* A sample whose reference is off its design value by more than a factor
* of two gives no period, so the row fails.
if ($vrun < 11.5m) | ($vrun > 46m)
  echo "reference off its design value: R_P holds $vrun V"
else
  let period = charge / $ich * 1e3
  echo "period_est_ms = $&period"
end
.endc

.end
