.. ---------------------------------------------------------------------------
.. datasheet.rst  spantick wake-up timer macro datasheet
.. ---------------------------------------------------------------------------

==========================================
spantick 10 ms wake-up timer, IHP SG13G2
==========================================

1. Description
==============

spantick is a wake-up timer macro for an energy-harvesting sensor node on
IHP SG13G2. It runs from one supply of 1.1 V to 1.3 V over 0 °C to 70 °C
and gives a tick of 10 ms period for a supply current below 8 nA at
1.2 V, 27 °C, typical.

A nine-stage charging ring sets the period. One stage at a time holds the
token and charges its cap_cmim load C_L from the trimmed charging current
I_CH, while the other eight are held discharged. When the charging node Q
of the active stage reaches the effective trip point V_TRIP of its
current-starved trigger buffer, the token passes to the next stage, and
only then is the old load released and discharged. One period is nine
stage times:

    T = 9 (C_L V_TRIP / I_CH + t_HAND)

V_TRIP is a subthreshold gate voltage of an sg13_lv NMOS, so it falls with
temperature. I_CH is the sum of a PTAT current and a CTAT current, each
selected by an 8-bit binary-weighted mirror array of thick-oxide PMOS
units switched at their drains. The ratio of the two codes cancels the
linear temperature term of T, and their sum sets its magnitude.

2. Features
===========

- 10 ms period after trim at 27 °C and 1.2 V, trimmed by two 8-bit codes
- supply current below 8 nA at 1.2 V, 27 °C, typical, with the logic
- one supply of 1.1 V to 1.3 V, no clock and no external components
- tick high for one ninth of the period, while stage 1 charges
- trim words loaded only at the start of stage 1, with a floor that keeps
  the ring running when the pins read zero
- power-on reset released once the reference has started
- no-token detector that restores a lost token within one period
- Verilog-A period model, compiled by OpenVAF, for long simulations

3. Block diagram
================

The macro contains the blocks below.

::

    ptat[7:0] ctat[7:0]
         |        |
    +----v--------v-----+  I_CH   +---------------------------+  tick  +--------+
    | bias              |-------->| ring: stage1 ... stage9   |------->| driver |--+--> tick
    |  ref_core (PTAT)  |  vbp    |  token control, no-token  |        +--------+  |
    |  ctat_gen (CTAT)  |-------->|  detector                 |                    |
    |  trim_array x2    |         +---------------------------+                    |
    +-------------------+               ^ por_b                                   |
           ^ load                   +---+---+        +----------+                  |
           +------------------------| por   |------->| trim_seq |<-----------------+
           |                        +-------+        +----------+
           +------------------------------------------| load     |--> ready

The blocks and their forms are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Block
     - Form
     - Function
   * - ref_core
     - xschem, drawn
     - subthreshold beta-multiplier, sg13_lv NMOS pair, rppd R_P, start-up
   * - ctat_gen
     - xschem, drawn
     - CTAT current from stacked diode NMOS, biased from ref_core
   * - trim_array
     - SPICE, drawn
     - eight trim_latch cells and eight binary drain-switched bits
   * - stage
     - xschem
     - C_L, hold and steering switches, trigger buffer, stage latch
   * - ring
     - SPICE
     - nine stages, token control and the no-token detector
   * - por
     - xschem
     - power-on reset
   * - driver
     - xschem
     - tick output buffer
   * - trim_seq
     - SystemVerilog, placed
     - load strobe at the start of stage 1, power-on default, ready
   * - spantick_va
     - Verilog-A
     - period model with a smooth threshold

4. Ports
========

The top level, spice/spantick.sp, has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.1 V to 1.3 V, the only supply
   * - vss
     - ground
     -
   * - ptat[7:0]
     - input
     - PTAT array select, binary, static through stage 1
   * - ctat[7:0]
     - input
     - CTAT array select, binary, static through stage 1
   * - tick
     - output
     - high while stage 1 charges, one ninth of the period
   * - ready
     - output
     - high once a word loaded by trim_seq is in use

5. Operation
============

5.1 Power-up. The power-on reset holds por_b low until the reference has
started. While it is low, the trim latches hold the power-on default code
128 for both arrays, the token sits in stage 1 with every load discharged,
and trim_seq is reset. tick is high when por_b is released, and the first
period runs at the default code.

5.2 Loading a trim word. trim_seq samples the word at each rising edge of
tick, that is at each start of stage 1. A word whose PTAT and CTAT codes
are both at least 64 enables load for that stage 1, and the latches take
the pins while stage 1 charges. A word with either code below 64 (all
zeros while a host register is still in reset, for example) is never
loaded, the present code is kept, and ready is low. The first load comes
at the first start of stage 1 after por_b, one full period after release,
so the first period always runs at the default code. The pins must be
static through stage 1, because the latches follow them while load is
high. A word that changes inside stage 1 can be taken partly (design note
8.5).

5.3 ready. ready rises at the start of stage 1 at which a valid word is
loaded, and stays high while the word on the pins is valid. It falls at
the next start of stage 1 after the pins fall below the floor, while the
code last loaded stays in use.

5.4 Token recovery. Setting stage 1 clears stages 2 to 9, so a second
token dies within one period, and a starved no-token detector sets stage 1
if the token is ever lost.

