# ---------------------------------------------------------------------------
# logic_stage1_change.py  zero word arriving while stage 1 charges
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import logic_bench as logic
from spantick import bench
from spantick.ngspice import SimulationError, run
from spantick.period import MeasurementError, crossings
from spantick.raw import read_raw

# zero word this long after the start of stage 1 that loads SLOWER
INSIDE = 0.3e-3


def measure():
    workdir = bench.workdir()
    logic.compile_rtl(workdir)
    reference, first = logic.reference_periods(workdir, [logic.FASTER, logic.SLOWER])

    # FASTER loads at the first start, SLOWER at the second
    loaded = logic.RELEASE + first + reference[logic.FASTER]
    changes = [(0.0, logic.FASTER),
               (loaded - 0.5 * reference[logic.FASTER], logic.SLOWER),
               (loaded + INSIDE, logic.ZERO)]
    stop = loaded + 4 * reference[logic.SLOWER]
    result = run(logic.bench_deck(changes, stop), workdir, "stage1_change")
    if result.raw is None:
        raise SimulationError(f"{result.deck}: no raw file")

    data = read_raw(result.raw, ["v(por_b)", "v(tick)", "v(load)"])
    time, half = data["time"], logic.supply() / 2
    release = logic.release_time(time, data["v(por_b)"])
    starts = crossings(time, data["v(tick)"], half, "rising")
    starts = starts[starts > release]
    if len(starts) < 3:
        raise MeasurementError(f"{len(starts)} rising tick edges after por_b, need 3")
    closed = crossings(time, data["v(load)"], half, "falling")
    closed = closed[(closed > starts[1]) & (closed < starts[2])]
    if len(closed) != 1:
        raise MeasurementError(f"load falls {len(closed)} times in the period that loads SLOWER, need 1")

    period = starts[2] - starts[1]
    return {
        "change_after_start_us": (changes[2][0] - starts[1]) * 1e6,
        "load_closed_after_start_us": (closed[0] - starts[1]) * 1e6,
        "period_ms": period * 1e3,
        "slower_period_ms": reference[logic.SLOWER] * 1e3,
        "period_error_pct": 100 * (period / reference[logic.SLOWER] - 1),
    }


if __name__ == "__main__":
    bench.main(measure)
