supply_step: whole circuit through a 1 us supply step from 1.1 V to 1.3 V
* ---------------------------------------------------------------------------
* supply_step.sp  whole circuit through a supply step
* ---------------------------------------------------------------------------

.include spice/trim_array.sp
.include spice/bias.sp
.include spice/ring.sp
.include spice/spantick.sp
.include build/logic/trim_seq.spice

* ---------------------------------------------------------------------------
* Supply step, pins at the typical trim code 142 / 124
* ---------------------------------------------------------------------------

.param vlow = {vdd} vhigh_step = 1.3 tstep = 15m

vdd   vdd  0 pwl(0 {vlow} {tstep} {vlow} {tstep + 1u} {vhigh_step})
rp0 ptat0 0   10k
rp1 ptat1 vdd 10k
rp2 ptat2 vdd 10k
rp3 ptat3 vdd 10k
rp4 ptat4 0   10k
rp5 ptat5 0   10k
rp6 ptat6 0   10k
rp7 ptat7 vdd 10k
rc0 ctat0 0   10k
rc1 ctat1 0   10k
rc2 ctat2 vdd 10k
rc3 ctat3 vdd 10k
rc4 ctat4 vdd 10k
rc5 ctat5 vdd 10k
rc6 ctat6 vdd 10k
rc7 ctat7 0   10k
xtop  vdd 0 ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 tick ready spantick
ctick tick 0 50f
cready ready 0 50f

* The corner's supply (1.1 V) holds until the step.
.include benches/ring_start.inc

* ---------------------------------------------------------------------------
* Four periods around the step
* ---------------------------------------------------------------------------

.control
save v(tick) v(vdd)

* Same retries as the ring bench: a hand-off that stops the run with
* "timestep too small" is repeated with a shorter step limit.
set done = 0
set attempts = 0
foreach limit 20u 5u 2u
  if $done = 0
    let attempts = $attempts + 1
    set attempts = "$&attempts"
    if $attempts > 1
      reset
    end
    delete all
    tran 10u 48m 0 $limit
    let edges = -1
    meas tran edges when v(tick)=0.55 fall=4
    if edges > 0
      set done = 1
    end
  end
end
echo "step_attempts = $attempts"

* The threshold is the mid-point of the lower supply, which the output
* crosses at both supplies.
meas tran fall1 when v(tick)=0.55 fall=1
meas tran fall2 when v(tick)=0.55 fall=2
meas tran fall3 when v(tick)=0.55 fall=3
meas tran fall4 when v(tick)=0.55 fall=4
let tstep = 15e-3
let p1 = fall2 - fall1
let p2 = fall3 - fall2
let p3 = fall4 - fall3

* period holding the step against the mean of its neighbours
let before = p1
let during = p2
let after  = p3
if fall2 > tstep
  let before = 0
  let during = p1
  let after  = p2
end
if fall3 < tstep
  let before = p2
  let during = p3
  let after  = 0
end
let period_before_ms = before * 1e3
let period_step_ms   = during * 1e3
let period_after_ms  = after * 1e3
let step_error_pct = 0
if before > 0
  if after > 0
    let step_error_pct = (during / ((before + after) / 2) - 1) * 100
  end
end
echo "period_before_ms = $&period_before_ms"
echo "period_step_ms = $&period_step_ms"
echo "period_after_ms = $&period_after_ms"
echo "step_error_pct = $&step_error_pct"
.endc

.end
