.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

======================
spantick design notes
======================

1. Reference and CTAT generator
===============================

1.1 Overlap tunnelling in wide cascodes. The first reference used wide
cascode devices, and the gate current through their overlap moved the
reference current by 1.5 % to 3 % from 1.1 V to 1.3 V. Stacked-diode
cascode bias with 0.15 µm wide devices brought the span to 0.08 % at tt
(ref_dc, first cut).

1.2 cap_cmim on internal bias nodes. The series resistance of the cap_cmim
model stopped the reference start-up transient with "timestep too small".
The reference's decoupling capacitors are MOS capacitors instead.

1.3 Charge kick of long devices at power-up. The gate charge of the 200 µm
long loop devices pushed cascode source nodes above vdd during a 10 µs
ramp. MOS capacitors of 2 µm by 2 µm were added at x2, x4, sp8, xbp and nf.
The ff_hot start-up transient still stopped at node gp after this fix.

1.4 Default gmin. ngspice's default gmin of 1 pS adds picoamperes at every
junction, the size of an array unit, and stalled the operating point of
the bias block in a dead state. DC decks of the bias set gmin to 1e-15 and
seed the loop nodes with .nodeset.

1.5 Gate current of the bit switches. A first trim_bit with a PMOS pass
switch and long switch devices drew about 1.6 nA of gate current. The pass
switch is now a short NMOS, and the off pull-up is two stacked minimum
PMOS.

1.6 Low threshold of long sg13_lv NMOS. A W = 1 µm, L = 10 µm NMOS carries
0.2 nA at a gate-source voltage of about 20 mV at tt, and a 1 µm long
device leaks 49 pA at zero gate voltage against 3.5 pA for a 0.13 µm
device. The vbn output therefore sits at 35 mV at tt and 9 mV at ff_hot and
is not used by the ring, and long NMOS are never used as off switches.

1.7 Leakage-based start-up rule. The first start-up sense compared a copy
of the mirror PMOS with a 0.5 µm by 0.13 µm NMOS held off. That NMOS leaks
0.14 pA at ss_cold, 10.8 pA at tt and 491 pA at ff_hot, so the switch-off
point moved by a factor of 3,000 over the corners. Start-up ended at a few
femtoamperes at ss_cold (17.6 ms to settle after a 10 µs ramp, 75.7 ms from
the zero-current state) and stayed half on at ff_hot (26.8 pA residual).
The start-up now stays on while the current of the pair's wide side exceeds
1.5 times that of its diode side. Because gn is the slow node, that ratio is
2 while the current grows and 1 at the operating point. The reference now
settles in 0.8 ms to 2.0 ms at every corner and leaves 1.1 pA at ff_hot
(ref_start, ref_slow, ref_dc).

1.8 Gate coupling of the start-up device. The 15 µm² gate of MSTART pulls
gnc to -0.7 V for a moment when it switches off. The junctions clamp the
node and no lasting harm is done, but the spike is still present.

1.9 Tolerances of the reference benches. The default abstol of 1 pA is the
size of the signal, and the 10 µs ramp stopped with "timestep too small" at
gp at every corner once the new start-up was in. The start-up decks set
abstol to 1e-14 with tighter vntol and chgtol. The 100 ms ramp also stopped
at ss_cold near 0.4 V to 0.7 V of supply, where the 0.15 µm by 270 µm array
gate device has almost no conductance, and only 1 TΩ shunts on every node
(rshunt) cured it. They move the R_P voltage by about 1 %, which a relative
settling time tolerates.

1.10 Wrong DC solutions. Without a seed for the start-up comparison node c,
ref_dc found a wrong solution at ff_hot (reference span 10.5 %, slopes of
+4.6 %/K). Every deck that solves the bias seeds c. Even so, the carry step
at tt reads 1.08 % to 1.68 % and the ctat_gen span at tt 0.78 % to 0.90 %
depending on the seeds, so these two DC figures are not trusted below about
0.5 %.

1.11 Spread of the CTAT current. ctat_gen gives 0.71 nA at tt, 1.58 nA at
ss_cold and 0.35 nA at ff_hot at the default code, a ratio of 4.5, far
beyond the trim range of 76 % to 124 %. Its span over the supply is 0.78 %
at tt and 12 % at ff_hot against 0.3 %. Both need a change of the
generator and are listed in signoff/pending.

1.12 Settling against the running current. The start-up benches took
their settling time against the last value of their own runs, so a
reference stuck at part of its current could count as settled. Each now
solves an operating point at full supply, seeded in the running state,
checks that the R_P voltage lies within a factor of two of the design value
of about 23 mV, and measures settling against that value. A run whose last
value is more than 5 % off it counts as never settled (21.55 mV and
0.88 ms at tt, `signoff sim signoff/spantick.toml ref_start --corner tt`).
The first attempt kept the 100 ms ramp and the zero-current start as two
bias copies in one deck, and there every gmin and source stepping failed,
and the transient fallback landed in the zero-current state (R_P at 3 nV).
One copy alone converged at 21.55 mV, so the two cases are now separate
benches (ref_slow and ref_zero). In ref_zero the switches that hold the
zero-current state made the operating point fail with an off resistance of
1e16 Ohm, and converge with 1e14 Ohm (about 3 fA). A source with both a DC
value and a ramp gives its DC value to the transient's own operating point,
so a first cut started the ramps from the running state at full supply, and
ref_slow then stopped at 31 ms at ss_cold. ref_start and ref_zero now set
the sources to their values at t = 0 before the transient, and ref_slow
starts from every node at zero (uic). With uic, ref_slow still stopped at
34 ms at tt while its charging node was held at 0.6 V above the low supply,
and passed at every corner once that node was ramped with the supply. Starting ref_start with uic instead stopped
at its first time point at ff_hot.

1.13 Zero-current state at nominal. With the start-up disconnected and the
pair's gates released from a clamp in steps, the loop left zero current on
its own at every corner, because long sg13_lv NMOS conduct at zero V_GS.
The start_margin bench therefore solves the zero state with every loop
node clamped at its zero-current value, and divides the start-up current
by the current that the loop nodes leak into those clamps. Clamping gp and
gpc at vdd is optimistic for the sense device, and the figure is read
that way.

1.14 Start-up device. A first pull-down of the comparison node by the gate
current of a small NMOS spanned 7 pA at ss_cold to 446 pA at ff_hot and
collapsed at low voltage, so in the dead state the node sat at 0.68 V and
the start-up stayed off. An inverter driving a thick-oxide NMOS made every
clamped DC sweep need gmin, source or transient stepping. The start-up is
now a thick-oxide PMOS (0.3 µm by 10 µm) that injects into gnc from the
comparison node, set by a copy of M3 against a 0.15 µm by 20 µm leaker
with its gate at vss. With a four-device leaker ref_start took 7.9 ms at
tt, because the start-up let go at about 3 pA, and with one device it
takes 2.1 ms. The leaker's spread of about 40 over the corners keeps it
from being made stronger, and the zero-state start (ref_zero) now takes
6.7 ms at tt against 1.9 ms before.

1.15 Seeding the DC benches. A plain operating point of the whole bias core
failed even through the transient fallback. A hold of 1 S on nine loop
nodes at their running voltages, released by a DC sweep of its conductance
in steps of about a factor of 3 down to 1e-20 S, converges every time, and
each figure is read at the sweep's last point. Steps of a factor of 100
failed. A pin held high behind a released trim_latch left its input node
between two off PMOS, so the DC benches keep the pins low.

1.16 Temperature sweeps. A DC sweep of temp moved the PTAT current by 24 %
from 27 °C to 0 °C, because the kit's OSDI models are not updated along it.
Each temperature is set as an option and solved on its own, in the smaller
line_slope deck.

1.17 CTAT generator and gate tunnelling. The plan's triode CTAT device with
a ground-referenced gate could not be built in sg13_lv. A 0.15 µm by 100 µm
NMOS draws 0.51 nA of gate current at 0.6 V, so a triode channel with 0.2 V
to 0.4 V of overdrive at 0.5 nA would draw 0.5 nA to 13 nA of gate current,
and the gate current of an sg13_lv PMOS rises from 4.7 % of its channel
current at 2 nA to about 80 % at 0.5 nA. The thick-oxide NMOS threshold of
0.55 V to 0.69 V leaves no headroom for a gate stack at 1.1 V. ctat_gen
therefore keeps its present topology with stacked devices, and its spread
(0.17 nA at ff_hot, 0.46 nA at tt, 1.11 nA at ss_cold) and its 0.92 %
supply span at ff_hot are open.

