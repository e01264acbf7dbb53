recovery: ring back to one token from zero and from two tokens
* ---------------------------------------------------------------------------
* recovery.sp  ring back to one token from zero and from two tokens
* ---------------------------------------------------------------------------

.include spice/trim_array.sp
.include spice/bias.sp
.include spice/ring.sp
.include spice/spantick.sp
.include build/logic/trim_seq.spice

* ---------------------------------------------------------------------------
* Supply, pins at code 128 / 128 through 10 kOhm, load
* ---------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vhigh high 0 {vdd}
rp0 ptat0 0 10k
rp1 ptat1 0 10k
rp2 ptat2 0 10k
rp3 ptat3 0 10k
rp4 ptat4 0 10k
rp5 ptat5 0 10k
rp6 ptat6 0 10k
rp7 ptat7 high 10k
rc0 ctat0 0 10k
rc1 ctat1 0 10k
rc2 ctat2 0 10k
rc3 ctat3 0 10k
rc4 ctat4 0 10k
rc5 ctat5 0 10k
rc6 ctat6 0 10k
rc7 ctat7 high 10k
xtop  vdd 0 ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 tick ready spantick
ctick tick 0 50f
cready ready 0 50f

* ---------------------------------------------------------------------------
* Start state
* ---------------------------------------------------------------------------
* The start state of the ring bench, with the tokens of stages 1 and 5 set
* by start_one and start_five. Every load is empty and the detector is held
* at "occupied", the state just after a token was lost or doubled, because a
* free detector would set stage 1 at once and hide its delay. The por is in
* its released state, so only the detector can set stage 1.

.include benches/ring_start.inc

* The first steps after the start state are held to 0.5 us by the corners
* of a source that drives only its own resistor. With the 20 us step limit
* alone, the zero-token run stopped at its first time point.
vpace pace 0 pwl(
+ 0u 0 0.5u 0.001 1u 0 1.5u 0.001 2u 0 2.5u 0.001 3u 0 3.5u 0.001
+ 4u 0 4.5u 0.001 5u 0 5.5u 0.001 6u 0 6.5u 0.001 7u 0 7.5u 0.001
+ 8u 0 8.5u 0.001 9u 0 9.5u 0.001 10u 0 10.5u 0.001 11u 0 11.5u 0.001
+ 12u 0 12.5u 0.001 13u 0 13.5u 0.001 14u 0 14.5u 0.001 15u 0 15.5u 0.001
+ 16u 0 16.5u 0.001 17u 0 17.5u 0.001 18u 0 18.5u 0.001 19u 0 19.5u 0.001
+ 20u 0 20.5u 0.001 21u 0 21.5u 0.001 22u 0 22.5u 0.001 23u 0 23.5u 0.001
+ 24u 0 24.5u 0.001 25u 0 25.5u 0.001 26u 0 26.5u 0.001 27u 0 27.5u 0.001
+ 28u 0 28.5u 0.001 29u 0 29.5u 0.001 30u 0 30.5u 0.001 31u 0 31.5u 0.001
+ 32u 0 32.5u 0.001 33u 0 33.5u 0.001 34u 0 34.5u 0.001 35u 0 35.5u 0.001
+ 36u 0 36.5u 0.001 37u 0 37.5u 0.001 38u 0 38.5u 0.001 39u 0 39.5u 0.001
+ 40u 0 40.5u 0.001 41u 0 41.5u 0.001 42u 0 42.5u 0.001 43u 0 43.5u 0.001
+ 44u 0 44.5u 0.001 45u 0 45.5u 0.001 46u 0 46.5u 0.001 47u 0 47.5u 0.001
+ 48u 0 48.5u 0.001 49u 0 49.5u 0.001 50u 0 50.5u 0.001 51u 0 51.5u 0.001
+ 52u 0 52.5u 0.001 53u 0 53.5u 0.001 54u 0 54.5u 0.001 55u 0 55.5u 0.001
+ 56u 0 56.5u 0.001 57u 0 57.5u 0.001 58u 0 58.5u 0.001 59u 0 59.5u 0.001
+ 60u 0 )
rpace pace 0 1k

* ---------------------------------------------------------------------------
* Zero tokens, then two tokens
* ---------------------------------------------------------------------------
* A token count of 0 always counts as a fault. A count of 2 or more counts
* only when it lasts longer than half a stage, so the overlap of a normal
* make-before-break hand-off is not taken for a second token.

.control
alterparam start_one=0
reset
save v(vdd) v(tick) v(xtop.por_b) v(xtop.xring.occupied) v(xtop.xring.startb)
+ v(xtop.xring.xstage1.q) v(xtop.xring.xstage5.q)
+ v(xtop.token1) v(xtop.xring.token5)
+ v(xtop.xring.tokenb1) v(xtop.xring.tokenb2) v(xtop.xring.tokenb3)
+ v(xtop.xring.tokenb4) v(xtop.xring.tokenb5) v(xtop.xring.tokenb6)
+ v(xtop.xring.tokenb7) v(xtop.xring.tokenb8) v(xtop.xring.tokenb9)

