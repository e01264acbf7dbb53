ring: whole circuit at the power-on default code
* ---------------------------------------------------------------------------
* ring.sp  whole circuit at the power-on default code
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

.include benches/ring_start.inc

* ---------------------------------------------------------------------------
* One period, from the end of stage 1 to its next end
* ---------------------------------------------------------------------------

.control
save v(tick) v(vdd) v(xtop.cn) i(vdd) v(xtop.xbias.xptat_xbit7_drain) v(xtop.xbias.xctata_xbit7_drain)

* A run that a hand-off stops with "timestep too small" is repeated with a
* shorter step limit. Whether a hand-off converges with the kit's PSP model
* rests on rounding. The post script adds up the time points and CPU
* seconds of every attempt.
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
    stop when v(tick) < 0.3
    tran 10u 40m 0 $limit
    delete all
    stop when v(tick) > 0.8
    resume
    delete all
    stop when v(tick) < 0.3
    resume
    rusage all
    let half = v(vdd)[0] / 2
    set half = "$&half"
    let edges = -1
    meas tran edges when v(tick)=$half fall=2
    if edges > 0
      set done = 1
    end
  end
end
echo "ring_attempts = $attempts"

meas tran first  when v(tick)=$half fall=1
meas tran second when v(tick)=$half fall=2
meas tran cnmax max v(xtop.cn) from=first to=second
meas tran ptat_drain max v(xtop.xbias.xptat_xbit7_drain) from=first to=second
meas tran ctat_drain max v(xtop.xbias.xctata_xbit7_drain) from=first to=second
meas tran iavg avg i(vdd) from=first to=second
let period_ms = (second - first) * 1e3
let stage_ms = period_ms / 9
* source-drain voltage of the units of the largest bits, at their lowest,
* on the drain nets as the extraction names them
let drain_max = ptat_drain
if ctat_drain > ptat_drain
  let drain_max = ctat_drain
end
let bit_vds_mv = (v(vdd)[0] - drain_max) * 1e3
let idd_na = -iavg * 1e9
let sim_ms = time[length(time) - 1] * 1e3
echo "period_ms = $&period_ms"
echo "stage_ms = $&stage_ms"
echo "bit_vds_mv = $&bit_vds_mv"
echo "idd_na = $&idd_na"
echo "sim_ms = $&sim_ms"
.endc

.end