1.18 Start-up fault. After the rework the old start-up fault patch no
longer applied, and its row, reference_zero_state, now fails without it
(6.7 ms at tt). The patch now opens the start-up drain of the new MSTART
and is aimed at start_margin. In the CI run of 98abead the patched bench
gave no value in 1 of its 90 runs (ss_cold sample 18, "Transient op
failed"), so signoff counted no row going from pass to fail. The fault is
listed in signoff/pending until the patched bench gives a value in every
sample.

1.19 Loop gain at ss_cold. The loop bench read 0.917 at ss_cold because
its plain operating point fell back to ngspice's transient one, which left
the self-biased copies away from their running state. The copies are now
brought there by releasing a running hold in a DC sweep, as in ref_dc, and
each held node keeps a 1e15 Ohm and 1 TH clamp to its running voltage for
the AC run. The bench reads 0.69 at tt, 0.66 at ss_cold and 0.71 at
ff_hot (`signoff sim signoff/spantick.toml ref_loop --corner
tt,ss_cold,ff_hot` on db20205), with R_P at its running 20.2 mV to
20.3 mV. A reworked start_margin bench of the same branch, which walked
from the running to the zero state in one sweep, left 5 of its 90 runs
without a value and was not taken.

1.20 Start-up at ss_cold. The leaker MLEAK passes 0.46 pA at ss_cold,
18 pA at tt and 642 pA at ff_hot (one device at half supply), where it
takes 660 pA of the 800 pA sense current. After a ramp or the release of a
clamp, gp settles slowly, so the sense copy carries tens of picoamperes for
milliseconds and holds c at vdd. In ref_zero at ss_cold MSTART passed
20 fA and R_P reached 0.7 mV after 30 ms. A threshold referred to a
leakage current spreads about 1,400 times over the corners, so no sizing
of this start-up meets the settling rows at ss_cold, and the start-up needs
a threshold that does not rest on leakage. ref_slow and ref_zero still set
rshunt=1e12 for their transients, which is listed in signoff/pending.

1.21 Unit counts of the line diodes. To fit the opposite spreads of the
two units (at 27 °C the CTAT unit runs from 9.2 pA at ss to 1.9 pA at ff,
the PTAT unit from 1.8 pA to 3.9 pA), a branch cut the CTAT line diodes
from 100 to 70 units and the PTAT diodes from 38 to 30. With 70 CTAT and
38 PTAT units the search gave a value at ff_hot for the first time:
9.974 ms at codes 34 and 194, a headroom of 31.4 %, a step of 0.76 % and a
supply span of 0.36 %, but a temperature deviation of 13.2 % (9.23 ms at
0 °C, 8.66 ms at 70 °C) and 13.3 nA. At tt the same design read 10.008 ms,
3.00 % and 0.85 % at codes 144 and 86. With 30 PTAT units the search at
ss_cold chose 207 and 55 and stopped in its first ring run, and the
default-code period at ff_hot fell to 5.29 ms. The change was not merged,
because the drawn core has the old counts and the tt and ff_hot trims were
not repeated with 30 PTAT units. The CTAT step at ss_cold would rise to
about 1.6 %.

1.22 Slow ramp without the estimated loads. Once the estimated wire loads
left the schematic of bias, the reference settled 5.09 ms after the 100 ms
ramp at ss_cold, against 2.54 ms before and a limit of 5 ms (CI run of
8574903). The extraction puts more on gp and gpc (40 fF and 50 fF) than
the removed estimates (15 fF each), so the figure on the extracted core is
not better. The row is listed, and the bench still runs with shunts
(note 1.20).

2. Trim arrays
==============

2.1 Off leakage of a gate-switched unit. A sg13_lv PMOS unit of a few
picoamperes with its gate at vdd is nearly as leaky as when on. A 2 µm by
20 µm unit has an on/off ratio of about 3 at tt, and the best 40 µm² shape
found, 0.15 µm by 270 µm, reaches about 80 at tt and 6 at ff_hot, while
0.1 LSB at code 0 over 255 off units needs about 2,550. Two attempts were
recorded. A higher unit current (6 pA at 27 °C, the diode cut from 46 to 19
units) took code0_lsb at ff_hot from 124 to 76 LSB and at tt from 10 to
5.5 LSB. An off thick-oxide source switch on a 128-unit bit, tried in a
separate deck at ff_hot, cut its off current only from 56.1 pA to 45.8 pA,
because about 82 % of the off current enters at the drain junction and not
through the channel. With 510 off units the drain side alone gives about
63 LSB, so the figure is out of reach with this array and is listed in
signoff/pending with its best value.

2.2 Settling after a code change. A bit is switched on by connecting its
gate to the array gate line through a 0.15 µm by 0.5 µm NMOS. With the line
near 1.1 V the switch has a gate-source voltage near 0.1 V and passes
picoamperes, and the line itself is fed by a fraction of the reference
current while the gates of the on bits hold tens of picofarads. After a
code change the line dropped from 1.13 V to 1.07 V, a newly selected bit's
gate was still at 1.19 V after 2 ms, and the ring ran at 16 ms instead of
the 9.8 ms predicted from DC currents at the new code. Ring benches avoid
this by starting from an operating point that already holds the pin code.
The design itself is unchanged in this first cut, and the settling time is
listed in signoff/pending, because trim_seq will load new codes while the
ring runs and the start-up bench sees the change from the default code.

2.3 Gate current of the on units is about 6 % of their drain current and
flows into the gate line, so the bit currents depend slightly on the code.

2.4 Drain-switched bit, first shape. The plan's unit, an sg13_lv PMOS of
2 µm by 20 µm on a short switch, did not mirror. At 2.95 pA a diode of that
shape sits at 8 mV of V_SG at ff_hot (116 mV for 0.15 µm by 270 µm, 193 mV
for a thick-oxide 2 µm by 20 µm), and at tt the unit gates' tunnelling put
42.6 pA onto a line whose diode carried 53.9 pA, so the PTAT LSB read
196 pA against 2.84 pA. The units are now two thick-oxide PMOS of 1 µm by
20 µm in series (40 µm² of gate, no gate current), one stack a bit with
m = 2^k, and the line diodes are the same stacks.

2.5 Drain switch device. One minimum sg13_lv NMOS switch gave 1.36 LSB at
code 0 at ff_hot, because with cn at 0.24 V it leaks 0.24 pA (the 25 fA of
review R20 hold only at 0.3 V). Stacks of three and four sg13_lv switches
gave 0.088 and 0.054 LSB, but a selected switch draws about 2.1 pA of gate
current per device into cn at ff_hot, so the 4-stack made the 127 to 128
step -48 pA and the array non-monotonic. The switch is an sg13_hv_nmos of
L = 0.45 µm. At 0.3 µm wide it dropped 608 mV at ss_cold, at 4 µm 28 mV.
Its width now scales with the bit (31.25 nm a unit) from a 1 µm floor,
which keeps the small bits above 0.1 V of unit V_SD at ss_cold and gives
0.017 LSB at code 0 at ff_hot (array bench). Longer switches (1.2 µm to
1.5 µm) would cut the leakage at low cn about three times at three times
the width, and were measured but not adopted.

2.6 Code change charge. With 2 µm by 20 µm units a latch-driven change from
127 to 128 released 98.7 fC at tt, and with 1 µm by 20 µm pairs 46.3 fC.
Scaled switch widths raised it to 59.6 fC, because the narrower switches of
bits 0 to 6 pull less charge back out of cn as they turn off.

2.7 Code 0 at low charging-node voltage. The off switches leak steeply as
cn falls: with 4 µm switches code 0 read 0.08 pA at 0.24 V, 1.97 pA at
0.15 V, 9.9 pA at 0.10 V and 193 pA at 0 V, so at half the trip voltage
code 0 reads 0.82 LSB at ff_hot. array_code0 is judged at the trip voltage
and the half-trip figure is recorded.

3. Ring
=======

3.1 Hold switch length. The plan called for a long-channel hold NMOS, but
a long sg13_lv NMOS leaks more than a short one (note 1.6). The hold switch
is two stacked minimum NMOS, which leak 0.9 pA at Q = 0.45 V at tt and
74 pA at ff_hot. 74 pA is about 7 % of I_CH, against 0.5 % in the
temperature budget, and is open.

3.2 Gate current of logic devices. A W = 1 µm, L = 1 µm NMOS with 1.2 V on
its gate draws 0.52 nA at tt and 4 nA at ff_hot with 1.3 V, more than the
0.2 nA/µm² assumed in the budget. Logic devices are minimum size.

3.3 Spread of the DC trip point. The DC trip point of the stacked trip NMOS
at 2 nA is 0.28 V at tt, 0.41 V at ss_cold and 0.15 V at ff_hot, so the
ff_hot period at the default code would lie near 5 ms.

3.4 Ring transient stops at a hand-off. Every transient with two or more
stages stopped with "timestep too small" at a hand-off, at every corner,
with gear or trapezoidal integration and with every tolerance setting
tried. A trace of the kit's PSP model, rebuilt from its own source with
print statements, showed the cause. At the step where a stage trips, Newton
dithers a regenerating node around the rail and then runs away to hundreds
of volts, because the model has no voltage limiting. ngspice then cuts the
step but retries from the diverged values, which OSDI devices read
directly, and every further retry starts from NaN. The node that ngspice
names is only the first free node of the matrix. The same source built for
another CPU passes the two-stage case, so pass or fail rests on rounding.
Switching off gate tunnelling in a diagnostic copy of the model parameters
also moved the failure away, and that copy is used for no figure.

The fix was a simulator setting, not a model change. Every whole-circuit and
multi-stage run set cshunt to 50 fF (every node gets 50 fF to ground) and
limited the step to 1 µs. With 20 fF the run still stopped at the second
1-to-2 hand-off at tt and at ff_hot. With 50 fF the ring bench ran through
one period at tt, ss_cold and ff_hot. The 50 fF was chosen because it let
the hand-offs converge, and it is no wire load: the estimated wire loads
are those of spice/spantick.sp, and the extracted core carries its own. It
slowed the starved gates and added to C_L, so every period, code and
model parameter taken with it held only for that setting (note 11.1). The
stage ramp bench needed a 0.2 µs step, because with 1 µs and 20 fF the
latch of stage 1 flipped within one step at the trip and the token was
lost.

3.5 CPU time of a ring period. With the 1 µs step limit a ring period costs
about 165 s of one core at tt (ring bench, cpu_s_per_period), against 25 s
in the budget. The limit is listed in signoff/pending. Ring runs stop on
events (the second end of stage 1) to keep them near one period.

3.6 Hand-off seen on the token outputs. In every one of the 27 hand-offs
counted at tt (handoff bench, full code), token k falls 0.57 µs to 0.63 µs
before token k+1 rises through mid-supply, because token k+1 rises through
a starved pull-up of about 3 nA while token k is pulled down by an
unstarved NMOS stack as soon as tokenb k+1 falls. On tokenb, which the
no-token detector and the steering logic read, all 27 hand-offs are
make-before-break with 6.1 µs to 6.5 µs of overlap, so the token is never
lost. The row on the token outputs stays unmet and listed, and the latch
is to be changed so that token k falls later.

3.7 Two-token recovery. From tokens in stages 1 and 5, the ring needs 1.078
periods at tt to return to one token (limit 1) and 0.992 at ff_hot. Both
tokens share the charging node, so each stage charges from half of I_CH,
and the second token needs five double-length stages before stage 9 trips
and the start pulse clears stages 2 to 8. Clearing stages 3 to 9 on the trip
of stage 1 as well would bring this case to about 2/9 of a period. It is
not done yet and the row is listed.

3.8 Options of the whole-circuit runs. With 20 fF on every node the
hand-off and recovery runs still stopped with "timestep too small" at
hand-offs, and with 50 fF alone the hand-off run stopped at 12.9 ms. With
50 fF and abstol of 10 fA every run finished. With the default gmin every
operating-point method failed, and the transient operating point that
ngspice falls back to started from power-on and ignored the .ic state.

3.9 Idle current at ff_hot. At ff_hot the ring alone draws 29.6 nA and the
whole macro 48.6 nA in idle (idle bench), from the leakage of minimum
devices at 70 °C. The supply row is judged at tt only, but the figure is
far from the budget and is listed.

3.10 Event stops at low supply. A trim run at 1.1 V met all three of its
stop conditions on tick at 0.6 V, yet its waveform held a single falling
edge, so the period could not be measured. The stop conditions now use
0.3 V and 0.8 V, so a small disturbance of tick near one threshold can no
longer end the run.

3.11 Low supply at ss_cold. With the pin code latched in the operating
point, the ring run at ss_cold stopped with "timestep too small" after
6.6 ms. 1 TΩ shunts on every node (rshunt) let it finish (6.61 ms), but at
tt they raised the supply current of the ring run from 8.77 nA to 10.09 nA
and shortened the period by 0.7 %. The shunts are therefore set from
.control only when the supply is below 1.15 V (the ring decks) or for the
ss process at 1.1 V (trim search), where no supply current is read.

3.12 Bias point of the jitter estimate. The jitter bench found the trip
stage's bias point (sense node at three quarters of vdd) by a DC sweep of Q
over the whole circuit. At tt the sweep stopped with "timestep too small"
just above that point, where the trip inverter's feedback regenerates, and
bisection over operating points failed in the same place or landed on
either side of the hysteresis (the sense node read 7 mV at a Q where it had
read 0.9 V before). The bench now holds the trip output low, as it is
until the stage decides, so the sense node has one operating point for
every Q. All operating points then converged without the transient
fallback, and the bias point at tt moved to 320.7 mV, the value that the
old sweep gave before it stopped.

3.13 Runs that fail by rounding. The trim search at ss_cold stopped with
"timestep too small" at 1.146 ms of its second ring run (ss, 27 °C,
1.2 V), and in a repeat of the bench its third ring run and its 0 °C run
stopped at hand-offs near 3.3 ms. Copies of the failing decks passed when
run without the stop chain, with a 0.5 µs step limit, with itl4 of 100,
with trapezoidal integration and with gmin of 1e-14, while 100 fF on every
node failed at the same instant. With gmin of 1e-14 in every ring run a
ring run that had passed before then stopped at 8.2 ms, so gmin only moves
the failures. The recovery deck at tt stopped at 6.9 µs after its first
stop, while a copy that ran to 400 µs with the same stops passed. Whether a
hand-off converges with the kit's PSP model therefore rests on rounding
(note 3.4). The trim search repeats a ring run that stops with "timestep
too small" with trapezoidal integration and then with gear and half the
step limit, and prints the number of repeats in the runs behind its
figures as ring_retries (2 at ss_cold, 0 at tt and ff_hot in the CI run of
7f3a493). A copy of the ring bench with a 0.5 µs step limit gave the same
period as with 1 µs (7.650 ms against 7.651 ms at tt, 5.033 ms at ff_hot,
`signoff sim` at each corner).

3.14 Recovery runs. At tt the zero-token run of the recovery bench stopped
with "timestep too small" at 6.85 µs, just after its first stop, which
fell on the rising edge of tick when the detector restored the token. The
settings tried, each at the corners named:

- no stop, or the first stop after 20 µs, 1 µs step, tt, to 100 µs:
  passed;
- first stop after 50 µs, 1 µs step: tt and ss_cold passed, ff_hot
  stopped at 2.22 ms, about 1.5 ms after a later resume;
- every resumed stop waiting for the stage load to pass 50 mV, 1 µs step:
  tt and ss_cold stopped at hand-offs, because the load jumps to about
  73 mV at the hand-off itself from charge sharing with the charging node;
- first stop after 50 µs with a 0.5 µs step: passed at every corner, and a
  0.25 µs step gave the same figures.

The bench now uses the last setting. At ff_hot the 1 µs runs that did
finish were wrong. After the restore the token count stayed other than
one for 3.96 ms and the period read 3.95 ms, against 5.70 ms with 0.5 µs
and 0.25 µs. The ff_hot figures of the earlier CI run (1.0016 and 1.432
periods) came from such a run. With 0.5 µs the two-token case takes
1.077 periods at tt, 1.085 at ss_cold and 0.994 at ff_hot, and the
zero-token case well under one period at every corner (runs with
`signoff sim signoff/spantick.toml recovery` at each corner).

3.15 Stage rework. The stage now steers Q through two PMOS in series, gated
by its own trip and by its latch, so its charging ends on its own trip
before the next latch is set. Its latch is a NAND pair with a weak reset
PMOS (L = 1 µm), so the next stage is set before the old one is reset,
and the tripb pull-down is one thick-oxide NMOS. This removed the hold,
armed and steer gates. The hold switch is an sg13_hv_nmos of 0.3 µm by
1 µm and leaks 0.13 pA at Q = V_TRIP at ff_hot (hold_leak bench). The ring
holds stages 3 to 9 cleared while stage 2 charges. A pulse clear from the
trip of stage 1 failed, because the two test tokens tripped together and
the other token's set pulse outlasted the clear (1.084 periods). C_L became
47 µm square, because 45 µm gave 4.98 ms at ff_hot at the default code.

3.16 Step limit and time points. Without cshunt the step limit could not be
raised at all: with 20 µs the ring stopped at the first trip whatever the
setting (trtol=1, itl4 of 4 or 100, KLU, nodedamping, voltpred, chgtol of
1e-15 or 1e-16, an ideal C_L). Within one large step the trip inverter's
node of a few femtofarads crosses the whole supply, Newton diverges and
every shorter retry fails. Capacitance only on the regenerating nodes was
not robust: 5 fF stopped, 50 fF on sense and trip passed three hand-offs,
with 5 fF more on the logic nodes eight, a 7 µm cap_cmim one, 216 fF on
sense none, and with 10 fF and 50 µs Newton once set latch 2 with no trip
pulse. With cshunt on every node, per 14 ms of a scratch ring at tt: 20 fF,
trtol=1, 20 µs gave 4,924 points; 50 µs 4,521; 20 fF, trtol=3, 20 µs 3,451;
50 fF, trtol=3, 20 µs 3,697; trtol=7, chgtol=1e-13 and trapezoidal
integration stopped. In the whole ring at tt 50 fF, trtol=3 and 50 µs gave
2,780 points a period (99 s), and trtol=5 stopped at the first hand-off.
The ring bench keeps 50 fF, trtol=3 and 50 µs, and repeats a stopped run
with trtol=1 at 20 µs and then 5 µs. It reads 3,055 points a period at tt
(86 s, 10.27 ms at the default code, `signoff sim signoff/spantick.toml
ring --corner tt` on 9c9f4bf), about twice the limit of 1,500.

3.17 Ring at ss_cold without shunts. With the new stage every ring run at
ss_cold stopped at a hand-off, at 0.79 ms, 3.17 ms, 4.75 ms or 5.49 ms,
with no one circuit event behind it. One run passed with 1 TΩ on the two
stack nodes of por alone. The last por inverter now pulls down with one
thick-oxide NMOS, and the ring still stopped at 0.70 ms with "trouble with
node ptat0". A copy with gmin of 1e-13 finished on its second attempt
(7.46 ms), but gmin of that size adds a conductance to every junction and
gives no judged figure either. The remaining candidates are the stack nodes
of each stage's NAND4, which sit between two off devices while the next
stage charges.

3.18 Idle current after the rework. At ff_hot the macro draws 41.0 nA in
idle (48.96 nA before): ring 20.9 nA, bias 18.2 nA, por 1.2 nA and driver
0.7 nA (idle bench before the merge of the reference). The ring's share is
the leakage and 1.3 V gate tunnelling of the minimum sg13_lv logic devices
at 70 °C, not broken down by device.

3.19 Second token at 1.1 V. In the CI run of 9c9f4bf the trim search's
1.1 V ring run at tt read 16.5 ms against 10.0 ms at 1.2 V. A copy of the
deck with the token outputs saved showed stage 3 set a second time at
4.47 ms, at the very hand-off from stage 4 to stage 5, so two tokens shared
I_CH and every stage took 2.2 ms until the clear of stages 3 to 9 came
round. The latches and both gate lines held their values throughout. The
same deck without its stop chain ran at 10.0 ms with one token, so the
cause may be numerical (the 50 µs step with trtol=3) or a race in the
clear logic at low supply, and is not traced yet. The 0 °C run stalled for
21 ms before its first tick edge.

3.20 Supply step. The whole circuit at tt with the typical trim code (142
and 124) was run through a 1 µs step from 1.1 V to 1.3 V in the middle of
its second period (`make supply_step` on 05891cc). The periods before and
after the step read 9.9936 ms and 9.9942 ms, and the period that holds the
step 9.9395 ms, 0.54 % short of its neighbours. The review had expected
about 3 % from the kick of the gate lines. The same run at 1.1 V kept one
token throughout, unlike the search's 1.1 V run of note 3.19.

3.21 Idle leakage of a stage at ff_hot. An operating point of one stage
without its token at ff_hot (Q at 0 V, cn at 0.24 V, vbp at 1.0 V, a
private deck on 05891cc) draws 1.83 nA. Minimum sg13_lv devices that are
off with the full 1.3 V across them carry most of it: the two set pull-up
PMOS 0.39 nA each, the trip inverter's PMOS 0.39 nA, the first reset NMOS
0.29 nA, the feedback PMOS 0.19 nA and the sense PMOS 0.11 nA. Gate
tunnelling of the on devices adds 8 pA each. Nine stages give about
16 nA, in line with the ring's 20.9 nA of note 3.18. The idle bench of
05891cc gives no figure at ff_hot, because stage 1 crosses its stop level
36 µs after the start, before the averaging window opens. Its operating
point reads 35.4 nA with por_b held low (bias 12.0 nA, ring 18.0 nA, por
4.7 nA, driver 0.7 nA).

3.22 Start of the ring runs at ss_cold. The operating point of the whole
circuit fails at ss (0 °C or 27 °C, 1.1 V or 1.2 V) and at tt 0 °C 1.1 V,
also with 1 TΩ or 1 GΩ shunts, itl1 of 1,000, other seeds, abstol of
1e-12 or .ic on the nine bias nodes, and the bias core alone fails the same
way. ngspice then falls back to its supply ramp, which drops every .ic, so
the run began in the power-on state: at ss_cold the CTAT gate line took
about 12 ms to fall from 1.09 V to 0.55 V and stage 1 began charging after
about 11 ms. The stops after 14 ms to 20 ms of note 3.17 were the first
hand-offs after that stall. benches/ring_start.inc now releases a hold on
the bias in a DC sweep first, passes the nine bias node voltages on with
alterparam, and starts the transient with 1 S pins on the bias nodes, the
tokens, the loads, the detector and the por, released over 100 ns. The
ring bench at ss_cold then finished on its second attempt (9.057 ms), the
ff_hot recovery runs finished (zero tokens 0.00016 periods, two tokens
0.229), and tt kept 10.2709 ms at 3,094 points a period.

3.23 Hand-off stop. In every run that still stops (handoff at ss_cold at
0.532 ms, the first attempt of the ring there at 6.06 ms), tripb1 is
falling slowly through about 0.8 V, because the gate of its thick-oxide
pull-down rises at about 25 mV/µs through a starved pull-up, and that edge
sets stage 2's NAND latch. The latch is the only regenerating loop of the
ring that is not starved, and it flips in nanoseconds within steps of
0.3 µs to 0.8 µs, so Newton runs away. With 1 pF on token2 and tokenb2 (a
private copy) the first three hand-offs passed and the run stopped at
2.07 ms on token2. Starving both latch gates from vbp is the next step and
is not tried. The search's 1.1 V deck, rebuilt with the new start, kept
one token at every hand-off through 10.03 ms, so the second token of note
3.19 points to a numerical cause.

3.24 Trim at tt with the new ring start. With the ring runs started from
the bias running state, the search at tt chose codes 145 and 122 and read
10.014 ms, a temperature deviation of 3.24 % (10.001 ms at 0 °C, 9.690 ms
at 70 °C), a supply span of 0.39 % (9.994 ms at 1.1 V, 10.033 ms at
1.3 V), 6.73 nA, a step of 0.60 % and a headroom of 75.9 % (`signoff sim
signoff/spantick.toml trim --corner tt` on f460965). The 60.1 % and
64.8 % of the CI run of 9c9f4bf came from the stalled start and the second
token of note 3.19. At ss_cold the ring, handoff and recovery benches of
the same commit still stop at a hand-off ("trouble with node ptat0" at
1.03 ms, 1.56 ms and 2.03 ms).

4. Trim search
==============

4.1 First prediction. The first trim search used one-unit replicas on the
two gate lines for the DC currents, the effective trip points of the stage
ramp bench, and C_L + C_CN of 3.2 pF as the first scale. At tt it chose
codes 126 and 85, which ran at 9.58 ms, and the rescaled second choice
(118 and 83) at 9.895 ms, 0.05 % below the 9.9 ms bound. The third run now
fits the period as A / I_CH + B through the last two runs.

4.2 Start of the ring runs. The first ring runs held por_b low for the
operating point, so the latches sat at the power-on code and loaded the pin
code at t = 0. The ring then ran at 16 ms where 9.8 ms was predicted
(note 2.2). The operating point now holds the token and empty loads by .ic
and leaves por_b free, which needs abstol of 10 fA for the operating point
to converge at all.

4.3 Mismatch samples. In one of the first 30 samples the operating point of
the mismatch bench settled in the zero-current state of the reference
(0.025 nA), which gave a period estimate of 462 ms. I_CH is now read at
the end of the 1.5 ms ramp, after the start-up device has acted. In the CI
run that followed, 16 of the 30 samples still held the reference at
0.024 nA at the end of the ramp, so the start-up does not lift every
mismatch sample out of the zero-current state within 1.5 ms, or at all.
The 14 running samples give a sigma over mean of 0.060. Start-up under
mismatch is open and listed with the mismatch row.

4.4 Period estimate from DC benches. The mismatch bench now finds I_CH in
an operating point seeded in the running state, which converged without
the transient fallback, and each stage's trip point in a DC sweep of Q.
A first sweep diverged in the reference loop as the stages tripped on the
shared vbp, and stopped at 0.31 V with "timestep too small". The stages
now take vbp from a source set to the bias core's own value, and each
stage's trip output is held low as in the jitter bench (note 3.12), so its
sense node follows Q without regenerating. C_Q and C_CN are read from AC
runs instead of typed in. At 1 Hz the charging node read -15 fF, because
the array gate lines still follow cn there, so C_CN is read at 10 kHz
(0.102 pF, flat from 1 kHz to 100 kHz). C_Q is read at 0.1 Hz, because the
subthreshold steering switch cuts it above about 1 Hz; it is 3.2 pF to
3.9 pF against 3.04 pF of cap_cmim, the rest being the trigger's Miller
charge. With every reference sample running, 30 samples give a sigma over
mean of 0.0886 at tt (`signoff sim signoff/spantick.toml mismatch
--samples 30 --corner tt`, bench of eab3a66). I_CH spreads 8 % (the R_P
voltage alone 5 %), each stage's trip point 7 % and C_Q 4 %.

4.5 Code of the confirmed period. The search returned the code of its last
ring run, so at ff_hot it kept a third run at 10.16 ms. It now keeps the
code whose own run came nearest the target, stops early when a fit gives
a code already run, and allows four ring runs.

4.6 Search at ff_hot and ss_cold. In the CI run of 9c9f4bf the search at
ff_hot stopped before any ring run: at 27 °C the CTAT unit is 1.9 pA and
the PTAT unit 3.9 pA, and the PTAT share that balances 0 °C and 70 °C is
0.106, so the target period needs a CTAT code beyond 255. The CTAT line
spreads 0.17 nA to 1.11 nA over the corners (note 1.17), and a CTAT unit
large enough for ff_hot would make the one-LSB step at ss_cold about 3 %.
At ss_cold the stage ramp inside the search never tripped within its 4 ms,
after operating points that needed the transient fallback at every
temperature.

4.7 Search at ss_cold after the stage ramp fix. The stage ramp now starts
from the running point found by releasing the hold, with trtol=1 and a
5 µs step to the trip, and trips at ss_cold (414 mV at 27 °C, 438 mV at
0 °C). The search then stops on the spread of the CTAT line, as at ff_hot
but the other way: at 0 °C the CTAT unit is 11.1 pA and the PTAT unit
1.55 pA, so the share that balances 0 °C and 70 °C is 0.773 PTAT and the
target period needs codes beyond 255 (`signoff sim signoff/spantick.toml
trim --corner ss_cold` on db20205). The CTAT generator's spread over the
corners, 0.15 nA to 1.2 nA, is the one open cause of both corners
(notes 1.17 and 4.6).

5. Crossings of the ranges
==========================

5.1 First run. The shortest bench of each block was run once at four
crossings (`make crossings` on 05891cc, signoff/records.toml): ss at 0 °C
and 1.1 V with typical passives (ss_cold_typ), ff at 70 °C and 1.1 V
(ff_hot_low), ss at 0 °C and 1.1 V with bcs passives (ss_bcs) and ff at
70 °C and 1.3 V with wcs passives (ff_wcs). The trim arrays have no bench
of their own there, because the array bench takes its line currents from
the corner table of the specification's corners. The results follow.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Bench
     - ss_cold_typ
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - ref_dc ref_span_pct
     - 0.014
     - 0.58
     - 0.013
     - 1.20 (limit 0.6)
   * - ref_dc ctat_span_pct
     - 0.046
     - 0.84 (limit 0.3)
     - 0.040
     - 1.46 (limit 0.3)
   * - ref_dc residual_pa
     - 0.0006
     - 0.16
     - 0.0006
     - 7.37 (limit 2)
   * - ref_start settle_ms
     - never settles
     - 0.87
     - never settles
     - 0.78
   * - stage_ramp vtrip_eff_mv_27c
     - time-out (30 min)
     - 243.9
     - time-out (30 min)
     - 241.1
   * - hold_leak hold_leak_pa
     - operating point failed
     - 0.13
     - operating point failed
     - 0.13
   * - idle idd_total_na
     - no value
     - no value
     - no value
     - no value

The ss crossings fail as ss_cold does, in the reference's start-up and the
operating points that rest on it. ff_wcs is a new case: with the wcs
resistor the reference spans 1.2 % over the supply and the start-up
residual reaches 7.4 pA, both beyond their limits at ff_hot. The idle bench
stops early at every crossing (note 3.21). These cases are listed under
crossings in signoff/pending until the blocks are mended.

6. Bias core layout
===================

6.1 Floorplan. layout/bias.tcl draws the whole bias core in Magic from one
table of device sizes. Each mirror array is one row of 1 µm by 20 µm
thick-oxide stacks with a dummy column at each end, the bits spread from
the centre outward in symmetric pairs, and each bit's drain switch at the
end of its drain track. The PTAT pair is drawn as dummy, M2, M1, M2,
dummy rows under shared gate bars. R_P is 100 straight rppd segments of
490.72 µm with a dummy segment on each side. Every block reaches a shared
channel of Metal3 tracks through Metal4 stubs, and every port is labelled
on its track. The core measures 134,532 µm² (signoff's bias.area_um2),
about 1.7 times the plan's estimate, with R_P's length setting the width.

6.2 Ties and first DRC findings. Magic's ntap and ptap types are ties of
isolated wells in this kit and wrote nBuLay under every well and SubCut
over every substrate tie, so the ties are plain diffusion ties. The first
KLayout run found thick-oxide ties 0.60 µm from the well edge (NW.e1,
0.62 µm needed), EXTBlock gaps of 0.14 µm between resistor segments
(EXTB.b, now one closed shape), thin and thick wells 0.5 µm apart (NW.b)
and a switch gate contact 0.174 µm from its drain metal (M1.b). Each was
moved. Via pads on one channel column 0.12 µm apart (M3.b, M4.b) led to a
check in the script that stops on stubs of two nets closer than 0.22 µm.

6.3 Area steps. Array, R_P and channel pitches of 1.25 µm, 0.8 µm and
0.6 µm gave 149,130 µm². Shared channel rows for nets whose spans do not
overlap gave 141,710 µm², stacks and pair placed two abreast 133,580 µm²,
and the R_P dummy segments brought it to 134,532 µm² (each from `signoff
run --only drc,lvs` on a copy of the project).

6.4 Run time of the extracted core. Magic gives each of the 1,300 array
units its own device, and a corner of ref_start ran for over 90 minutes on
that netlist, against about a minute on the schematic, where each bit is one
device with m. spantick/merge.py merges parallel copies with equal nets and
sizes into one device with m, sums capacitors between the same nets, and
drops the two R_P dummy segments, whose far ends share a net of their own
(1,901 devices become 608). signoff's own check that the merged netlist is
an extraction of the cell passed. A first merge that kept the dummies was
refused, because they left an rppd end on vss that the schematic lacks.

6.5 Wiring loads. The extraction puts 22.8 fF on cn, 17.3 fF on vbp,
40.0 fF on gp, 50.0 fF on gpc and 56.6 fF on gnc, against estimates of
40 fF, 20 fF, 15 fF, 15 fF and none. The estimates are gone from bias.sp
and trim_array.sp, and the whole circuit carries cn's and vbp's extracted
wiring at its top level until the extracted core replaces the schematic
there.

6.6 Drawn core in the whole circuit. signoff/spantick.toml now lists bias
in place of ref_core, ctat_gen, trim_latch and trim_bit, with its layout
and the merged extraction, so every bench that instantiates bias (the ring
decks, the trim and startup searches, mismatch, ref_dc, ref_start, ref_slow
and ref_zero) simulates the drawn core. The trim bench prints
bias_extracted, 1 for the extraction and 0 for the schematic. Three kinds
of probe had to change. Devices inside the core are renumbered by the
extraction, so ref_dc reads the two line currents from replicas of the line
diodes whose drains are held at the line voltages, in place of the drain
currents of the cascodes that feed them. signoff renames inner nets such as
xbias.xref.c to xbias.xref_c only below a cell that the deck itself
instantiates, so the decks that reach the core below xtop (ring_start.inc
and ring.sp) name those nets as extracted, and the trim search renames the
lines that it copies from the DC benches. The benches that break the
reference's loops at pins that the core joins or that read its devices by
name (ref_loop, start_margin, line_slope), and the array benches (array,
carry, code_charge), include the schematics of those leaf cells and stay on
them. The ring bench at tt reads 10.264 ms and 3,100 points a period
(134 s) on the extraction, against 10.271 ms and 3,094 points on the
schematic (`signoff sim signoff/spantick.toml ring --corner
tt` on a403226, and note 3.22).

6.7 Floating dummy net. spantick/merge.py drops the two R_P dummy
segments, whose far ends share a net that only they tie to vss. Their
coupling capacitors stayed on that net, which then had no DC path. Every
DC step of the whole circuit's hold release began with a singular matrix
there and fell back to ngspice's transient operating point, and the ring
run at tt had not left that sweep after 13 minutes. The merge now joins
the net to vss, where the dummies hold it, and the ring reads 10.264 ms
at tt with no singular matrix (`signoff sim signoff/spantick.toml ring
--corner tt`, 3,100 points a period). Two other treatments were tried.
Dropping the net's capacitors left the ff_hot start-up run of the core
unfinished when the floating-net run started beside it had finished in
under three minutes. A tie of
1e15 Ohm to ground, as the extraction gives every other floating net,
passed the ring, but the stage ramp at ff_hot then fell back to the
transient operating point at its DC steps and ran for over 12 minutes in
the CI run of 04890f8, against about 4 minutes with the net joined.

6.8 Ramp corners at ff_hot. With the net joined to vss, the start-up run of
the core at ff_hot ran for more than 30 minutes (CI run of 1030fe3). With
the 1e15 Ohm tie it stopped with "timestep too small" at 10 µs, the corner
of the supply ramp, and runs with chgtol of 1e-16, vntol of 1e-6,
trtol=1, a 10 µs step limit or trapezoidal integration stopped at 10 µs or
at the por edge at 20 µs. The ramp still rises from 0 V to the full
supply in 10 µs, but its two ends are now eased over 0.5 µs, as a
regulator's are. On the joined net the run then settles in 1.36 ms at
ff_hot within about two minutes (`signoff sim signoff/spantick_bias.toml
ref_start --corner ff_hot`), the figure of the floating-net merge, and in
2.02 ms at tt. In the CI run of b602468 it settles in 2.02 ms at tt,
1.36 ms at ff_hot and 24.8 ms at ss_cold, where the run now finishes
within its 10 minutes. Whether such a run converges rests on rounding, as
at the ring's hand-offs (note 3.4).

6.9 Mismatch on the extracted core. With CI's 30 fixed seeds the period
sigma over mean reads 0.0848 on the extraction (CI run of 1030fe3),
against 0.058 on the schematic (CI run of cd99115), so the row fails
again. The extraction gives each device its own place in the draw, so the
two runs sample different dice. A draw of 60 samples with seed 11 reads
0.0568 on the extraction and 0.0759 on the schematic (`signoff sim
signoff/spantick.toml mismatch --samples 60 --seed 11`, with and without
--schematic), and 200 samples of the schematic read 0.068 before. The true
figure therefore lies near 0.07, within the sampling spread of a 30-sample
estimate of the 0.08 limit. I_CH spreads 6 % to 7 % a sigma and dominates,
so the margin needs a larger PTAT pair or larger mirror units, which
changes the drawn core.

6.10 Wiring of the bit drains. The extraction puts 374 fF on the drain net
of bit 7 of the PTAT array and 394 fF on that of the CTAT array, because
the units of a bit are spread across the common-centroid row and one
track joins their drains. The mismatch bench reads C_CN as 0.88 pF on the
extraction at code 128, against 0.155 pF on the schematic. An off bit's
drain rises to vdd, so turning bit 7 on at a code change from 127 to 128
would release about 0.85 V times 374 fF, 0.32 pC, into the charging node,
against 100 fC. That figure is an estimate from the extracted capacitance,
not a simulation, because the code_charge bench runs on the schematic
array. The ring period at the default code is not moved (10.264 ms
against 10.271 ms), since the charging node's charge is carried from stage
to stage. The drain tracks need to be shorter, or each bit's units
grouped, when the core is redrawn, and code_charge on the extracted core
is listed in signoff/pending.

7. Rows still open
==================

7.1 Attempts behind each open row. The rows below are still missed or give
no value at some corner. Each has had three recorded attempts, and each
waits on a change of the architecture that the attempts point to: the
range bits of the trim arrays, a start-up whose decision rests on gate
tunnelling instead of a channel leakage, or a starved stage latch with
designed capacitance on its regenerating nodes. Their best figures are in
signoff/pending, and the table below names the attempts.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Rows
     - Attempts
     - Waits on
   * - period, period_tempco, trim_step and trim_headroom at ss_cold and
       ff_hot
     - Search with 38 PTAT and 100 CTAT line units, codes beyond 255 at
       ff_hot (4.6). Stage ramp tripping at ss_cold, codes beyond 255
       there (4.7). 70 CTAT and 38 or 30 PTAT line units, 9.974 ms at
       ff_hot with 13.2 % over temperature, and a stop at ss_cold (1.21).
     - range bits
   * - reference_startup at ss_cold, reference_zero_state,
       reference_slow_ramp, bias_startup at ss_cold, and the shunts of
       ref_slow and ref_zero
     - Sense against a held-off NMOS, 17.6 ms at ss_cold (1.7). Pull-down
       by gate current, then an inverter and thick-oxide NMOS, then the
       thick-oxide PMOS with a four-device and a one-device leaker, 7.9 ms
       and 2.1 ms at tt (1.14). Analysis of the leaker's spread of about
       1,400 over the corners (1.20).
     - start-up decided by gate tunnelling
   * - startup
     - The bench as it stood, the ring runs' settings, and the count
       started after the ramp (7.2), 74.9 % to 40.7 % at tt with cshunt.
     - gate-line slew aid at tt, and range bits at ss_cold and ff_hot,
       where the bench's own trim search stops
   * - handoffs and handoffs_latch at every corner (ring_corners,
       steering_break, the recovery rows and bit_drain_source have run
       at ss_cold since note 11.3)
     - Shunts removed, stops at 0.79 ms to 5.49 ms, gmin of 1e-13 passing
       at 7.46 ms but unjudged (3.17). Ring start from the released bias
       hold, ring bench through at 9.057 ms, handoff still stopping at
       0.532 ms (3.22). 1 pF on token2 and tokenb2, three hand-offs and a
       stop at 2.07 ms (3.23). With 1 fF in place of 50 fF every corner
       runs through, and the token outputs overlap by nanoseconds only
       (11.4).
     - starved stage latch
   * - ring_points
     - cshunt of 20 fF and 50 fF with trtol of 1, 3, 5 and 7 and step
       limits of 20 µs and 50 µs, capacitance on the regenerating nodes
       alone, KLU, nodedamping and voltpred, best 2,780 points a period
       with 50 fF (3.16). With 1 fF, 6,432 to 6,649 points a period
       (11.2, 11.3).
     - starved stage latch
   * - ctat_span at ff_hot
     - First generator, 12 % at ff_hot (1.11). Stacked devices after the
       triode device failed on gate current, 0.92 % (1.17). The same
       generator on a line diode of thick-oxide stacks (2.4), 0.79 % in the
       CI run of cd99115.
     - a generator with a smaller spread, which the range bits make
       optional for the trim

7.2 Startup bench at tt. Three attempts were run on the extracted core
(`signoff sim signoff/spantick.toml startup --corner tt`). None of the
figures is judged, because each run carried cshunt.

- The bench as it stood (50 fF on every node, 1 TΩ shunts, a 1 µs step
  limit and uic) ran to 62.75 ms in 894 s and read 63.5 % (17.18 ms
  against a steady 10.50 ms) on a403226. The CI stop at 47.1 ms at node gp
  did not recur. Tick pulses once during the supply ramp (8.7 µs to
  10.8 µs), before the por places the token at 11.7 µs, and the bench
  counted that pulse, so its third period was the ring's second.
- The ring runs' settings (50 fF, trtol=3, a 50 µs step limit with the
  same repeats, no shunts and no uic) ran through in 247 s and read 74.9 %
  with the same count (89fd343). The bias core settles within about 1 ms
  and por_b is released at 0.42 ms, but the CTAT gate line settles only
  after about 35 ms and the PTAT gate line falls at 5 mV/ms and is still
  at 0.878 V at 60 ms.
- The count now starts after the ramp, and runs without cshunt come
  first (b6359ee). Both stopped during the ramp with "timestep too small"
  at node ptat0, at 3.26 µs and 7.01 µs. The 50 fF run gave periods of
  44.29 ms, 18.37 ms and 14.78 ms, 40.7 % on the third, with the PTAT line
  still at 0.819 V at 77.4 ms.

The first periods follow the slew of the PTAT gate line, about 85 pA into
its 17 pF, so the row waits on the gate-line slew aid and the replica
release of por_b (line_slew_aid in signoff/pending). The bench now runs
with the 1 fF of the other whole-circuit runs, and its steady period comes
from a confirm run with the same setting (11.5).

8. Logic bench
==============

8.1 Bench. The logic bench (benches/logic_bench.py) runs trim_seq in
Icarus around one spantick_va model in ngspice, through d_cosim. The
wrapper benches/trim_seq_cosim.sv gathers the ports into one input vector
and one output vector, because the Icarus shim of d_cosim takes the ports
in the order that Icarus lists them, each vector most significant bit
first. The bridges are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Path
     - Nets
     - Bridge
   * - analog to Icarus
     - por_b, tick, ptat[7:0], ctat[7:0]
     - adc_bridge with one threshold at vdd/2, so a slow edge never reaches
       Icarus as x
   * - Icarus to analog
     - load, ready
     - dac_bridge with 0.5 ns edges, x driven at vdd/2
   * - host to model
     - ptat[7:0], ctat[7:0], por_b
     - PWL sources with 100 ns edges (por_b 1 µs) behind 10 kΩ, 20 fF on
       each pin

The adc_bridge, d_cosim and dac_bridge keep their default delays of 1 ns,
so load follows tick by about 3 ns. A first run of the model alone gives
its own periods: at the default code 128/128 with load low, and at each
valid word of the bench with load held high. The bench then changes the
pins in the middle of each period, at times predicted from those periods,
and limits the step to 2 µs.

8.2 Cases. The word on the pins at each stage-1 start and what the bench
expects there are given below. The first word is already on the pins when
por_b rises.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Stage-1 start
     - Word
     - Expected
   * - none (period 1)
     - 200/180
     - no load and ready low until the first start, and a first period
       equal to the model's own from por_b at 128/128
   * - 1
     - 200/180
     - load and ready rise, the period becomes shorter
   * - 2
     - 63/200
     - no load, ready falls, 200/180 stays in use
   * - 3
     - 0/0
     - no load, ready stays low, 200/180 stays in use
   * - 4
     - 200/63
     - no load, ready stays low, 200/180 stays in use
   * - 5
     - 96/112
     - load and ready rise, the period becomes longer
   * - 6
     - 200/180
     - load, ready stays high, 200/180 replaces 96/112

Both codes of 200/180 lie above the default and both of 96/112 below it,
so the direction of each period change holds whatever the two unit
currents are. The zero word follows a word below the floor, when ready is
already low, so a sequencer whose latches stay open outside stage 1 does
not latch a zero code that would stop the ring, and the bench still gives
a count.

8.3 Checks. Each check below adds one to the figure failures when it
fails, and the bench also prints the number of checks and of load pulses.
A missing stage-1 start or end, por_b edge, reference period or raw file,
and any failed run, stop the bench with exit code 1.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Check
     - Rule
   * - load at a stage-1 start
     - every rising edge of load lies within 10 µs after a rising edge of
       tick
   * - first period
     - neither load nor ready rises between por_b and the first stage-1
       start, and that period lies within 1 % of the model's own
   * - each stage-1 start
     - load rises once for a word at the floor of 64 or above and never for
       a word below it, and falls within 10 µs after the end of stage 1
   * - ready
     - changes only within 10 µs of a stage-1 start, as the word requires,
       and lies within 10 % of a rail in the middle of every period
   * - period
     - every period lies within 1 % of the model's own at the code in use,
       and moves the expected way at every change of code
   * - pin changes
     - every change of the pins lies outside stage 1

8.4 Figures. The bench was run with `signoff sim signoff/spantick.toml
logic_bench --out build/lbench_sim` on e57b7b4, and with the logic fault
applied to a copy of the same commit (tests/faults/load_at_stage1_end.patch,
which gates load with the inverse of tick). The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - trim_seq
     - with the fault
   * - failures
     - 0
     - 18
   * - checks
     - 55
     - 52
   * - loads
     - 7
     - 7
   * - largest period error
     - 0.014 %
     - 38.1 %
   * - largest delay from tick to load
     - 2.67 ns
     - none at a stage-1 start

The model's own periods were 10.148 ms at 128/128 (10.210 ms from por_b to
the first stage-1 start, because por_b discharges the charging node too),
6.928 ms at 200/180 and 12.254 ms at 96/112. The fault's load pulses all
start at the end of stage 1, and its periods at 200/180 read 7.85 ms to
7.95 ms, because the latches follow the pins through stages 2 to 9.