foreach tokens 0 2

* zero: restored token, end of stage 1, one whole period
* two: end of stage 1, surviving token, end of its stage 1
* The first stop of the zero-token run waits for 30 us, until tick has
* settled, and inside the paced first steps. Steps are limited to 5 us. With
* 20 us, or with the first stop at 50 us, the restored token was lost at the
* first resume at tt, because Newton landed the latch of stage 1 in its other
* state within one step, and a first stop at 70 us stopped the run.
  delete all
  if $tokens = 0
    stop when time > 30u when v(tick) > 0.8
  else
    stop when v(tick) < 0.3
  end
  tran 10u 40m 0 5u
  delete all
  if $tokens = 0
    stop when v(tick) < 0.3
    resume
  end
  delete all
  stop when v(tick) > 0.8
  resume
  delete all
  stop when v(tick) < 0.3
  resume
  rusage time

* state at t = 0
  let half = v(vdd)[0] / 2
  let token1 = v(xtop.token1)[0]
  let tokenb1 = v(xtop.xring.tokenb1)[0]
  let token5 = v(xtop.xring.token5)[0]
  let tokenb5 = v(xtop.xring.tokenb5)[0]
  let por_b = v(xtop.por_b)[0]
  let occupied = v(xtop.xring.occupied)[0]
  let startb = v(xtop.xring.startb)[0]
  let q1 = v(xtop.xring.xstage1.q)[0]
  let q5 = v(xtop.xring.xstage5.q)[0]
  echo "start of run with $tokens tokens: token1 $&token1 tokenb1 $&tokenb1 token5 $&token5 tokenb5 $&tokenb5"
  echo "start of run with $tokens tokens: por_b $&por_b occupied $&occupied startb $&startb q1 $&q1 q5 $&q5"

* A failed operating point falls back to a transient one from a ramped
* supply, which ends in the power-on state and not in the state of the .ic
* lines. Such a run gives no figure.
  let held = $tokens / 2
  let faithful = (por_b gt half) * (occupied gt half) * (startb gt half)
  let faithful = faithful * ((token1 gt half) eq held) * ((tokenb1 gt half) eq (1 - held))
  let faithful = faithful * ((token5 gt half) eq held) * ((tokenb5 gt half) eq (1 - held))
  if faithful eq 0
    echo "start of run with $tokens tokens differs from the .ic state, no figure"
  end

* Tokens are counted on tokenb, as the no-token detector sees them.
  let count = (v(xtop.xring.tokenb1) lt half) + (v(xtop.xring.tokenb2) lt half)
  let count = count + (v(xtop.xring.tokenb3) lt half) + (v(xtop.xring.tokenb4) lt half)
  let count = count + (v(xtop.xring.tokenb5) lt half) + (v(xtop.xring.tokenb6) lt half)
  let count = count + (v(xtop.xring.tokenb7) lt half) + (v(xtop.xring.tokenb8) lt half)
  let count = count + (v(xtop.xring.tokenb9) lt half)
  let times = time
  let points = length(times)

* period from the zero-token run
  if $tokens = 0
    meas tran first when v(tick)=half fall=1
    meas tran second when v(tick)=half fall=2
    let period_ms = (second - first) * 1e3
    set period_ms = "$&period_ms"
  end
  let period_ms = $period_ms

* end of the last fault
  let window = period_ms * 1e-3 / 18
  let overlap = 0
  let recovered = 0
  let begin = -1
  let index = 0
  while index < points
    if count[index] eq 1
      if begin >= 0
        if times[index] - begin > overlap
          let overlap = times[index] - begin
        end
      end
      let begin = -1
    else
      if begin < 0
        let begin = times[index]
      end
      if (count[index] eq 0) | (times[index] - begin > window)
        let recovered = times[index]
      end
    end
    let index = index + 1
  end
  let sim_ms = times[points - 1] * 1e3
  let recovered_ms = recovered * 1e3
  let overlap_us = overlap * 1e6
  echo "run with $tokens tokens: $&sim_ms ms simulated, last fault ends at $&recovered_ms ms, longest count other than 1 $&overlap_us us"

  if $tokens = 0
    meas tran charging when v(xtop.xring.tokenb1)=half fall=1
    if charging > recovered
      let recovered = charging
    end
    let zero_token_recovery_periods = recovered * 1e3 / period_ms
    echo "period_ms = $&period_ms"
    if faithful eq 1
      echo "zero_token_recovery_periods = $&zero_token_recovery_periods"
    end
  else
    let two_token_recovery_periods = recovered * 1e3 / period_ms
    if faithful eq 1
      echo "two_token_recovery_periods = $&two_token_recovery_periods"
    end
  end

  alterparam start_one=1
  alterparam start_five=1
  reset
end
.endc

.end
