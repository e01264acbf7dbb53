# ---------------------------------------------------------------------------
# ring_cost.py  accepted time points and CPU seconds of one ring period
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path


def last_figure(pattern, text):
    found = re.findall(pattern, text, re.M)
    return float(found[-1]) if found else None


def total_figure(pattern, text):
    found = re.findall(pattern, text, re.M)
    return sum(float(value) for value in found) if found else None


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    # every attempt of the deck prints its own statistics
    accepted = total_figure(r"^Accepted timepoints\s*=\s*([0-9]+)", log)
    seconds = total_figure(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    period = last_figure(r"^period_ms = ([0-9.eE+-]+)\s*$", log)
    simulated = last_figure(r"^sim_ms = ([0-9.eE+-]+)\s*$", log)
    missing = [name for name, value in (("accepted time points", accepted), ("analysis time", seconds),
                                        ("period_ms", period), ("sim_ms", simulated)) if value is None]
    if missing:
        print(f"ring_cost: run.log lacks {', '.join(missing)}", file=sys.stderr)
        sys.exit(1)
    if period <= 0 or simulated < period:
        print(f"ring_cost: {simulated} ms simulated for a period of {period} ms", file=sys.stderr)
        sys.exit(1)

    # the run covers the operating point and about 1.1 periods
    periods = simulated / period
    print(f"points_per_period = {accepted / periods:.0f}")
    print(f"cpu_s_per_period = {seconds / periods:.4g}")


if __name__ == "__main__":
    main()