8.5 Word below the floor inside stage 1. The first comment in trim_seq
said that a word which falls below the floor while stage 1 charges closes
the latches before it reaches them. The record bench logic_stage1_change puts the zero
word on the pins 299 µs after the start of stage 1 that loads 96/112
(`make stage1_change` on e57b7b4, tt_low). load closes 50 ns later, at the
pins' own threshold crossing, but the next period reads 31.3 ms against
12.25 ms, so the latches had taken part of the zero word. The pins reach
the latches directly while the closing edge goes through word_valid and
the load gate, so the protection is a race, and the comment now says so.
The bench of 8.2 keeps the pins steady through stage 1, as the port table
of the macro requires, and the case is listed in signoff/pending.

9. trim_seq
===========

9.1 Flow settings. trim_seq is synthesised, placed and routed by the
kit's stock OpenROAD flow with the design files in flow/ (config.mk,
constraint.sdc and three hook scripts). benches/logic_flow.py runs it with
its results under build/logic/ on two cores, reruns it only when the RTL
or flow/ changed, and times the final netlist itself. The settings that
differ from the platform's defaults are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Setting
     - Value
     - Reason
   * - Fill
     - FILL_CELLS = sg13g2_fill_1, _2, _4 and _8
     - the platform adds sg13g2_decap_4 and _8, which leak about 0.4 nA
       and 0.8 nA each and which the final netlist drops
   * - Ports
     - DONT_BUFFER_PORTS = 1
     - each port buffer (sg13g2_buf_1) would add 0.09 nA
   * - Drive strengths
     - x1 cells only (DONT_USE_CELLS sg13g2_*_2, _4, _8, _16)
     - synthesis picked x2 gates for 0.28 nA more, at loads of a few fF
   * - Clock tree
     - the five sg13g2_buf_2 of the tree builder are removed in
       POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1 and the repair there
     - tick drives one flip-flop and one gate, and the tree leaked 0.76 nA
   * - Corners
     - CORNERS = slow fast (1.08 V, 125 °C and 1.32 V, -40 °C)
     - the flow repairs both corners
   * - Margins
     - HOLD_SLACK_MARGIN = 0.02 ns, SETUP_SLACK_MARGIN = 0.1 ns
     - a hold margin of 0.1 ns inserted seven sg13g2_dlygate4sd3_1
       (2.3 nA) on paths that had at least 0.04 ns
   * - Derate
     - 5 % early and late on cells and nets, in the SDC
     - the specification's derate, seen by the flow's repair too
   * - Tracks and routing
     - 0.48 µm by 0.42 µm on Metal1 to Metal5, layer adjustment 0.3
     - the platform's tracks miss the cells' grid
   * - Floorplan
     - die 96.96 µm by 98.28 µm, core 60.48 µm square
     - the stock grid needs about 54 µm of core for its TopMetal straps

