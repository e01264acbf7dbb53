logic_cells: trim_seq in the kit's cells, load and ready after por_b, and its leakage
* ---------------------------------------------------------------------------
* logic_cells.sp  trim_seq in the kit's cells, load, ready and leakage
* ---------------------------------------------------------------------------

* build/logic/trim_seq.spice comes from `make logic`.
.include build/logic/trim_seq.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Inputs through their sources' resistance
* ---------------------------------------------------------------------------

* tick is high for 2.2 us of a 20 us period, the ring's duty, with the
* 10 ns edges of the tick driver. It is high at the start, as the token
* sits in stage 1 while por_b is low. por_b is released at 1 us.
vtick tick_source 0 pulse({vdd} 0 2.2u 10n 10n 17.79u 20u)
rtick tick_source tick 1k
vpor  por_source 0 pwl(0 0 1u 0 1.01u {vdd})
rpor  por_source por_b 10k

* The word is 155 / 115 (the trimmed codes at tt), all zeros from 30 us,
* valid again from 50 us, and all zeros from 61 us, within stage 1.
vword word 0 pwl(0 {vdd} 30u {vdd} 30.01u 0 50u 0 50.01u {vdd} 61u {vdd} 61.01u 0)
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

* ---------------------------------------------------------------------------
* Block and loads
* ---------------------------------------------------------------------------

* load drives the enables of the 18 trim latches.
xlogic vdd 0 por_b tick ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 load ready trim_seq
cload  load  0 20f
cready ready 0 5f

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

* Rising edges of tick fall at 20, 40, 60 and 80 us. The first loads the
* valid word, the second meets the zero word, the third loads again until
* the word drops at 61 us, and the fourth meets the zero word.
.control
save v(vdd) v(tick) v(por_b) v(word) v(load) v(ready) i(vdd)
tran 5n 85u 0 20n
rusage time

let high = 0.9 * v(vdd)[0]
let low  = 0.1 * v(vdd)[0]

meas tran load_first  max v(load)  from=0.1u to=19.9u
meas tran ready_first max v(ready) from=0.1u to=19.9u
meas tran load_valid  find v(load)  at=21u
meas tran ready_valid find v(ready) at=25u
meas tran load_zero   max v(load)  from=39.9u to=45u
meas tran ready_zero  find v(ready) at=45u
meas tran load_again  find v(load)  at=60.5u
meas tran load_drop   find v(load)  at=61.5u
meas tran ready_drop  find v(ready) at=70u
meas tran load_last   max v(load)  from=79.9u to=85u
meas tran ready_last  find v(ready) at=84u

* load follows the first loading edge of tick through two gates
let half = 0.5 * v(vdd)[0]
meas tran load_delay trig v(tick) val=$&half rise=1 targ v(load) val=$&half rise=1
let load_delay_ns = 1e9 * load_delay
echo "load_delay_ns = $&load_delay_ns"

let failures = (load_first gt low) + (ready_first gt low)
let failures = failures + (load_valid lt high) + (ready_valid lt high)
let failures = failures + (load_zero gt low) + (ready_zero gt low)
let failures = failures + (load_again lt high) + (load_drop gt low)
let failures = failures + (ready_drop lt high) + (load_last gt low) + (ready_last gt low)
echo "failures = $&failures"

* Supply current in each static state, away from the edges
meas tran idd_reset avg i(vdd) from=0.2u  to=0.9u
meas tran idd_idle  avg i(vdd) from=8u   to=19u
meas tran idd_load  avg i(vdd) from=21u  to=22u
meas tran idd_ready avg i(vdd) from=26u  to=29u
meas tran idd_zero  avg i(vdd) from=44u  to=49u
let idd_reset_na = -1e9 * idd_reset
let idd_idle_na  = -1e9 * idd_idle
let idd_load_na  = -1e9 * idd_load
let idd_ready_na = -1e9 * idd_ready
let idd_zero_na  = -1e9 * idd_zero
echo "idd_reset_na = $&idd_reset_na"
echo "idd_idle_na = $&idd_idle_na"
echo "idd_load_na = $&idd_load_na"
echo "idd_ready_na = $&idd_ready_na"
echo "idd_zero_na = $&idd_zero_na"
.endc

.end
