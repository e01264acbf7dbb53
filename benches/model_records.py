# ---------------------------------------------------------------------------
# model_records.py  temperature and trim records of the period model
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spantick import bench
from spantick.model import parameters, va_period, va_sweep
from spantick.search import CODE_MAX, DEFAULT, ROOT, Corner

RECORDS = ROOT / "build/records"
TEMPS   = np.linspace(0.0, 70.0, 10)


def revision():
    """Commit of the run, marked when the worktree differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if commit.returncode != 0:
        return "unknown"
    return commit.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")


def write_csv(path, header, rows, corner, command):
    RECORDS.mkdir(parents=True, exist_ok=True)
    lines = [f"# {corner.name}, commit {REVISION}, {command}", ",".join(header)]
    lines += [",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", file=sys.stderr)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def temperature(corner):
    """Period at the default code at ten temperatures, each with its own unit currents and trip point."""
    table, _, _ = parameters(corner, TEMPS)
    rows = []
    for index, temp in enumerate(TEMPS):
        model = table[temp]
        period = va_period(model, *DEFAULT, corner.vdd, corner.workdir / f"model_{index}")
        rows.append((float(temp), period * 1e3, model.i_ptat_unit * 1e12, model.i_ctat_unit * 1e12,
                     model.i_leak * 1e12, model.c_l * 1e12, model.c_cn * 1e12, model.v_trip * 1e3,
                     model.t_hand * 1e6))
    write_csv(RECORDS / f"model_temperature_{corner.name}.csv",
              ["temp_c", "period_ms", "i_ptat_unit_pa", "i_ctat_unit_pa", "i_leak_pa", "c_l_pf", "c_cn_pf",
               "v_trip_mv", "t_hand_us"],
              rows, corner, "make model_temperature")
    periods = np.array([row[1] for row in rows])
    return {
        "period_0c_ms": periods[0],
        "period_70c_ms": periods[-1],
        "span_pct": 100 * (periods.max() - periods.min()) / periods.mean(),
    }


def trim(corner):
    """Period over every code of each array, the other array at its default."""
    table, _, _ = parameters(corner)
    model = table[corner.temp]
    figures = {}
    rows = []
    for array, pairs in (("ptat", [(code, DEFAULT[1]) for code in range(CODE_MAX + 1)]),
                         ("ctat", [(DEFAULT[0], code) for code in range(CODE_MAX + 1)])):
        periods = va_sweep(model, pairs, corner.vdd, corner.workdir / f"sweep_{array}")
        steps = np.concatenate([[np.nan], 100 * (periods[:-1] - periods[1:]) / periods[1:]])
        for code, (period, step) in enumerate(zip(periods, steps)):
            rows.append((array, code, period * 1e3, float(step)))
        figures[f"{array}_period_code0_ms"] = periods[0] * 1e3
        figures[f"{array}_period_code255_ms"] = periods[-1] * 1e3
        figures[f"{array}_step_max_pct"] = float(np.nanmax(steps))
        figures[f"{array}_step_min_pct"] = float(np.nanmin(steps))
    write_csv(RECORDS / f"model_trim_{corner.name}.csv", ["array", "code", "period_ms", "step_pct"],
              rows, corner, "make model_trim")
    return figures


if __name__ == "__main__":
    # taken before the runs, which the worktree may outlast
    REVISION = revision()
    records = {"temperature": temperature, "trim": trim}
    if len(sys.argv) != 2 or sys.argv[1] not in records:
        sys.exit(f"usage: model_records.py {' | '.join(records)}")
    bench.main(lambda: records[sys.argv[1]](Corner.from_environment()))
