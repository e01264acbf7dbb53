# ---------------------------------------------------------------------------
# plot_supply.py  writes doc/supply_tt.png from a trim bench run
# ---------------------------------------------------------------------------
"""Plot the trimmed period at 1.1 V, 1.2 V and 1.3 V from the trim bench.

    python doc/plot_supply.py COMMAND_LOG PNG "run name"

COMMAND_LOG is the trim bench's output at tt, for example
build/signoff/spantick/spec/trim/tt_temp_27_vdd_1.2/command.log.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

NAMES = {1.1: "period_1v1_ms", 1.2: "period_ms", 1.3: "period_1v3_ms"}


def figures(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in NAMES.values() if name not in values]
    if missing:
        raise SystemExit(f"{log} prints no {', '.join(missing)}")
    return values


def main(log, png, run):
    values = figures(log)
    supplies = sorted(NAMES)
    periods = [values[NAMES[supply]] for supply in supplies]

    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(supplies, periods, color="black", marker="o", linewidth=1)
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("period (ms)")
    axis.set_title(f"Trimmed period against supply, tt, 27 C, {run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_supply.py COMMAND_LOG PNG 'run name'")
    main(*sys.argv[1:])
