zero_word: pins at zero for two periods after por, then the trimmed word
* ---------------------------------------------------------------------------
* zero_word.sp  pins at zero for two periods after por, then the trimmed word
* ---------------------------------------------------------------------------

.include spice/trim_array.sp
.include spice/bias.sp
.include spice/ring.sp
.include spice/spantick.sp
.include build/logic/trim_seq.spice

* ---------------------------------------------------------------------------
* Supply, pins through 10 kOhm
* ---------------------------------------------------------------------------
* Every pin reads 0 until tword, inside stage 1 of the third period at tt,
* when the word 155 / 115 (the trimmed codes at tt) arrives with 1 us edges.

.param tword=21m
vdd   vdd  0 {vdd}
vword word 0 pwl(0 0 {tword} 0 {tword + 1u} {vdd})
rp0 ptat0 word 10k
rp1 ptat1 word 10k
rp2 ptat2 0    10k
rp3 ptat3 word 10k
rp4 ptat4 word 10k
rp5 ptat5 0    10k
rp6 ptat6 0    10k
rp7 ptat7 word 10k
rc0 ctat0 word 10k
rc1 ctat1 word 10k
rc2 ctat2 0    10k
rc3 ctat3 0    10k
rc4 ctat4 word 10k
rc5 ctat5 word 10k
rc6 ctat6 word 10k
rc7 ctat7 0    10k
xtop  vdd 0 ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 tick ready spantick
ctick  tick  0 50f
cready ready 0 50f

* ---------------------------------------------------------------------------
* Start state
* ---------------------------------------------------------------------------
* The start state of the ring bench with por_b pinned low, so the latches
* hold the power-on default 128 / 128 and trim_seq starts in reset. The pins
* release por_b after 100 ns, as the por does once the reference runs.

.include benches/ring_start.inc
.param start_reset=1

* ---------------------------------------------------------------------------
* Five periods: two under the zero word, the load, two under the word
* ---------------------------------------------------------------------------

.control
save v(vdd) v(tick) v(ready) v(xtop.load) v(xtop.por_b) v(word)
let half = v(vdd)[0] / 2
set half = "$&half"

* Rising tick edges 1 to 5 are the starts of periods 2 to 6. The release of the start pins lets tick
* dip and rise again within the first 10 us, so edges count from 100 us.
stop when v(tick) < 0.3 when time > 100u
tran 10u 60m 0 50u
delete all
stop when v(tick) > 0.8
resume
delete all
stop when v(tick) < 0.3
resume
delete all
stop when v(tick) > 0.8
resume
delete all
stop when v(tick) < 0.3
resume
delete all
stop when v(tick) > 0.8
resume
delete all
stop when v(tick) < 0.3
resume
delete all
stop when v(tick) > 0.8
resume
delete all
stop when v(tick) < 0.3
resume
delete all
stop when v(tick) > 0.8
resume
rusage all

let failures = 0
let checks = 0

* every start of stage 1 and the one load
let start1 = -1
let start2 = -1
let start3 = -1
let start4 = -1
let start5 = -1
meas tran start1 when v(tick)=$half rise=1 from=100u
meas tran start2 when v(tick)=$half rise=2 from=100u
meas tran start3 when v(tick)=$half rise=3 from=100u
meas tran start4 when v(tick)=$half rise=4 from=100u
meas tran start5 when v(tick)=$half rise=5 from=100u
let load_rise = -1
meas tran load_rise when v(xtop.load)=$half rise=1 from=100u
let arrival = -1
meas tran arrival when v(word)=$half rise=1
if start5 < 0
  echo "zero_word check: the ring gave fewer than five starts of stage 1"
  let failures = failures + 1
end
if arrival < 0
  echo "zero_word check: the word never arrived"
  let failures = failures + 1
end

* The word arrives at a fixed time, which falls in a different period at
* each corner, so the checks count from the first start of stage 1 after it.
let last_zero = -1
let next_start = -1
let after_next = -1
let third = -1
if start5 > arrival
  let last_zero = start4
  let next_start = start5
end
if start4 > arrival
  let last_zero = start3
  let next_start = start4
  let after_next = start5
end
if start3 > arrival
  let last_zero = start2
  let next_start = start3
  let after_next = start4
  let third = start5
end
if start2 > arrival
  let last_zero = start1
  let next_start = start2
  let after_next = start3
  let third = start4
end
if start1 > arrival
  echo "zero_word check: the word arrived before two periods had passed"
  let failures = failures + 1
end
if after_next < 0
  echo "zero_word check: no whole period ran under the word"
  let failures = failures + 1
end

* no load and no ready under the zero word
let early_end = next_start - 1u
let checks = checks + 1
meas tran load_early max v(xtop.load) from=100u to=$&early_end
if load_early > $half
  echo "zero_word check: load rose before the first start of stage 1 after the word"
  let failures = failures + 1
end
let checks = checks + 1
meas tran ready_early max v(ready) from=100u to=$&early_end
if ready_early > $half
  echo "zero_word check: ready rose under the zero word"
  let failures = failures + 1
end

* the word, arrived within a period, is loaded at the next start of stage 1
let checks = checks + 1
let load_delay_us = (load_rise - next_start) * 1e6
if load_rise < next_start
  echo "zero_word check: the word was loaded before the next start of stage 1"
  let failures = failures + 1
end
if load_delay_us > 10
  echo "zero_word check: load rose more than 10 us after the start of stage 1"
  let failures = failures + 1
end
let checks = checks + 1
let ready_at = next_start + 20u
meas tran ready_after find v(ready) at=$&ready_at
if ready_after < $half
  echo "zero_word check: ready was low after the load"
  let failures = failures + 1
end

* periods under the default code and under the word; the second period
* under the word is printed only where the run reached its end
let default_ms = (start2 - start1) * 1e3
let zero_ms = (next_start - last_zero) * 1e3
let word_ms = (after_next - next_start) * 1e3
let word_at_ms = (arrival - last_zero) * 1e3
echo "default_period_ms = $&default_ms"
echo "zero_word_period_ms = $&zero_ms"
echo "word_period_ms = $&word_ms"
if third > 0
  let steady_ms = (third - after_next) * 1e3
  echo "steady_word_period_ms = $&steady_ms"
end
echo "word_after_start_ms = $&word_at_ms"
echo "load_delay_us = $&load_delay_us"
echo "checks = $&checks"
echo "failures = $&failures"
.endc

.end
