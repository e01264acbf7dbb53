idle: supply current of each block while the ring idles
* ---------------------------------------------------------------------------
* idle.sp  supply current of each block while the ring idles
* ---------------------------------------------------------------------------

.include spice/trim_array.sp
.include spice/bias.sp
.include spice/ring.sp
.include build/logic/trim_seq.spice

* ---------------------------------------------------------------------------
* Supply and block ammeters
* ---------------------------------------------------------------------------

vdd        vdd 0 {vdd}
vamp_bias   vdd vdd_bias   0
vamp_ring   vdd vdd_ring   0
vamp_por    vdd vdd_por    0
vamp_driver vdd vdd_driver 0
vamp_logic  vdd vdd_logic  0

* ---------------------------------------------------------------------------
* Pins at code 128 / 128 through 10 kOhm
* ---------------------------------------------------------------------------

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

* ---------------------------------------------------------------------------
* Top level with a supply pin of each block
* ---------------------------------------------------------------------------

* The blocks and wire loads of spice/spantick.sp, with the names that the
* start state of the ring runs pins.
.subckt idle_top vdd_bias vdd_ring vdd_por vdd_driver vdd_logic vss
+ ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 tick ready
xbias vdd_bias vss ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 load por_b cn vbp bias
xring   vdd_ring   vss cn vbp por_b token1 ring
xpor    vdd_por    vss vbp por_b por
xdriver vdd_driver vss token1 tick driver
xlogic  vdd_logic  vss por_b tick ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 load ready trim_seq
ccn     cn     vss 40f
cvbp    vbp    vss 40f
cpor_b  por_b  vss 20f
ctoken1 token1 vss 5f
ctick   tick   vss 10f
cload   load   vss 20f
cready  ready  vss 10f
.ends idle_top

xtop vdd_bias vdd_ring vdd_por vdd_driver vdd_logic 0 ptat0 ptat1 ptat2 ptat3 ptat4 ptat5 ptat6 ptat7
+ ctat0 ctat1 ctat2 ctat3 ctat4 ctat5 ctat6 ctat7 tick ready idle_top
ctick tick 0 50f
cready ready 0 50f

* ---------------------------------------------------------------------------
* Operating point with the token in stage 1
* ---------------------------------------------------------------------------
.include benches/ring_start.inc

.control
save v(vdd) i(vamp_bias) i(vamp_ring) i(vamp_por) i(vamp_driver) i(vamp_logic) v(xtop.xring.xstage1.sense)

* Stage 1 is stopped before its trip, because a hand-off inside the window
* would add the switching charge to the idle current.
stop when v(xtop.xring.xstage1.sense) < 0.9
tran 10u 1m 0 20u
delete all

* ---------------------------------------------------------------------------
* Averages over the last 0.5 ms, from 0.1 ms at the earliest
* ---------------------------------------------------------------------------

let tend = time[length(time) - 1]
let tstart = tend - 0.5m
if tstart < 0.1m
  let tstart = 0.1m
end
meas tran ibias   avg i(vamp_bias)   from=$&tstart to=$&tend
meas tran iring   avg i(vamp_ring)   from=$&tstart to=$&tend
meas tran ipor    avg i(vamp_por)    from=$&tstart to=$&tend
meas tran idriver avg i(vamp_driver) from=$&tstart to=$&tend
meas tran ilogic  avg i(vamp_logic)  from=$&tstart to=$&tend
let idd_bias_na   = ibias * 1e9
let idd_ring_na   = iring * 1e9
let idd_por_na    = ipor * 1e9
let idd_driver_na = idriver * 1e9
let idd_logic_na  = ilogic * 1e9
let idd_total_na  = idd_bias_na + idd_ring_na + idd_por_na + idd_driver_na + idd_logic_na
let window_start_ms = tstart * 1e3
let window_end_ms   = tend * 1e3
echo "idd_bias_na = $&idd_bias_na"
echo "idd_ring_na = $&idd_ring_na"
echo "idd_por_na = $&idd_por_na"
echo "idd_driver_na = $&idd_driver_na"
echo "idd_logic_na = $&idd_logic_na"
echo "idd_total_na = $&idd_total_na"
echo "window_start_ms = $&window_start_ms"
echo "window_end_ms = $&window_end_ms"
rusage all
.endc

.end
