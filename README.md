# spantick

spantick is a 10 ms wake-up timer macro for an energy-harvesting sensor
node on IHP SG13G2. It runs from one 1.2 V supply (1.1 V to 1.3 V, 0 °C to
70 °C) and is designed for a supply current below 8 nA. A nine-stage
charging ring sets the period: one stage at a time charges its cap_cmim load
from a nanoampere charging current until an NMOS trip point, set against a
starving current, passes the token to the next stage. The charging current
is the sum of a PTAT and a CTAT current, each selected by an 8-bit
binary-weighted mirror array of thick-oxide PMOS units, each bit switched
at its drain, so that the linear temperature term of the period cancels
after trim.

## 1. Block diagram

The macro contains the blocks below. Its datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

```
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
```

trim_seq (rtl/trim_seq.sv) loads a word into the trim latches at each
start of stage 1, never a word with either code below 64, and keeps the
power-on default 128/128 for the first period. Its netlist, placed by the
kit's stock OpenROAD flow (`make logic`), is part of every whole-circuit
run. spantick_va (va/spantick_va.va) is the period model, compiled by
OpenVAF (`make model`).

## 2. Ports

The top level, spice/spantick.sp, has the following ports.

| Port      | Direction | Description                                      |
|-----------|-----------|--------------------------------------------------|
| vdd       | supply    | 1.1 V to 1.3 V                                   |
| vss       | ground    |                                                  |
| ptat[7:0] | input     | PTAT array select, binary, static through stage 1 |
| ctat[7:0] | input     | CTAT array select, binary, static through stage 1 |
| tick      | output    | high while stage 1 charges                       |
| ready     | output    | high once a word loaded by trim_seq is in use    |

## 3. Results

The figures below were taken by `signoff run signoff/spantick.toml` in the
CI run of commit b602468 (`.ci/run` on a clean clone, 8 cores, 1,461 s in
all, exit 0). Every bench that instantiates bias simulates the drawn
core's extraction, marked "extracted". The stages, por and driver are
schematics in every run. The benches marked "schematic" run on the
schematics of the core's leaf cells (design note 6.6). Every row of the
specification and of the design review is listed in signoff/spantick.toml,
and every unmet row, with its reason, in signoff/pending. A dash marks a
corner where the run stopped and gave no value.

| Figure                                       | tt      | ss_cold | ff_hot  | Limit         | Bench        | Core      |
|----------------------------------------------|---------|---------|---------|---------------|--------------|-----------|
| Period at the default code 128/128 (ms)      | 10.26   | -       | 6.83    | 5 to 20       | ring         | extracted |
| Period after trim, 27 C, 1.2 V (ms)          | 10.02   | -       | 9.99    | 9.9 to 10.1   | trim         | extracted |
| Trimmed codes PTAT / CTAT                    | 155/115 | -       | 109/126 |               | trim         | extracted |
| Period over 0 C to 70 C (%)                  | 3.90    | -       | 23.3    | 4             | trim         | extracted |
| Period from 1.1 V to 1.3 V (%)               | 0.45    |         |         | 2 (tt)        | trim         | extracted |
| Supply current after trim (nA)               | 6.71    |         | 13.1    | 8 (tt)        | trim         | extracted |
| Largest one-LSB step (%)                     | 0.60    | -       | 0.76    | 1.5           | trim         | extracted |
| Code headroom (%)                            | 64.5    | -       | 102.4   | 24            | trim         | extracted |
| Third period after a 10 us ramp (%)          | 40.7 (with cshunt) | - | -     | 10            | startup      | extracted |
| Untrimmed period sigma over mean, 30 samples | 0.085   |         |         | 0.08 (tt)     | mismatch     | extracted |
| Reference loop return ratio                  | 0.69    | 0.66    | 0.71    | 0.9           | ref_loop     | schematic |
| Reference settling after a 10 us ramp (ms)   | 2.02    | 24.8    | 1.36    | 5             | ref_start    | extracted |
| Reference settling after a 100 ms ramp (ms)  | 0       | never   | 0       | 5             | ref_slow     | extracted |
| Reference from the zero-current state (ms)   | 13.1    | never   | 1.29    | 5             | ref_zero     | extracted |
| Start-up drive over zero-state leakage, worst of 30 | 22,637 | 159,721 | 2,055 | 10      | start_margin | schematic |
| Reference settling, worst of 30 samples (ms) | 2.53    |         |         | 5 (tt)        | ref_start    | extracted |
| Reference current span, 1.1 V to 1.3 V (%)   | 0.04    | 0.02    | 0.43    | 0.6           | ref_dc       | extracted |
| CTAT current span, 1.1 V to 1.3 V (%)        | 0.12    | 0.06    | 0.74    | 0.3           | ref_dc       | extracted |
| Start-up residual current (pA)               |         |         | 0.11    | 2             | ref_dc       | extracted |
| Array output at code 0 (LSB)                 |         |         | 0.028   | 0.1           | array        | schematic |
| Unit V_SD at full code (mV)                  | 840     | 586     | 1,060   | 100           | array        | schematic |
| Carry step, mean plus 3 sigma of 30 (%)      | 0.94    |         |         | 1.5           | carry        | schematic |
| Charge of a code change 127 to 128 (fC)      | 59.3    |         |         | 100           | code_charge  | schematic |
| Hold switch off current at V_TRIP (pA)       |         |         | 0.13    | 5             | hold_leak    | extracted |
| Hand-offs over three periods, token outputs  | 27      | -       | 27      | 27            | handoff      | extracted |
| Two-token recovery (periods)                 | 0.25    | -       | 0.29    | 1             | recovery     | extracted |
| Accepted time points of one ring period      | 3,100   | -       | 2,883   | 1,500         | ring         | extracted |
| Effective trip point (mV)                    | 333     | 414     | 320     | recorded      | stage_ramp   | extracted |

