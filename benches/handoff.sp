handoff: token hand-offs over three periods at full code
* ---------------------------------------------------------------------------
* handoff.sp  token hand-offs over three periods at full code
* ---------------------------------------------------------------------------

.include spice/trim_array.sp
.include spice/bias.sp
.include spice/ring.sp
.include spice/spantick.sp
.include build/logic/trim_seq.spice

* ---------------------------------------------------------------------------
* Supply, pins at code 255 / 255 through 10 kOhm, load
* ---------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vhigh high 0 {vdd}
rp0 ptat0 high 10k
rp1 ptat1 high 10k
rp2 ptat2 high 10k
rp3 ptat3 high 10k
rp4 ptat4 high 10k
rp5 ptat5 high 10k
rp6 ptat6 high 10k
rp7 ptat7 high 10k
rc0 ctat0 high 10k
rc1 ctat1 high 10k
rc2 ctat2 high 10k
rc3 ctat3 high 10k
rc4 ctat4 high 10k
rc5 ctat5 high 10k
rc6 ctat6 high 10k
rc7 ctat7 high 10k
xtop  vdd 0 ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 tick ready spantick
ctick tick 0 50f
cready ready 0 50f

* ---------------------------------------------------------------------------
* Operating point with the token in stage 1
* ---------------------------------------------------------------------------
.include benches/ring_start.inc

* ---------------------------------------------------------------------------
* Three periods and the first rise of the fourth
* ---------------------------------------------------------------------------
* The run ends at the 28th token rise (stage 2 of the fourth period), so the
* 27th hand-off, which ends with the fall of token 9, lies inside the run.
* Hand-offs are counted at vdd/2 on the token outputs, and for comparison on
* the tokenb outputs, which the no-token detector reads.

.control
save v(vdd) v(tick) v(xtop.token1) v(xtop.xring.token2) v(xtop.xring.token3)
+ v(xtop.xring.token4) v(xtop.xring.token5) v(xtop.xring.token6)
+ v(xtop.xring.token7) v(xtop.xring.token8) v(xtop.xring.token9)
+ v(xtop.xring.tokenb1) v(xtop.xring.tokenb2) v(xtop.xring.tokenb3)
+ v(xtop.xring.tokenb4) v(xtop.xring.tokenb5) v(xtop.xring.tokenb6)
+ v(xtop.xring.tokenb7) v(xtop.xring.tokenb8) v(xtop.xring.tokenb9)
+ v(xtop.xring.xstage1.trip) v(xtop.xring.xstage2.trip) v(xtop.xring.xstage3.trip)
+ v(xtop.xring.xstage4.trip) v(xtop.xring.xstage5.trip) v(xtop.xring.xstage6.trip)
+ v(xtop.xring.xstage7.trip) v(xtop.xring.xstage8.trip) v(xtop.xring.xstage9.trip) v(xtop.cn)
stop when v(tick) < 0.3
tran 10u 30m 0 20u
let round = 1
while round <= 3
  delete all
  stop when v(tick) > 0.8
  resume
  if round < 3
    delete all
    stop when v(tick) < 0.3
    resume
  end
  let round = round + 1
end
delete all
stop when v(xtop.xring.token2) > 0.6
resume
rusage all
let half = v(vdd)[0] / 2

foreach polarity 1 0
  if $polarity = 1
    set kind = token
  else
    set kind = tokenb
  end

* make and break edges of every stage
  let makes = vector(40) * 0 - 1
  let breaks = vector(40) * 0 - 1
  let stage = 1
  while stage <= 9
    if ($polarity = 1) & (stage = 1)
      set node = xtop.token1
    else
      set node = xtop.xring.$kind$&stage
    end
    let count = 1
    while count <= 3
      let edge = -1
      if $polarity = 1
        meas tran edge when v($node)=half rise=$&count
      else
        meas tran edge when v($node)=half fall=$&count
      end
      let makes[4 * stage + count - 1] = edge
      let edge = -1
      if $polarity = 1
        meas tran edge when v($node)=half fall=$&count
      else
        meas tran edge when v($node)=half rise=$&count
      end
      let breaks[4 * stage + count - 1] = edge
      let count = count + 1
    end
    let stage = stage + 1
  end

* hand-off h: the next stage makes, then this one breaks
  let handoffs = 0
  let overlap_min = 1
  let overlap_max = -1
  let previous = 0
  let h = 1
  while h <= 27
    let this = h - 1 - 9 * floor((h - 1) / 9) + 1
    let next = this - 9 * floor(this / 9) + 1
    let count = floor((h - 1) / 9) + 1
    let made = makes[4 * next + count - 1]
    let broken = breaks[4 * this + count - 1]
    if (made > previous) & (broken > made)
      let handoffs = handoffs + 1
    end
    let overlap = broken - made
    if overlap < overlap_min
      let overlap_min = overlap
    end
    if overlap > overlap_max
      let overlap_max = overlap
    end
    let previous = broken
    let h = h + 1
  end
  let overlap_min_us = overlap_min * 1e6
  let overlap_max_us = overlap_max * 1e6
  if $polarity = 1
    echo "handoffs = $&handoffs"
    echo "overlap_min_us = $&overlap_min_us"
    echo "overlap_max_us = $&overlap_max_us"
  else
    echo "handoffs_tokenb = $&handoffs"
    echo "overlap_tokenb_min_us = $&overlap_min_us"
    echo "overlap_tokenb_max_us = $&overlap_max_us"
  end
end

* charging node: break before make
* When the tokenb output of stage k+1 falls through vdd/2, its steering
* switch turns on. The steering switch of stage k must be off by then, with
* its gate (the trip output of stage k) at or above its source (cn).
let breaks = 0
let vsg_max = -10
let h = 1
while h <= 27
  let this = h - 1 - 9 * floor((h - 1) / 9) + 1
  let next = this - 9 * floor(this / 9) + 1
  let count = floor((h - 1) / 9) + 1
  set old_stage = "$&this"
  set new_stage = "$&next"
  let started = -1
  let gate = -1
  let source = 10
  meas tran started when v(xtop.xring.tokenb{$new_stage})=half fall=$&count
  if started > 0
    meas tran gate find v(xtop.xring.xstage{$old_stage}.trip) at=$&started
    meas tran source find v(xtop.cn) at=$&started
  end
  if (started > 0) & (gate >= source)
    let breaks = breaks + 1
  end
  if source - gate > vsg_max
    let vsg_max = source - gate
  end
  let h = h + 1
end
let steer_vsg_max_mv = vsg_max * 1e3
echo "steer_breaks = $&breaks"
echo "steer_vsg_max_mv = $&steer_vsg_max_mv"

* period at full code, from the last whole period
* The new code reaches the arrays only when the por releases, and the
* stages are still shortening over the first period, so it is left out.
meas tran second when v(tick)=half fall=2
meas tran third when v(tick)=half fall=3
let period_ms = (third - second) * 1e3
let sim_ms = time[length(time) - 1] * 1e3
echo "period_ms = $&period_ms"
echo "sim_ms = $&sim_ms"
.endc

.end
