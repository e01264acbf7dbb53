# ---------------------------------------------------------------------------
# logic_bench.py  trim_seq in Icarus around the spantick_va model
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from spantick import bench
from spantick.logic import DEFAULT_CODE, Edges, codes_in_use, judge
from spantick.ngspice import SimulationError, run
from spantick.period import MeasurementError, crossings
from spantick.raw import read_raw

# ---------------------------------------------------------------------------
# Words and timing
# ---------------------------------------------------------------------------

# Both codes of FASTER lie above the default and both of SLOWER below it, so
# the direction of every period change holds whatever the two unit currents.
FASTER   = (200, 180)
SLOWER   = (96, 112)
ZERO     = (0, 0)
PTAT_LOW = (63, 200)
CTAT_LOW = (200, 63)

# Word on the pins at each start of stage 1 after por_b, changed in the
# middle of the period before it. The zero word comes while ready is already
# low, so a sequencer whose latches stay open outside stage 1 cannot latch a
# zero code that stops the ring, and the bench still gives a count.
SCHEDULE = [FASTER, PTAT_LOW, ZERO, CTAT_LOW, SLOWER, FASTER]

RELEASE      = 100e-6     # por_b rises
POR_EDGE     = 1e-6
PIN_EDGE     = 100e-9
R_SOURCE     = 10e3       # host output resistance of every pin
C_PIN        = 20e-15
LOAD_EDGE    = 0.5e-9     # a standard-cell output into the latches
WINDOW       = 10e-6      # load and ready follow a tick edge within this
TOLERANCE    = 0.01       # period against the model's own at that code
MAX_STEP     = 2e-6
REFERENCE_MS = 60.0

RTL = [ROOT / "benches" / "trim_seq_cosim.sv", ROOT / "rtl" / "trim_seq.sv"]

PINS = [f"ptat{bit}" for bit in range(8)] + [f"ctat{bit}" for bit in range(8)]
PORTS = " ".join(PINS)


def bits(word):
    ptat, ctat = word
    return [(ptat >> bit) & 1 for bit in range(8)] + [(ctat >> bit) & 1 for bit in range(8)]


def header(title):
    if not os.environ.get("SIGNOFF_HEADER"):
        raise SimulationError("SIGNOFF_HEADER is not set (run the bench through signoff)")
    return f'{title}\n.include "{os.environ["SIGNOFF_HEADER"]}"\n'


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


# ---------------------------------------------------------------------------
# Reference periods of the model alone
# ---------------------------------------------------------------------------

def reference_deck(words):
    """One model at the default code with load low, one per word with load high."""
    lines = [header("spantick_va periods at the bench's codes"),
             ".model spantick_typ spantick_va",
             "vdd vdd 0 {vdd}",
             f"vpor por_b 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + POR_EDGE:g} {{vdd}})",
             f"vload load 0 pwl(0 0 {RELEASE + 10e-6:g} 0 {RELEASE + 11e-6:g} {{vdd}})",
             "vlow low 0 0",
             f"ndefault vdd 0 {' '.join(['low'] * 16)} low por_b tick_default spantick_typ"]
    for index, word in enumerate(words):
        nets = []
        for pin, level in zip(PINS, bits(word)):
            nets.append(f"w{index}_{pin}")
            lines.append(f"vw{index}_{pin} w{index}_{pin} 0 {'{vdd}' if level else 0}")
        lines.append(f"nword{index} vdd 0 {' '.join(nets)} load por_b tick_{index} spantick_typ")
    saves = " ".join(["v(por_b)", "v(tick_default)"] + [f"v(tick_{index})" for index in range(len(words))])
    lines += [f".save {saves}", f".tran 1u {REFERENCE_MS}m 0 {MAX_STEP:g}", ".end"]
    return "\n".join(lines) + "\n"


def release_time(time, por_b):
    found = crossings(time, por_b, supply() / 2, "rising")
    if len(found) != 1:
        raise MeasurementError(f"por_b rises {len(found)} times, expected once")
    return found[0]


def reference_periods(workdir, words):
    """Steady period at each code, and the time from por_b to the first stage-1 start.

    The first period after por_b runs longer than the steady one, because
    por_b discharges the charging node too.
    """
    result = run(reference_deck(words), workdir, "reference")
    if result.raw is None:
        raise SimulationError(f"{result.deck}: no raw file")
    names = ["v(tick_default)"] + [f"v(tick_{index})" for index in range(len(words))]
    data = read_raw(result.raw, ["v(por_b)"] + names)
    release = release_time(data["time"], data["v(por_b)"])
    found = {}
    for code, name in zip([DEFAULT_CODE] + list(words), names):
        edges = crossings(data["time"], data[name], supply() / 2, "rising")
        edges = edges[edges > release]
        if len(edges) < 3:
            raise MeasurementError(f"{name}: {len(edges)} rising edges in {REFERENCE_MS:g} ms, need 3")
        found[code] = float(np.mean(np.diff(edges)))
        if code == DEFAULT_CODE:
            first = edges[0] - release
    return found, first