The settling times are taken against the running current of a separate
operating point, and 0 ms means that the reference was within 5 % before
the supply was full. The startup figure comes from a run with 50 fF on
every node and is not judged as met. The charging node of the drawn core
carries 374 fF and 394 fF of wiring on the drains of the two largest bits,
so the code-change charge on the drawn core is estimated at about 0.32 pC,
against the 59.3 fC of the schematic array (design note 6.10). At ss_cold
the whole-circuit runs still stop with "timestep too small" at a hand-off,
where a NAND latch flips within one time step (design note 3.23). The trim
search stops at ss_cold because the CTAT unit needs codes beyond 255 there,
and at ff_hot it finds codes but misses the temperature row (design notes
4.6, 4.7 and 7.1).

The drawn bias core is judged by signoff/spantick_bias.toml on its
extraction in the same CI run: DRC 0 errors, LVS match, the layout fault
caught, and the reference settled 2.02 ms after a 10 us ramp at tt,
1.36 ms at ff_hot and 24.8 ms at ss_cold, against a limit of 5 ms.

## 4. Use

The project needs the kit's tools on PATH (ngspice 45 with d_cosim,
xschem, Magic, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD and
OpenSTA), the kit's stock OpenROAD flow under `$FLOW_HOME`, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3.11 with venv, and `signoff`, the
sign-off command of this design flow, which judges every figure against
the specification. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in
signoff/pending.

Sign-off has two configurations. signoff/spantick.toml (kind models)
holds every row of the specification for the whole circuit and the
project's own rows from its design review. signoff/spantick_bias.toml
(kind analog) holds the drawn bias core: DRC in the kit's KLayout deck,
LVS, and its start-up row on the extracted netlist at every corner. The
layout is drawn by layout/bias.tcl (`make layout`), and the benches use
Magic's extraction with the parallel units of each bit merged
(`make extracted`, spantick/merge.py). The whole-circuit configuration
simulates the same extraction wherever a bench instantiates bias, so the
trim bench, and with it the temperature row, runs on the drawn core and
prints bias_extracted = 1. The block benches that break the reference's
loops at pins that the core joins, or that read its devices by name
(ref_loop, start_margin, line_slope), and the array benches (array, carry,
code_charge) stay on the schematics of those leaf cells.

Two commands do all the set-up on a fresh machine:

| Command      | What it does                                                      |
|--------------|-------------------------------------------------------------------|
| `make main`  | builds the netlists and runs the whole circuit at tt (ring bench), printing the period and the supply current |
| `make check` | builds the Python environment and the netlists, runs the pytest cases and `signoff run` on both configurations, and prints signoff/pending |
| `make crossings`, `make supply_step` | records outside CI: block benches at the crossings of the ranges, and the whole circuit through a 1 µs supply step (signoff/records.toml) |
| `make logic`, `make model` | the placed trim_seq and its SPICE netlist, and the compiled model |
| `make model_temperature`, `make model_trim` | records outside CI: the Verilog-A period model alone over 0 °C to 70 °C and over every code of each array at each corner, with its parameters from the block benches (signoff/model_records.toml, design note 10) |

`.ci/run` installs the system packages and calls `make check`. One bench at
one corner runs with `make bench BENCH=ref_dc CORNER=ff_hot`.

## 5. Files

The sources are laid out as follows.

| Folder     | Contents                                                        |
|------------|-----------------------------------------------------------------|
| xschem/    | leaf cells (ref_core, ctat_gen, trim_latch, trim_bit, stage, por, driver) |
| spice/     | hand-written levels above them (trim_array, bias, ring, spantick) |
| rtl/       | trim_seq in SystemVerilog                                       |
| va/        | Verilog-A period model spantick_va, compiled by OpenVAF (`make model`) |
| flow/      | design files of trim_seq for the stock OpenROAD flow            |
| layout/    | Magic script of the bias core, its EXTBlock fix and its plot      |
| benches/   | ngspice decks and the Python command benches (trim, startup)    |
| spantick/  | measurement code: raw-file reader, period and jitter extractors, trim search, merge of extracted devices |
| tests/     | pytest cases, their generated inputs, and deliberate test bugs  |
| signoff/   | sign-off configurations, the locked limits and the pending list |
| doc/       | datasheet, design review table, design notes and plot generators |

The figure below shows tick and the charging node over one period at tt, from the last ring run of the trim search in the CI run of commit 9c9f4bf, on the schematic of the bias core before the extraction replaced it (generated by doc/plot_ring.py).

![tick and cn at tt](doc/ring_tt.png)

The bias core as drawn (134,532 µm² of layout, `signoff run signoff/spantick_bias.toml`
on the merge of the layout branch, rendered by layout/plot.py):

![bias core layout](doc/bias_layout.png)