9.2 Clock constraint. tick is a clock of 1 µs with a high phase of 110 ns,
the ring's duty of 1.1 ms in 10 ms on a period short enough for its slack
to mean margin. The word, por_b, load and ready get 200 ns (a fifth of the
period) of input or output delay against the rising edge, and 0 ns at
hold. Inputs are driven by sg13g2_buf_1 and tick by sg13g2_buf_4, and load
carries 20 fF for the 18 latch enables. Since a3ac450 trim_seq has one
flip-flop, on the rising edge of tick. The path from tick through the load
gate is the clock itself and is not timed as data. In the transistor check
below, load follows the loading edge of tick by 1.19 ns at tt.

9.3 Results. The figures below come from `signoff sim
signoff/spantick.toml logic_flow --out build/logic_sim` on 31786fb, from
an empty build/logic, which took 65 s.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - violations
     - 0
     - router (5_route_drc.rpt and its log), antenna check, kit's KLayout
       deck without the density rules
   * - density_violations
     - 15
     - kit's KLayout deck, global density rules (8.4), not judged
   * - setup_slack_ns
     - 599.2
     - OpenSTA at slow, to load
   * - hold_slack_ns
     - 0.036
     - OpenSTA at fast, removal of por_b at the flip-flop
   * - leakage_na
     - 0.780
     - typical 1.2 V Liberty over 275 placed instances
   * - instances
     - 275
     - one sg13g2_dfrbpq_1, three sg13g2_nor2_1, one sg13g2_nand2_1, one
       sg13g2_nor3_1 and 269 fill cells

