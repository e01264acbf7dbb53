.. ---------------------------------------------------------------------------
.. design_review.rst  findings of the spantick plan review
.. ---------------------------------------------------------------------------

=========================
spantick design review
=========================

1. Findings
===========

The plan was reviewed against the specification before design work began.
Each finding was worked by hand from the kit's models, Liberty and rules.
The table below gives the failing case, its severity, the fix taken into the
first circuit, and the bench or run that covers it. Bench names refer to
signoff/spantick.toml, and figures are listed in signoff/pending while they
are unmet. A row that no bench covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot a short hold NMOS pulls Q below the trip point before the
       next latch has flipped, so the token is lost and tick stops.
     - serious
     - Token passed make-before-break (latch k reset by the set output of
       latch k+1), starved no-token detector sets stage 1.
     - handoff (27 of 27 hand-offs over three periods on the latch set
       outputs, every corner; on the token outputs the row is unmet and
       listed), recovery (zero and two tokens from .ic; two tokens unmet
       and listed)
   * - R2
     - An all-zero trim word leaves no charging current, and the ring
       never reaches stage 1 again.
     - serious
     - trim_seq keeps the present code below a floor code, and the
       no-token detector restores a lost token.
     - recovery covers the detector, logic_bench the floor word
       (logic_bench.failures), and zero_word the whole circuit with the
       pins at zero for two periods, then the trimmed word
       (zero_word.failures).
   * - R3
     - Off trim units leak through a series switch, 0.1 nA to 0.4 nA at
       ff_hot, which breaks the temperature row.
     - serious
     - Each bit is one kit PMOS turned off at its gate, drain straight to
       the charging node.
     - ref_dc (code0_lsb at ff_hot, at most 0.1 LSB)
   * - R4
     - A plain four-transistor loop moves the reference current 6.8 %
       from 1.1 V to 1.3 V.
     - serious
     - Long-channel loop devices and a cascoded mirror, headroom shown at
       ss_cold.
     - ref_dc (ref_span_pct, at most 0.6 %)
   * - R5
     - A dead start-up device passes a 10 µs ramp, while a 100 ms ramp
       can leave the reference at zero current.
     - serious
     - Start-up shown from a 10 µs ramp, a 100 ms ramp and the
       zero-current state, residual bounded at ff_hot.
     - ref_start, ref_slow, ref_zero, ref_dc (residual_pa, at most 2 pA
       since the second review), and the fault
       start_up_disconnected
   * - R6
     - With 5 µm² a unit, the major-carry step reaches 3.6 % of the
       period at three sigma.
     - serious
     - LSB at most 1.0 % at the low end, about 40 µm² of gate a unit.
     - carry (30 mismatch samples, carry_step_pct at most 1.5 %)
   * - R7
     - The buffer switches 20 µs to 70 µs after the DC trip point, so a
       trim built on DC trip points misses by up to 5 %.
     - serious
     - I_S of a few nanoamperes in the active stage only, effective trip
       point and t_HAND taken from a ramp at the ring's slope.
     - stage_ramp (0 °C, 27 °C, 70 °C), read by the trim search
   * - R8
     - Gate tunnelling and latch leakage bring the supply current to
       8.2 nA to 9.1 nA.
     - serious
     - Minimum-area gates at full supply, long stacked latch devices,
       trim_seq counted from its netlist, with one flip-flop.
     - idle (supply current of each block), trim (idd_na, with trim_seq's
       placed netlist in the whole circuit), logic_flow (leakage_na over
       every placed instance, at most 1.3 nA)
   * - R9
     - The stock flow fills with decap cells that leak about 9 nA and
       that no simulation sees.
     - serious
     - Fill limited to sg13g2_fill cells, no port buffers.
     - logic_flow (leakage_na summed over every placed instance, fill
       included, design note 9.3)
   * - R10
     - 510 unit instances make a ring period cost 46 s to 92 s of CPU,
       and CI cannot finish in 30 minutes.
     - serious
     - One kit device with m = 2^k a bit, codes predicted from DC
       benches, transients started from their operating point.
     - ring (cpu_s_per_period, at most 25 s, unmet and listed)
   * - R11
     - A triode channel gated from vdd - V_SG moves the CTAT current
       about 60 % over the supply range.
     - serious
     - Channel gate driven from ground by stacked diode NMOS.
     - ref_dc (ctat_span_pct at most 0.3 %, ctat_slope_pct_per_k at every
       corner)
   * - R12
     - The charge of the charging node at a hand-off goes on or to ground
       depending on a race, and two steering switches on together share
       C_L.
     - serious
     - The trip turns its own steering switch off at once, and the hold
       switch closes only after the latch is reset.
     - charge_share row, not measured yet (signoff/pending)
   * - R13
     - Curvature of the CTAT current leaves 2.9 % after a two-point ratio
       trim.
     - minor
     - Curvature budgeted at 1.5 % and shown in ctat_gen's bench.
     - trim (tempco_pct), ref_dc (slopes)
   * - R14
     - Shot noise of I_CH is four times kT/C, and the reference noise is
       common to all stages.
     - minor
     - Jitter budget of 350 ppm, .noise includes arrays and reference.
     - jitter (rms_ppm, an estimate)
   * - R15
     - R_P with its heads takes about 40,000 µm², so the macro is about
       0.1 mm².
     - minor
     - Area reported from the drawn cell.
     - Not covered yet. The bias layout is not drawn (signoff/pending).
   * - R16
     - A 1 µs supply step from 1.1 V to 1.3 V moves one period by about
       3 %.
     - minor
     - Run once outside CI and recorded.
     - supply_step bench of signoff/records.toml (`make supply_step`):
       the period that holds the step is 0.54 % shorter than its
       neighbours at tt, codes 142 and 124 (design note 3.20).
   * - R17
     - Starved gates with minimum off devices leak as much as their
       starving current at ff_hot and rest mid-rail.
     - minor
     - Off devices long or stacked.
     - handoff, recovery and idle at ff_hot. No DC level check of each
       gate yet.
   * - R18
     - At ff the trip point falls 0.42 %/K, which a CTAT slope of
       -0.4 %/K cannot cancel at any PTAT code.
     - minor
     - CTAT slope required to exceed the trip-point slope by 0.1 %/K.
     - ref_dc (ctat_slope_pct_per_k) against stage_ramp, every corner
   * - R19
     - At ss_cold and 1.1 V only about 0.2 V remains across an array bit
       at the trip.
     - minor
     - No series switch in the output path, the bit's drain-source
       voltage recorded.
     - ring (bit_vds_mv, recorded at every corner)
   * - P1
     - A V_GS across rppd at 1 nA needs about 350 MΩ.
     - planning
     - rppd sets only the PTAT current, ctat_gen is MOS only.
     - ref_dc
   * - P2
     - sg13g2 flip-flops leak about 0.5 nA each.
     - planning
     - The trim bits are custom low-leakage latches.
     - idle (idd_bias_na)
   * - P3
     - A leaky steering or hold switch subtracts from I_CH.
     - planning
     - PMOS steering switch off at vdd, long hold NMOS.
     - idle, ring
   * - P4
     - A plain gate on the slow charging edge draws microamperes for a
       millisecond.
     - planning
     - Every gate on the slow edge is current-starved.
     - ring (idd_na)
   * - P5
     - A second token would run forever.
     - planning
     - Setting stage 1 clears stages 2 to 9, por_b seeds the only token.
     - recovery (two_token_recovery_ms)

