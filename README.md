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
CI run of commit 512f3a9 (`.ci/run` on a clean clone, 8 cores, about
5,300 s in all). That run ended with exit 2, because the
node_shunt_effect row at ss_cold was not yet listed in signoff/pending.
The ring, trim, model and ref_start figures are transistor runs on the
drawn core's extraction (the stages, por and driver as schematics), and
every whole-circuit run includes trim_seq's placed netlist. The model row
compares spantick_va with that extraction, the logic bench runs
trim_seq's RTL around the model, and logic_flow reads the placed netlist.
A dash marks a corner where the run stopped or gave no value. Every row at
each corner, with its source netlist, is in section 6 of the datasheet,
and every unmet row, with its reason, in signoff/pending.

The whole-circuit runs (ring, trim, model, handoff, recovery, zero_word,
startup, idle) and the stage ramp put 1 fF from every node to ground
(ngspice's cshunt) and run with trtol=1 and chgtol=1e-16, because without
it runs at ff_hot and at 70 °C stop at hand-offs. Their periods, codes and
supply currents hold with that setting. The model bench shows what it
moves the period by at the default code: 0.090 % at tt, 0.199 % at
ss_cold and 0.067 % at ff_hot (node_shunt_effect, listed at ss_cold).

| Figure                                        | tt     | ss_cold | ff_hot | Limit       | Bench       |
|-----------------------------------------------|--------|---------|--------|-------------|-------------|
| Period at the default code 128/128 (ms)       | 9.739  | 8.531   | 6.471  | 5 to 20     | ring        |
| Period after trim, 27 C, 1.2 V (ms)           | 9.995  | -       | 9.990  | 9.9 to 10.1 | trim        |
| Trimmed codes PTAT / CTAT                     | 139/115 | -      | 71/184 |             | trim        |
| Period over 0 C to 70 C after trim (%)        | 2.22   | -       | 18.3   | 4           | trim        |
| Period from 1.1 V to 1.3 V (%)                | 0.072  |         |        | 2 (tt)      | trim        |
| Supply current after trim, with trim_seq (nA) | 6.19   |         | 16.4   | 8 (tt)      | trim        |
| Largest one-LSB step (%)                      | 0.63   | -       | 0.81   | 1.5         | trim        |
| Code headroom (%)                             | 83.5   | -       | 38.6   | 24          | trim        |
| Model period against the transistors (%)      | 0.55   | 0.64    | 1.43   | 3           | model       |
| Period change, 1 fF more on every node (%)    | 0.090  | 0.199   | 0.067  | 0.1         | model       |
| Reference settling after a 10 us ramp (ms)    | 2.02   | 24.8    | 1.36   | 5           | ref_start   |
| Logic bench failures                          | 0      |         |        | 0           | logic_bench |
| Unknown outputs after reset                   | 0      |         |        | 0           | logic_reset |
| trim_seq violations, setup / hold slack (ns)  | 0, 599.2 / 0.036 |  |     | 0, 0 / 0    | logic_flow  |
| trim_seq leakage, every placed instance (nA)  | 0.78   |         |        | 1.3         | logic_flow  |

The trimmed codes are those that the trim search found on the simulated
circuit. The codes of a part come from the trim procedure of section 7 of
the datasheet, and the published codes must not be loaded in their place.

The zero-word run (pins at zero for two periods after por, then the word
155/115) read no failed check at any corner. At tt the first period under
the new word ran 8.88 ms and the later ones 9.45 ms (code_settling in
signoff/pending). The startup bench gave no value in that run. At tt it
found three rising edges of tick after the supply ramp, because tick is
already high when the ramp ends, and its count now starts there
(1d68b16). With that count the bench reads 53.9 % on the third period at
tt (limit 10 %, `signoff sim signoff/spantick.toml startup --corner tt`
on 1d68b16). At ff_hot the start-up run stopped at a
hand-off, and at ss_cold the trim search needs codes beyond 255 (design
note 7.1).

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

The figure below shows tick and the charging node over one period at tt, from the last ring run of the trim search (codes 139/115) in the CI run of commit 512f3a9, on the extracted bias core with 1 fF on every node (generated by doc/plot_ring.py).

![tick and cn at tt](doc/ring_tt.png)

The bias core as drawn (134,532 µm² of layout, `signoff run signoff/spantick_bias.toml`
on the merge of the layout branch, rendered by layout/plot.py):

![bias core layout](doc/bias_layout.png)