The flip-flop alone accounts for 0.43 nA of the leakage, and the fill
cells for none.

9.4 Density rules. The kit's deck (`make drc` of the flow) reports one
item for each global density rule: Activ (AFil.g/g1, AFil.g2/g3), GatPoly
(GFil.g), Metal1 to Metal5 (Mn.j/k and MnFil.h/k) and TopMetal1 and 2
(TMn.c/d). These rules hold over the chip, and the filler of the whole
macro must meet them. The flow's own metal fill (USE_FILL) was tried and
cleared only the two TopMetal items, so it is not used. The bench counts
these items as density_violations apart from violations.

9.5 Transistor check. `make logic` writes build/logic/trim_seq.spice from
the flow's final netlist (spantick/logic_netlist.py), with the kit's cell
SPICE included whole. `make logic_cells` runs benches/logic_cells.sp on
that subcircuit alone, from signoff/records.toml, with tick through 1 kΩ
at 10 ns edges and the word through 10 kΩ. por_b is released within stage
1 with the trimmed word (155 and 115), and load stays low for that first
period. The first rising edge raises ready and load for stage 1, a zero
word at the next edge drops ready and keeps load low, and a word that
falls to zero within stage 1 closes load at once while ready stays high
until the next edge. The supply current in each static state is listed in
the table below (f042d78, `signoff sim signoff/records.toml logic_cells
--corner tt,ss_cold_typ,ff_wcs`). For the devices of trim_seq, ss_cold_typ
and ff_wcs are the ss_cold and ff_hot corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - State
     - tt (nA)
     - ss_cold_typ (nA)
     - ff_wcs (nA)
   * - por_b low, tick high
     - 0.62
     - 0.043
     - 21.5
   * - tick low, ready low
     - 0.74
     - 0.050
     - 27.5
   * - stage 1, load high
     - 0.85
     - 0.072
     - 31.4
   * - tick low, ready high
     - 0.72
     - 0.058
     - 26.3
   * - tick low, zero word
     - 0.66
     - 0.065
     - 18.3