2. Second review
================

The first transistor cut was reviewed again, netlist by netlist, with its
CI run repeated on a clean clone. The table below lists those findings with
the state of the present circuit. Where the fix is not built yet, the row
that will cover it stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A 128-unit bit turned off at its gate still passes 56 pA at
       ff_hot, 82 % of it through its drain junctions.
     - serious
     - One series drain switch a bit, source on the charging node. An
       sg13_lv switch leaked too much at low cn and its gate current made
       the array non-monotonic, so it is a thick-oxide NMOS (design note
       2.5).
     - array (array_code0, at the trip voltage), carry (carry_step), trim
       (tempco_pct)
   * - R21
     - A thick-oxide PMOS drain switch leaves the units 0.02 V to 0.09 V
       at ss_cold.
     - serious
     - NMOS pass switch, its width scaled with the bit.
     - array (bit_headroom), ring (bit_drain_source, at least 100 mV)
   * - R22
     - The gate lines slew for about 67 ms after power-up, so the first
       periods run long.
     - serious
     - Slew aid until por_b, por_b released by a replica on each line.
       Not built yet.
     - startup, line_slew_aid (listed)
   * - R23
     - A newly selected 270 µm bit releases about 1 % of a period.
     - serious
     - Units of 40 µm² as two 1 µm by 20 µm devices in series.
     - code_charge (at most 100 fC at tt)
   * - R24
     - The stacked minimum hold NMOS leaks 74 pA at ff_hot.
     - serious
     - Thick-oxide hold switch.
     - hold_leak (hold_leak_pa, at most 5 pA at ff_hot)
   * - R25
     - 16 of 30 mismatch samples keep the reference at zero current, and
       several DC benches converge only through the transient fallback.
     - serious
     - New start-up device against a leaker, and every DC bench seeded by
       a released running hold (design notes 1.13 to 1.15).
     - start_margin (30 samples at every corner), start_mismatch,
       mismatch (every sample checked against its design value)
   * - R26
     - Settling taken against a run's own final value lets a dead or
       partly started reference count as settled.
     - serious
     - ref_start, ref_slow and ref_zero take their running value from a
       separate seeded operating point, checked against the design value,
       and fail a run that never reaches it (design note 1.12).
     - ref_start (reference_startup), ref_slow, ref_zero, ref_start of the
       bias configuration (bias_startup)
   * - R27
     - The temperature row is judged on the schematic bias, so a layout
       error would pass.
     - serious
     - A configuration of kind analog for the drawn bias core, with DRC,
       LVS and its start-up row on the extracted netlist. In the models
       configuration bias takes the place of its leaf cells with its
       layout, so the trim bench and every whole-circuit run simulate the
       extraction, and the trim bench prints bias_extracted (design note
       6.6).
     - signoff run of signoff/spantick_bias.toml (drc, lvs, bias_startup;
       the layout fault unit_drain_misrouted is caught by lvs), trim
       (period_tempco, bias_extracted = 1)
   * - R28
     - A ring period costs 241 s, and a larger step stops at the first
       hand-offs.
     - serious
     - A simpler stage and a 50 µs step limit with trtol=3 (design note
       3.16). About 3,000 points a period remain.
     - ring (ring_points, listed)
   * - R29
     - The trim search and the low-supply ring runs use 1 TΩ shunts,
       which draw about 1.3 nA.
     - serious
     - No ring deck sets rshunt, and the ring runs start from the bias
       core's running state (design note 3.22). The ring still stops at a
       hand-off at ss_cold (design note 3.23), and ref_slow and ref_zero
       still set rshunt (listed).
     - ring, handoff, recovery and trim at ss_cold (listed)
   * - R30
     - The trim search gives no value at ss_cold.
     - serious
     - A stopped ring run is repeated with shorter steps, and the search
       keeps the code whose own run came nearest the target. The stage ramp
       now trips at ss_cold, and the search stops there on the CTAT spread
       (design note 4.7).
     - trim (period at every corner, confirm_runs)
   * - R31
     - ctat_gen spreads 4.5 to 1 over the corners and moves 12 % over the
       supply at ff_hot.
     - serious
     - Stacked devices and a new bias point. The triode device of the plan
       cannot be built in sg13_lv (design note 1.17).
     - ref_dc (ctat_span, listed at ff_hot), line_slope (ctat_slope),
       trim (headroom_pct)
   * - R32
     - The largest of 30 carry steps sits near 2 sigma.
     - serious
     - Mean plus 3 sigma, every code of a sample solved in one run.
     - carry (carry_step, statistic 3sigma)
   * - R33
     - 8.0017 nA at tt, the bias block alone 4.4 nA.
     - serious
     - The vbn branch removed and the start-up sense branch replaced.
     - trim (idd_na)
   * - R34
     - The start-up bench needs about 4.5 periods, more than the 2.5 of an
       ordinary ring run.
     - minor
     - The start-up run is bounded by its own edge count.
     - startup
   * - R35
     - The gate current of 274 unit gates equals about 16 unit currents.
     - minor
     - Thick-oxide units, which draw no gate current.
     - array (line_gate_pct, at most 5 % at ff_hot)
   * - R36
     - A 10 pA start-up residual moves I_P by up to 2.2 % at ff_hot.
     - minor
     - Residual bound of 2 pA.
     - ref_dc (startup_residual, at most 2 pA at ff_hot)
   * - R37
     - Devices of 200 µm to 600 µm cannot be drawn as single gates.
     - minor
     - Series stacks of devices of at most 20 µm in the schematic.
     - LVS of the bias core, once it is drawn
   * - R38
     - The mismatch bench types C_L and the charging node's capacitance
       in.
     - minor
     - Both read from AC runs of the simulated netlist (design note 4.4).
     - mismatch (mismatch_sigma)
   * - R39
     - Token outputs break before they make, and two tokens take more
       than one period to clear.
     - minor
     - Weak reset of the old latch, stages 3 to 9 held clear while stage 2
       charges (design note 3.15).
     - handoff (handoffs, steering_break), recovery (two_token_recovery)