# ---------------------------------------------------------------------------
# Bench around trim_seq
# ---------------------------------------------------------------------------

def compile_rtl(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", "trim_seq.vvp"] + [str(path) for path in RTL]
    process = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
    (workdir / "iverilog.log").write_text(process.stdout)
    if process.returncode != 0 or not (workdir / "trim_seq.vvp").is_file():
        raise SimulationError(f"iverilog exit code {process.returncode}:\n{process.stdout}")


def pin_sources(changes):
    """PWL sources of the word pins, each behind R_SOURCE.

    changes holds (time, word) pairs, the first at time 0.
    """
    lines = []
    for index, pin in enumerate(PINS):
        points = [f"0 {'{vdd}' if bits(changes[0][1])[index] else 0}"]
        for (_, old), (time, new) in zip(changes, changes[1:]):
            before, after = bits(old)[index], bits(new)[index]
            points.append(f"{time:.9g} {'{vdd}' if before else 0}")
            points.append(f"{time + PIN_EDGE:.9g} {'{vdd}' if after else 0}")
        lines.append(f"v{pin} {pin}_host 0 pwl({' '.join(points)})")
        lines.append(f"r{pin} {pin}_host {pin} {R_SOURCE:g}")
        lines.append(f"c{pin} {pin} 0 {C_PIN:g}")
    return "\n".join(lines)


def bench_deck(changes, stop):
    digital_pins = " ".join([f"d_{pin}" for pin in PINS[7::-1]] + [f"d_{pin}" for pin in PINS[:7:-1]])
    analog_pins = " ".join(PINS[7::-1] + PINS[:7:-1])
    return f"""{header("trim_seq in Icarus around the spantick_va model")}
.model spantick_typ spantick_va
vdd vdd 0 {{vdd}}

* host
vpor por_host 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + POR_EDGE:g} {{vdd}})
rpor por_host por_b {R_SOURCE:g}
cpor por_b 0 {C_PIN:g}
{pin_sources(changes)}

* model
nmodel vdd 0 {PORTS} load por_b tick spantick_typ

* trim_seq through the bridges
* The inputs switch at one threshold, so a slow edge never reaches Icarus as
* x. Bridges and d_cosim keep their 1 ns delays, given here for the record.
aread [por_b tick {analog_pins}] [d_por_b d_tick {digital_pins}] reader
.model reader adc_bridge in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=1n fall_delay=1n
asequencer [d_por_b d_tick {digital_pins}] [d_load d_ready] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["trim_seq.vvp"] delay=1n
adrive [d_load d_ready] [load ready] driver
.model driver dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd / 2}}
+ t_rise={LOAD_EDGE:g} t_fall={LOAD_EDGE:g}

.save v(por_b) v(tick) v(load) v(ready)
.tran 1u {stop:.9g} 0 {MAX_STEP:g}
.end
"""


def schedule_changes(reference, first):
    """Pin changes in the middle of each period, and the end of the run.

    The run goes on for two of the slowest periods after the last predicted
    stage-1 start, so that a sequencer that moves the periods still gives
    every edge that the checks need.
    """
    codes = codes_in_use(SCHEDULE)
    starts = RELEASE + np.cumsum([first] + [reference[code] for code in codes[1:]])
    changes = [(0.0, SCHEDULE[0])]
    for index, word in enumerate(SCHEDULE[1:]):
        changes.append((starts[index] + 0.5 * reference[codes[index + 1]], word))
    return changes, starts[-1] + 2 * max(reference.values())


def measure():
    workdir = bench.workdir()
    compile_rtl(workdir)
    reference, first = reference_periods(workdir, [FASTER, SLOWER])

    changes, stop = schedule_changes(reference, first)
    result = run(bench_deck(changes, stop), workdir, "logic_bench")
    if result.raw is None:
        raise SimulationError(f"{result.deck}: no raw file")
    data = read_raw(result.raw, ["v(por_b)", "v(tick)", "v(load)", "v(ready)"])
    time, vdd = data["time"], supply()

    release = release_time(time, data["v(por_b)"])

    def ready_level(moment):
        level = np.interp(moment, time, data["v(ready)"]) / vdd
        return True if level > 0.9 else False if level < 0.1 else None

    verdict = judge(release, *(Edges.of(time, data[name], vdd / 2) for name in ("v(tick)", "v(load)", "v(ready)")),
                    ready_level, changes, len(SCHEDULE), reference, first, WINDOW, TOLERANCE)
    for line in verdict.tally.failed:
        print(f"failed: {line}", file=sys.stderr)

    return {
        "failures": verdict.tally.failures,
        "checks": verdict.tally.checks,
        "loads": verdict.loads,
        "period_error_pct": verdict.period_error_pct,
        "load_delay_us": verdict.load_delay * 1e6,
        "first_period_ms": first * 1e3,
        "default_period_ms": reference[DEFAULT_CODE] * 1e3,
        "faster_period_ms": reference[FASTER] * 1e3,
        "slower_period_ms": reference[SLOWER] * 1e3,
    }


if __name__ == "__main__":
    bench.main(measure)