At ff, 1.3 V and 70 °C, trim_seq alone draws more than the 16 nA target
of the whole macro at ff_hot.

9.6 Reset test. tests/logic/trim_seq_reset_tb.sv drives x and z on tick
and the word during reset, x and z on the word's low six bits at any
time and on its top bits while stage 1 is idle, and counts every x or z
on load and ready from the first assertion of por_b on, every 5 ns and
1 ps after each change. Its sequences are a release within stage 1, zero
and below-floor words, a reset within stage 1 while load is high, and a
release with tick low. The logic_reset bench read 0 unknown outputs in
4,379 samples on 31786fb. The same testbench on the flow's final netlist
with the kit's Verilog cell models, run by hand in Icarus, also read 0.
A first cut that drove x on tick in the same time step as the reset
counted two zero-width x on load, before the flip-flop had cleared. The
testbench now asserts por_b 1 ns before its x and z.

9.7 Tick edges into the cells. With trim_seq's placed netlist in the whole
circuit, the ring bench at tt drew 12.8 nA against 6.71 nA before. The
starved last stage of the tick driver gave edges of 0.13 V/µs (7.6 µs from
10 % to 90 %), and trim_seq's cells drew 5.9 nA, of which 52 pC a period
flowed during the tick edges and 0.8 nA was static leakage (a hand-edited
copy of the ring deck with trim_seq and the driver on their own supplies,
tt, with the driver of b602468). The stage latch that drives token1 is
unstarved, and its edges take 30 ns, so the driver is now two unstarved
inverters and no starving source. In the same copy with thin-oxide
pull-downs, tick switched in 10 ns, trim_seq drew 0.90 nA and the driver
0.09 nA. The committed driver has thick-oxide pull-downs against leakage
at ff_hot, and with it the ring bench reads 10.27 ms and 7.71 nA at tt (`signoff sim signoff/spantick.toml ring
--corner tt` on 70c40a5). A starved stage latch would bring the slow edge
back, so the driver must then regenerate.