3. Drawn core
=============

The extracted bias core was run in the whole circuit and compared with its
schematic. The table below lists what that showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The drain nets of the two 128-unit bits carry 374 fF and 394 fF of
       wiring, so a code change from 127 to 128 would release about
       0.32 pC into the charging node.
     - serious
     - Shorter drain tracks or grouped units when the core is redrawn
       (design note 6.10). Not built yet.
     - mismatch (ccn_pf reads the charging node's capacitance); the
       code_charge run on the extracted core is listed in signoff/pending
       (code_charge_drawn)
   * - D2
     - The merge of the extraction left the dummies' far net with no DC
       path, so every DC step of the whole circuit fell back to a
       transient operating point.
     - minor
     - The net is joined to vss, where the dummies hold it (design note
       6.7).
     - ring, trim, test_merge.py
   * - D3
     - The period sigma over mean lies near 0.07 against 0.08, so a
       30-sample draw can miss the row.
     - minor
     - A larger PTAT pair or larger mirror units in the redrawn core
       (design note 6.9). Not built yet.
     - mismatch (mismatch_sigma, listed in signoff/pending)

4. Model and logic
==================

The Verilog-A model, trim_seq and its placed netlist were run in the whole
circuit and around the model. The table below lists what that showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The starved tick driver gave edges of 0.13 V/µs, and the slow
       edges into trim_seq's cells passed 52 pC a period, 5.1 nA of the
       12.8 nA that the ring then drew at tt.
     - serious
     - tick is driven by two unstarved inverters from the unstarved
       stage latch, whose edges are fast (design note 9.7).
     - ring and trim (idd_na with trim_seq in the whole circuit), idle
       (idd_logic_na)
   * - L2
     - The latches follow the pins while stage 1 charges, so a word that
       falls to zero inside stage 1 reaches them before load closes (next
       period 31.3 ms against 12.25 ms).
     - serious
     - None yet. The word must be static through stage 1, and a load
       pulse at the start of stage 1 needs a short strobe from the ring
       (design note 8.5).
     - logic_stage1_change (record outside CI); listed in
       signoff/pending (trim_seq_stage1_change)
   * - L3
     - trim_seq holds the power-on default for one full period only
       because tick is high when por_b is released. A second flip-flop
       would not rely on it, but two flip-flops and their gates leak
       about 1.6 nA against 1.3 nA.
     - minor
     - One flip-flop. por_b holds the token in stage 1, so tick is high
       at its release.
     - logic_bench (first period against the model's), zero_word (no
       load before the third start of stage 1)
   * - L4
     - At ff, 1.3 V, 70 °C trim_seq's cells draw 18 nA to 31 nA, more
       than the 16 nA target of the whole macro there.
     - minor
     - None yet. The bound is set at the typical corner, where the cells
       draw 0.6 nA to 0.9 nA.
     - logic_cells (record outside CI); listed in signoff/pending
       (trim_seq_ff_hot)
   * - L5
     - The stage ramp bench solves its operating point with cn near vdd
       (1.01 V at ff_hot), so the charge of cn lifts Q past the trip when
       stage 1 starts, and the effective trip point reads 322 mV at
       ff_hot, 70 °C against 204 mV in the ring.
     - serious
     - The model bench holds cn at vss until stage 1 starts in its own copy
       of the deck (design note 10.3). The stage ramp bench itself, whose
       figure the trim search's first prediction takes, is not changed yet.
     - model (model_agreement at every corner); listed in signoff/pending
       (stage_ramp_charge_dump)
   * - L6
     - 50 fF of cshunt on every node hid a 5.4 % model error and made the
       trimmed codes about 5 % fast.
     - serious
     - 1 fF on every node, its effect judged (design note 11).
     - model (node_shunt_effect)
