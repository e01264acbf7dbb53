code_charge: charge released into the charging node by a code change
* ---------------------------------------------------------------------------
* code_charge.sp  charge of a latched code change from 127 to 128
* ---------------------------------------------------------------------------

* The arrays are judged from their schematics on lines of their own.
.include build/netlist/trim_latch.spice
.include build/netlist/trim_bit.spice
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

.param tchange  = 20u
.param tedge    = 10n

* ---------------------------------------------------------------------------
* Gate lines
* ---------------------------------------------------------------------------

.include benches/array_lines.inc

* ---------------------------------------------------------------------------
* Arrays, load asserted, PTAT pins stepping from 127 to 128
* ---------------------------------------------------------------------------

* The DC value of each pin is code 128 and its waveform starts at code 127,
* so the operating point gives the final current and the transient the step.
vcn cn 0 {vcn_trip}
vp0 p0 0 dc 0     pwl(0 {vdd} {tchange} {vdd} {tchange + tedge} 0)
vp1 p1 0 dc 0     pwl(0 {vdd} {tchange} {vdd} {tchange + tedge} 0)
vp2 p2 0 dc 0     pwl(0 {vdd} {tchange} {vdd} {tchange + tedge} 0)
vp3 p3 0 dc 0     pwl(0 {vdd} {tchange} {vdd} {tchange + tedge} 0)
vp4 p4 0 dc 0     pwl(0 {vdd} {tchange} {vdd} {tchange + tedge} 0)
vp5 p5 0 dc 0     pwl(0 {vdd} {tchange} {vdd} {tchange + tedge} 0)
vp6 p6 0 dc 0     pwl(0 {vdd} {tchange} {vdd} {tchange + tedge} 0)
vp7 p7 0 dc {vdd} pwl(0 0 {tchange} 0 {tchange + tedge} {vdd})
vlo lo 0 0
xptat vdd 0 vglp cn vdd vdd p0 p1 p2 p3 p4 p5 p6 p7 trim_array
xctat vdd 0 vglc cn vdd vdd lo lo lo lo lo lo lo vdd trim_array

.option gmin=1e-15

.control
save i(vcn) v(vdd) v(xptat.en0) v(xptat.en7)

* ---------------------------------------------------------------------------
* Final current at code 128
* ---------------------------------------------------------------------------

op
let tmp = i(vcn)
set ifinal = "$&tmp"
destroy all

* ---------------------------------------------------------------------------
* Step
* ---------------------------------------------------------------------------

* The charge is the excess charge into cn against an ideal current step:
* the integral of the current into cn over the run, less the code-127
* current up to the change and the code-128 current after it. Positive
* charge adds to the charging node.
tran 1n 2m 0 1u
let tmp = i(vcn)[0]
set istart = "$&tmp"
* the pin change, as in .param tchange
let tchange = 20u
let total = integ(i(vcn))
let after = (time - tchange + abs(time - tchange)) / 2
let ideal = $istart * time + ($ifinal - $istart) * after
let excess = total - ideal
let ends = length(time) - 1
meas tran q_100us find excess at=120u
meas tran q_1ms find excess at=1.02m
let charge_fc = excess[ends] * 1e15
let charge_100us_fc = q_100us * 1e15
let charge_1ms_fc = q_1ms * 1e15
meas tran t_select when v(xptat.en7)=0.9*v(vdd) rise=1
meas tran t_release when v(xptat.en0)=0.1*v(vdd) fall=1
let select_ns = (t_select - tchange) * 1e9
let release_ns = (t_release - tchange) * 1e9
let en_rail_mv = max(v(vdd)[ends] - v(xptat.en7)[ends], v(xptat.en0)[ends]) * 1e3
let step_pa = ($ifinal - $istart) * 1e12
let settle_pct = 100 * (i(vcn)[ends] - $ifinal) / ($ifinal - $istart)
echo "charge_fc = $&charge_fc"
echo "charge_100us_fc = $&charge_100us_fc"
echo "charge_1ms_fc = $&charge_1ms_fc"
echo "step_pa = $&step_pa"
echo "settle_pct = $&settle_pct"
echo "select_ns = $&select_ns"
echo "release_ns = $&release_ns"
echo "en_rail_mv = $&en_rail_mv"
.endc

.end