9.8 Zero word in the whole circuit. benches/zero_word.sp starts the whole
circuit with por_b pinned low, releases it after 100 ns, holds every pin at
zero for two periods and puts the word 155/115 on the pins 0.21 ms into
stage 1 of the third period. benches/zero_word.py runs it, and repeats a
run that a hand-off stops. At tt (`signoff sim signoff/spantick.toml
zero_word --corner tt` on d781902) the first run stopped with
"timestep too small" at 28.8 ms and its repeat with trtol=1 and a 20 µs
step limit ran through. No load and no ready came under the zero word, the
ring ran 10.31 ms and 10.28 ms at the default code, load rose 10 ns after
the next start of stage 1, and ready followed. The first period under the
new word read 9.02 ms and the next 9.97 ms, so the code change shortened
the period it began by about 10 %. The bits switched on at that start of
stage 1 release their drain charge into cn, which the drawn core's long
drain tracks make large (6.10, code_settling in signoff/pending). A first
cut of the bench set start_reset before including ring_start.inc, whose
own default then won, so the latches took the zero word in the operating
point and stage 1 ran for 28 ms until the word arrived.

9.9 Pins and includes of the whole-circuit decks. The start pin that holds
load high was first written as i = {1 - start_reset} * (...). ngspice puts
the text of the braces into a B source's expression without parentheses,
so the source read 1 - start_reset * (...), a constant 1 A, and load sat
at -5.6 V in the operating point while the ring never started. The factor
is now (1 - {start_reset}). trim_seq's netlist was first included from
spice/spantick.sp by a path relative to the project's root. ngspice looks
for a nested include in its working folder and beside the including file,
so the command benches, which run ngspice in their own folders, would not
have found it. Each whole-circuit deck now includes it, and so does the
trim search's deck (spantick/search.py, LEVELS). The first CI attempt on
this branch then stopped in pytest, whose search decks include the
netlist, because `make test` did not build it. The test target now
depends on `make logic`.

10. Period model
================

10.1 Equations. va/spantick_va.va models the ring in continuous time with
ddt alone, because OpenVAF compiles cross, timer, transition, idtmod and
absdelay but simulates them wrongly. Nine stages share one charging node
cn of capacitance C_CN. Each stage k has a cap Q_k of C_L, a trip state
t_k, a delayed trip u_k and a token share a_k. With the smooth step
s(x, w) = (1 + tanh(x / w)) / 2, the states follow the equations below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - State
     - Equation
   * - latched bit b of each array
     - tau_latch db/dt = L (1 - P) (s(V_pin - V_DD/2) - b) + P (b_0 - b),
       with L = s(V_load - V_DD/2), P = s(V_DD/2 - V_por_b) and b_0 the
       power-on default (bit 7 set)
   * - charging current
     - I_CH = ptat_code I_PTAT + ctat_code I_CTAT + I_LEAK, the codes being
       the bits weighted 2^k, into cn while cn stays v_headroom below vdd
   * - cn
     - C_CN dV_cn/dt = I_CH - sum over k of the steering currents
   * - Q_k
     - C_L dQ_k/dt = s(a_k - 1/2) (1 - t_k) (V_cn - Q_k) / r_steer, less
       Q_k / r_hold once the stage has passed its token
   * - trip
     - t_k = s(Q_k - V_TRIP, w_trip)
   * - delayed trip
     - (t_HAND / ln 2) du_k/dt = t_k - u_k, so u_k crosses 1/2 t_HAND after
       a step of t_k
   * - token
     - tau_token da_k/dt = p_(k-1) - p_k, with p_k = a_k s(u_k + a_(k+1) - 1/2),
       so the token passes on once the delayed trip is high and the
       transfer goes on by itself once the next stage holds part of it
   * - tick
     - driven to V_DD s(a_1 - 1/2) through r_out

The steering current of a stage stops at its trip, and cn keeps its charge
until the next stage's steering current starts, so the charge of C_CN is
carried into the next stage as in the circuit (architecture, section 3.3).
Over a stage the current supplies C_L V_TRIP, and C_CN cancels, so the
period is 9 C_L V_TRIP / I_CH. t_HAND adds nothing as long as cn holds the
charge that arrives during it. A weak keeper holds each token share at 0
or 1, and stage 1 takes the token when the shares add up to less than a
half, as the no-token detector does. At the operating point ($abstime of
0) and while por_b is low the ring returns to one token in stage 1 with
every cap discharged. The token states are stiff against the ramp's time
steps, and trapezoidal integration rings on them, so the model is run with
method=gear, as every deck of the project is. tests/test_model.py holds
the compiled model within 0.5 % of that period.

10.2 Parameters. The model bench (benches/model.py, spantick/model.py)
takes every parameter from the block benches at the corner of the run, as
the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Source
   * - i_ptat_unit, i_ctat_unit
     - one-unit replicas on the two gate lines at the default code
       (spantick/search.py, unit_currents), with cn at V_TRIP + 30 mV, where
       cn sits near the trip in the ring
   * - i_leak
     - DC current into cn of the whole circuit in its ring start state, with
       cn and Q of stage 1 held at the same voltage and the trip node of
       stage 1 held low, less the arrays' own current at that voltage
   * - c_l
     - AC probe of Q of an idle stage in the whole circuit at 10 kHz, where
       the gate lines hold still: the cap_cmim, its devices and the 1 fF of
       cshunt that the ring runs put on every node
   * - c_cn
     - AC probe of cn at 10 kHz in the same deck: bit drains, wire load,
       the steering junctions of all nine stages and the 1 fF of cshunt
   * - v_trip, t_hand
     - the stage ramp bench with cn held at vss until stage 1 starts, its
       trip point shifted by the change of the DC trip point of a stage
       between the ramp's vbp and the whole circuit's (10.3)
   * - w_trip, tau_latch, tau_token, r_steer, r_hold, r_out
     - fixed at 1 mV, 2 ns, 10 ns, 1 MOhm, 1 MOhm and 10 kOhm

The bench runs the whole circuit at the default code (ring_period of
spantick/search.py) on one core, the same circuit with 2 fF on every node
on a second, and the block benches and the model on a third. It prints
period_error_pct = 100 |T_model - T_transistors| / T_transistors with the
parameters it used, and shunt_effect_pct, what the second 1 fF moved the
period by (note 11.2).

10.3 Attempts at ff_hot. The first bench met the row at tt and missed it
by far at ff_hot (`signoff sim signoff/spantick.toml model --corner ...`
for each run below).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - tt
     - ff_hot
     - ss_cold
   * - Stage ramp as it stands (53c8574)
     - 1.72 %
     - 63.96 %
     - not run
   * - cn held until stage 1 starts (the hold of 1b7cc70 without its
       leakage term)
     - not run
     - 7.09 %
     - not run
   * - and the leakage into cn, and a second ramp with vbp held at the whole
       circuit's value (4b29e4f)
     - 0.52 %
     - 0.19 %
     - the second ramp's measure failed at 0 C
   * - the second ramp replaced by the DC trip shift (d1bf304, ss_cold on
       e9a4619)
     - 0.062 %
     - 0.89 %
     - 0.090 %

The stage ramp bench solves its operating point with no steering path out
of cn, so the arrays pull cn up to about 1.01 V at ff_hot. When stage 1
starts, that charge falls onto Q, which jumps to 0.295 V within 0.5 µs,
past the DC trip point of 0.213 V, and trips at 322 mV, while in the ring Q
trips at 204 mV (a copy of the ring deck with Q saved). At tt the jump is
smaller and the trip reads 332.6 mV against 329.4 mV with cn held. The
bench's own figures, trip_effective and hand_time, are unchanged.

With cn held the model still ran 7 % long at ff_hot. Two causes were
found. The steering switches of the eight idle stages sit in wells at vdd
with cn across their junctions, and push 29.5 pA into cn at ff_hot (3.5 pA
each, read by ammeters in a copy of the stage), which the unit replicas do
not see. The whole circuit also loads vbp differently, so its V_SG is
4.6 mV smaller than in the stage ramp at 70 C, the starving current is
smaller and the trip point 7.1 mV lower. A second ramp with vbp held gave
203.6 mV, against 204.3 mV in the ring, but at ss_cold, 0 C, its stage 2
latch flipped before tripb1 reached mid-supply and the ramp's measure
failed, so the DC trip shift between the two values of vbp takes its place.
It gives 4.9 mV at ff_hot, 70 C, about two thirds of the ramp's shift.

10.4 Results. The bench meets model_agreement at every corner on the runs
of d1bf304 (ss_cold on e9a4619), as the table below gives. Every run
behind this table carried 50 fF on every node, and note 11.3 gives the
figures without it.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model period (ms)
     - 10.258
     - 9.045
     - 6.892
   * - Transistor period (ms)
     - 10.264
     - 9.053
     - 6.831
   * - period_error_pct
     - 0.062
     - 0.090
     - 0.891
   * - I_PTAT, I_CTAT unit (pA)
     - 3.098, 4.563
     - 1.551, 11.106
     - 4.592, 1.665
   * - I_LEAK (pA)
     - 0.24
     - -0.32
     - 29.5
   * - C_L, C_CN (pF)
     - 3.422, 1.502
     - 3.753, 1.636
     - 3.092, 1.496
   * - cap_cmim alone (pF)
     - 3.371
     - 3.702
     - 3.040
   * - V_TRIP (mV), t_HAND (µs)
     - 326.8, 0.050
     - 433.8, 0.142
     - 205.8, 0.035

At ss_cold the first ring run stopped with "timestep too small" at 1.03 ms
(node ptat0), and its repeat with trtol=1 and a 20 µs step limit ran
through at 9.053 ms, which the bench prints as ring_retries = 1. The ring
bench's own repeat within one deck gives the same period there, but signoff
voids that run for the stop in its log (ring_corners in signoff/pending).
A bench run takes 3.5 to 6.5 minutes of two cores.

10.5 Wide hold switch fault. tests/faults/hold_switch_wide.patch enters the
stage's hold switch with w=30u in place of 0.3u. In a copy of the project
at e9a4619 with the patch applied, hold_leak_pa at ff_hot reads 12.11 pA
against 0.133 pA without it (limit 5), so that row catches it (`signoff
sim signoff/spantick.toml hold_leak --corner ff_hot`). The off current
flows out of the charging stage's Q, which the model does not see, and the
wider drain adds 70 fF at Q. The model bench at ff_hot then reads C_L of
3.162 pF against 3.092 pF, a transistor period of 7.243 ms against
6.831 ms and period_error_pct of 2.75 % against 0.89 %. A first patch
that entered C_L with l=4.7u stopped the ring bench at tt with "timestep
too small" at 0.48 ms, so it gave no failing figure and was dropped.

