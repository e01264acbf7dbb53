# spantick

spantick is a 10 ms wake-up timer macro for an energy-harvesting sensor
node on IHP SG13G2. It runs from one 1.2 V supply (1.1 V to 1.3 V, 0 °C to
70 °C) and is designed for a supply current below 8 nA. A nine-stage
charging ring sets the period: one stage at a time charges its cap_cmim load
from a nanoampere charging current until an NMOS trip point, set against a
starving current, passes the token to the next stage. The charging current
is the sum of a PTAT and a CTAT current, each selected by an 8-bit
binary-weighted sg13_lv PMOS mirror array, so that the linear temperature
term of the period cancels after trim.

## 1. Block diagram

The macro contains the blocks below. trim_seq and the Verilog-A model are
not built yet, so the latches' load is held asserted and the select pins
act directly.

```
    ptat[7:0] ctat[7:0]
         |        |
    +----v--------v-----+  I_CH   +---------------------------+  tick  +--------+
    | bias              |-------->| ring: stage1 ... stage9   |------->| driver |--> tick
    |  ref_core (PTAT)  |  vbp    |  token control, no-token  |        +--------+
    |  ctat_gen (CTAT)  |-------->|  detector                 |
    |  trim_array x2    |         +---------------------------+
    +-------------------+               ^ por_b
           ^ load (held at vdd)     +---+---+
           +------------------------| por   |
                                    +-------+
```

## 2. Ports

The top level, spice/spantick.sp, has the following ports.

| Port      | Direction | Description                                      |
|-----------|-----------|--------------------------------------------------|
| vdd       | supply    | 1.1 V to 1.3 V                                   |
| vss       | ground    |                                                  |
| ptat[7:0] | input     | PTAT array select, static, binary                |
| ctat[7:0] | input     | CTAT array select, static, binary                |
| tick      | output    | high while stage 1 charges                       |

## 3. Results

RESULTS_TABLE

## 4. Use

The project needs the kit's tools on PATH (ngspice 45, xschem), the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with venv, and `signoff`, the
sign-off command of this design flow, which judges every figure against
the specification. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in
signoff/pending.

Two commands do all the set-up on a fresh machine:

| Command      | What it does                                                      |
|--------------|-------------------------------------------------------------------|
| `make main`  | builds the netlists and runs the whole circuit at tt (ring bench), printing the period and the supply current |
| `make check` | builds the Python environment and the netlists, runs the pytest cases and `signoff run signoff/spantick.toml`, and prints signoff/pending |

`.ci/run` installs the system packages and calls `make check`. One bench at
one corner runs with `make bench BENCH=ref_dc CORNER=ff_hot`.

## 5. Files

The sources are laid out as follows.

| Folder     | Contents                                                        |
|------------|-----------------------------------------------------------------|
| xschem/    | leaf cells (ref_core, ctat_gen, trim_latch, trim_bit, stage, por, driver) |
| spice/     | hand-written levels above them (trim_array, bias, ring, spantick) |
| benches/   | ngspice decks and the Python command benches (trim, startup)    |
| spantick/  | measurement code: raw-file reader, period and jitter extractors, trim search |
| tests/     | pytest cases, their generated inputs, and deliberate test bugs  |
| signoff/   | sign-off configuration, the locked limits and the pending list  |
| doc/       | design review table and design notes                            |