6. Electrical characteristics
=============================

Every row of the specification and every row of the project's design
review is listed below at each corner: tt (1.2 V, 27 °C), ss_cold (ss,
1.1 V, 0 °C, passives and bipolars worst case) and ff_hot (ff, 1.3 V,
70 °C, passives and bipolars best case). Rows after trim are taken at
27 °C and 1.2 V unless the row says otherwise. A figure that a run did
not give reads "no value", and every row not met is listed with its
reason in signoff/pending.

The whole-circuit runs (ring, trim, model, handoff, recovery, zero_word,
startup, idle) and the stage ramp put 1 fF from every node to ground
(ngspice's cshunt) and run with trtol=1 and chgtol=1e-16, and their
periods, codes and supply currents hold with that setting. Without it,
runs at ff_hot and at 70 °C stop at hand-offs. The row node_shunt_effect
gives what the 1 fF moves the period by at the default code.

.. include:: characteristics.rst

7. Trim procedure
=================

The codes are found at the typical test temperature by the steps below.
The trim bench (benches/trim.py) follows the same steps on the simulated
circuit.

1. Measure the PTAT and CTAT unit currents and the effective trip point at
   0 °C and 70 °C (on silicon, the period at two codes at each
   temperature).
2. Choose the PTAT share of the code sum that makes the periods at 0 °C
   and 70 °C equal.
3. At 27 °C and 1.2 V, choose the code sum on that share that gives
   10 ms, and confirm it by one or two period measurements.
4. Apply the word to the pins and keep it static. trim_seq loads it at the
   next start of stage 1 and raises ready.

The codes 139/115 at tt and 71/184 at ff_hot are those that the trim
search found on the simulated circuit (trim bench, CI run of 512f3a9).
The codes of a part come from the procedure above, and the published
codes must not be loaded in their place.

8. Period model
===============

spantick_va (va/spantick_va.va) models the ring with continuous-time
equations only. Each stage integrates I_CH on C_L + C_CN while it holds
the token, a tanh threshold around V_TRIP passes the token on, and t_HAND
enters as a first-order delay. The model holds the trim latches, the
power-on default and the reset of the ring. The model bench
(benches/model.py) takes the unit currents, C_L, C_CN, V_TRIP and t_HAND
from block benches at the corner of its run, runs the transistor ring at
the default code beside the model, and prints model.period_error_pct,
judged by the model_agreement row of section 6. The model's parameters
at each corner and the attempts behind them are in design notes 10.2 to
10.4 and 11. A period record over 0 °C to 70 °C and a sweep of every code of each
array use the model alone (`make model_temperature`, `make model_trim`,
design note 10.6).

9. Logic
========

trim_seq (rtl/trim_seq.sv) is one flip-flop and five gates. It is placed
and routed by the kit's stock OpenROAD flow with fill limited to the
sg13g2_fill cells, no port buffers and no clock tree, and its placed
netlist, in the kit's cell SPICE, is part of every whole-circuit run. Its
Liberty leakage over every placed instance is 0.78 nA at the typical
corner (design note 9.3). At ff, 1.3 V, 70 °C its cells draw 18 nA to
31 nA (design note 9.5).

10. Layout and area
===================

The bias core (ref_core, ctat_gen and both trim arrays) is drawn by
layout/bias.tcl and measures 134,532 µm² (bias.area_um2 of
signoff/spantick_bias.toml). It is clean in the kit's KLayout DRC deck and
matches its schematic in LVS, and its extraction takes the place of its
schematic in every bench that instantiates bias. The stages, por, driver
and trim_seq are not part of the drawn core. trim_seq's own block is
97 µm by 98 µm (design note 9.3).

.. figure:: bias_layout.png
   :width: 60 %

   Drawn bias core (make doc/bias_layout.png, layout/plot.py).

11. Typical characteristics
===========================

Each curve below names the run that made it and the netlist behind it.

.. figure:: trimmed_temperature.png
   :width: 60 %

   Trimmed period at 0 °C, 27 °C and 70 °C at each corner, from the trim
   bench on the extracted core in the CI run of 512f3a9
   (doc/plot_trimmed_temperature.py). The trim search gives no codes at
   ss_cold.

.. figure:: model_temperature.png
   :width: 70 %

   Period against temperature at the default code 128/128 at each corner,
   from the model (make model_temperature on a9921e8,
   doc/plot_model_temperature.py).

.. figure:: supply_tt.png
   :width: 60 %

   Trimmed period against supply at tt, 27 °C, from the trim bench on the
   extracted core in the CI run of 512f3a9 (doc/plot_supply.py).

.. figure:: model_trim.png
   :width: 70 %

   Period and one-LSB step over every code of each array, the other at
   128, from the model (make model_trim on a9921e8, doc/plot_model_trim.py).

.. figure:: startup_tt.png
   :width: 60 %

   First periods after a 10 µs supply ramp at tt, from the startup bench
   on the extracted core in the CI run of 512f3a9 (doc/plot_startup.py).
   The third period runs 15.7 ms against a steady 10.2 ms, and the row is
   listed in signoff/pending.

12. Open items
==============

The rows and parts that are not met or not built are listed in
signoff/pending with their best figures and reasons, and the attempts
behind each open row are in doc/design_notes.rst, section 7.