10.6 Records. Two records outside CI run the model alone at each corner,
with its parameters from the same block benches (`make model_temperature`
and `make model_trim` on a9921e8, signoff/model_records.toml, in a clone
whose only change was the plot that a first, failed attempt had drawn, so
the files read a9921e8-dirty). The temperature record runs the default
code 128/128, because the trimmed codes of spantick/search.py need four or
more whole-circuit ring runs at each corner and give none at ss_cold. Its
ten points from 0 C to 70 C each take their own unit currents, leakage,
C_L and C_CN, and the trip point and t_HAND through the stage ramp's three
temperatures. The trim record sweeps each array from 0 to 255 with the
other at 128, at the corner's own temperature. The results are given in
the table below, and the plots are doc/model_temperature.png and
doc/model_trim.png (drawn by doc/plot_model_temperature.py and
doc/plot_model_trim.py from the CSV files in build/records). The first
attempt stopped because those targets did not build trim_seq's netlist,
which the probe decks include, and they now depend on `make logic`.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Period at 0 C and 70 C, code 128/128 (ms)
     - 9.640, 9.837
     - 8.586, 10.955
     - 8.971, 6.564
   * - Span over 0 C to 70 C, of the mean (%)
     - 3.35
     - 24.5
     - 29.7
   * - Period at PTAT 0 and 255, CTAT 128 (ms)
     - 16.43, 6.99
     - 9.78, 7.65
     - 22.44, 3.86
   * - Period at CTAT 0 and 255, PTAT 128 (ms)
     - 24.19, 6.15
     - 70.14, 4.59
     - 8.83, 5.23
   * - PTAT one-LSB step at codes 1 and 255 (%)
     - 0.530, 0.226
     - 0.109, 0.085
     - 1.891, 0.326
   * - CTAT one-LSB step at codes 1 and 255 (%)
     - 1.150, 0.293
     - 5.603, 0.368
     - 0.270, 0.160

The period falls at every code step of both arrays at every corner, and at
code 128 each sweep gives the bench's own model period. The spans at
ss_cold and ff_hot belong to the untrimmed default code, whose PTAT share
does not cancel the temperature slope of the CTAT current there.

11. Node shunt of the whole-circuit runs
========================================

11.1 Fifty femtofarads on every node. The 50 fF of cshunt of note 3.4
stood in benches/ring_start.inc, the stage ramp, the idle bench and the
startup bench, so every whole-circuit run and the stage ramp put it on
every node, the nodes of the extracted core and of the starved trigger
buffers included. It slowed the starved buffers, so Q tripped later, and
it added 50 fF to C_L. The model bench took C_L, C_CN, V_TRIP and t_HAND
from runs with it and compared the model with a ring that carried it
too, so the two agreed (0.002 % at tt in the CI run of ea7dc44) while the
circuit ran about 6 % faster than both. The trim search calibrated on the
same ring runs, so its codes gave about 5 % more current than a 10 ms
period needs. The case below shows it at tt, 1.2 V, 27 °C and the default
code 128/128, with every block as shipped.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Run
     - Period
   * - spantick_va at its defaults of a1d1b09 (the model bench's figures at
       tt with the 50 fF)
     - 10.261 ms
   * - ring with 50 fF on every node (CI run of ea7dc44)
     - 10.27 ms
   * - ring with no shunt, trtol=1, chgtol=1e-16 (ring bench, 20 µs step
       limit, on the tree of 512f3a9)
     - 9.731 ms
   * - ring with 1 fF on every node (the same, as committed in 512f3a9)
     - 9.739 ms

The model at its old defaults therefore stood 5.4 % off the circuit,
against the 3 % of the model_agreement row. The fix takes every
whole-circuit run and the stage ramp off the 50 fF (11.2), gives the
model its parameters and the trim search its calibration from those runs,
and gives spantick_va the model bench's new figures at tt as its
defaults.

11.2 Settings without the 50 fF. The kit's PSP model still lets Newton
run away at a hand-off (note 3.4), and with nothing on the switching nodes
whether a run gets through rests on rounding. The runs below were made
with `signoff sim` on the tree of 512f3a9, trtol=1 and chgtol=1e-16
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Shunt
     - Result
   * - none
     - ring bench at tt through at step limits of 50 µs, 20 µs, 5 µs and
       2 µs (9.731 ms) and stopped at 2.18 ms with 10 µs; at ff_hot
       stopped at 2.18 ms with 50 µs and through with 20 µs (6.468 ms); at
       ss_cold through with 50 µs (8.515 ms). The model bench's ring at
       ff_hot stopped at 20 µs, 5 µs and 2 µs, and the trim search's run
       at tt, 70 °C stopped at all three. The stage ramp's operating point
       failed at ss_cold, and so did the idle bench's at tt.
   * - none or 1 fF, trtol=3 or 5
     - stopped near the first hand-off (1.05 ms to 1.10 ms) at 20 µs and
       50 µs, except 1 fF with trtol=3, which stopped at 4.29 ms with
       50 µs and ran through with 20 µs
   * - 0.25 fF
     - ss_cold through (8.519 ms); ff_hot and tt, 70 °C stopped at 20 µs,
       5 µs and 2 µs
   * - 0.5 fF
     - ss_cold through (8.523 ms); ff_hot through at 5 µs after a stop at
       20 µs; tt, 70 °C through at 5 µs after a stop at 20 µs (9.764 ms)
   * - 1 fF
     - tt through at 50 µs, 20 µs, 10 µs, 5 µs and 2 µs (9.739 ms);
       ff_hot through at 20 µs (6.471 ms); ss_cold through (8.531 ms); the
       stage ramp at ss_cold and the trim search at tt through with no
       repeat

The whole-circuit runs and the stage ramp now put 1 fF on every node,
with trtol=1, chgtol=1e-16, gmin of 1e-15 and abstol of 10 fA, and a run
that stops is repeated with step limits of 20 µs, 5 µs and then 2 µs. A
ring period costs about 6,500 accepted points at tt against 3,055 with
the 50 fF, because each hand-off takes 500 to 1,000 steps below 100 ns
(a ring run with its time points written out).

The 1 fF moves the period in proportion to its size. At ss_cold the ring
read 8.5150 ms with no shunt, 8.5188 ms with 0.25 fF, 8.5227 ms with
0.5 fF, 8.5311 ms with 1 fF and 8.5481 ms with 2 fF, about 0.2 % a
femtofarad, against 0.08 % at tt (9.7308 ms and 9.7389 ms) and 0.05 % at
ff_hot (6.468 ms and 6.471 ms). The model bench therefore runs the ring a
second time with 2 fF and prints what the second femtofarad moved the
period by as shunt_effect_pct, judged against 0.1 % by the row
node_shunt_effect. At ss_cold it reads about 0.2 %, so that row is listed
in signoff/pending, and every whole-circuit figure at ss_cold carries
that much of the shunt.

11.3 Figures with the 1 fF. The CI run of 512f3a9 gave the figures below
on the extracted core with trim_seq in the whole circuit (`.ci/run` on a
clean clone, exit 2, because node_shunt_effect at ss_cold was not yet
listed). Those of the CI run of ea7dc44, with the 50 fF, are given beside
them.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Ring at 128/128 (ms), 50 fF
     - 10.27
     - no value
     - 6.85
   * - Ring at 128/128 (ms), 1 fF
     - 9.739
     - 8.531
     - 6.471
   * - Trimmed codes PTAT / CTAT, 50 fF
     - 151/118
     - none
     - 111/123
   * - Trimmed codes PTAT / CTAT, 1 fF
     - 139/115
     - none
     - 71/184
   * - Trimmed period (ms), 1 fF
     - 9.995
     - no value
     - 9.990
   * - Over 0 °C to 70 °C after trim (%), 50 fF
     - 3.23
     - no value
     - 23.5
   * - Over 0 °C to 70 °C after trim (%), 1 fF
     - 2.22
     - no value
     - 18.3
   * - From 1.1 V to 1.3 V (%), 50 fF and 1 fF
     - 0.44, 0.072
     -
     -
   * - Supply current after trim (nA), 50 fF and 1 fF
     - 7.69, 6.19
     -
     - 20.1, 16.4
   * - Model against the transistors (%), 50 fF
     - 0.002
     - 0.033
     - 0.94
   * - Model against the transistors (%), 1 fF
     - 0.546
     - 0.642
     - 1.431

The model's C_L fell by about 0.1 pF at each corner (3.324 pF at tt
against 3.422 pF), C_CN by 0.56 pF (0.942 pF against 1.502 pF, the 50 fF
of each node that the probe of cn reaches through on devices), and
t_HAND from 50 ns to 5 ns at tt, because the starved buffers no longer
charge the 50 fF. The hand-off, recovery, idle and zero-word runs, which
all stopped at ss_cold before, now run through there. The model bench's
figures at tt are the new defaults of spantick_va (9.79 ms at 128/128).

11.4 Hand-offs without the 50 fF. The make-before-break of the token
outputs and of the latch set outputs held by microseconds only because of
the 50 fF (note 3.6: 0.6 µs and 6 µs). With 1 fF, token k and token k+1
cross mid-supply within 0.08 µs of each other at every corner, either way
round, so the handoffs row counts 19, 23 and 27 of 27 at tt, ss_cold and
ff_hot and the handoffs_latch row 18, 21 and 23 (CI run of 512f3a9). The
charging node still breaks before it makes in all 27 hand-offs at every
corner (steering_break), the period is unchanged and no token is lost,
because the no-token detector is starved and takes microseconds to
answer. The starved latch with designed capacitance on its regenerating
nodes (architecture, section 3.3) is the fix, and it is not built yet.

11.5 Idle and start-up benches. Without the 50 fF the idle bench's own
operating point failed at tt. It now starts from the ring's start state
(benches/ring_start.inc) with an ammeter in each block's supply, and reads
5.97 nA at tt, 5.08 nA at ss_cold and 68.1 nA at ff_hot (CI run of
512f3a9), the first figures of that bench that the circuit state
explains. In the startup bench tick no longer falls between the pulse of
the supply ramp and the por's token, so it is high from 5 µs on, and the
bench found three rising edges after the ramp where it needs four. The
por's token is the first start, so a tick that is high at the end of the
ramp now starts the count there (1d68b16). The bench at tt then reads
periods of 41.1 ms, 17.4 ms and 15.73 ms against a steady 10.22 ms, 53.9 %
on the third (`signoff sim signoff/spantick.toml startup --corner tt` on
1d68b16). At ff_hot the start-up run
stopped at hand-offs with all three step limits.
