# ---------------------------------------------------------------------------
# plot_trimmed_temperature.py  writes doc/trimmed_temperature.png
# ---------------------------------------------------------------------------
"""Plot the trimmed period at 0 C, 27 C and 70 C from the trim bench.

    python doc/plot_trimmed_temperature.py TRIM_FOLDER PNG "run name"

TRIM_FOLDER is the trim bench's folder of one signoff run, for example
build/signoff/spantick/spec/trim. Each corner whose run printed the three
periods is drawn, and a corner without them is named in the legend.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
NAMES = {0: "period_0c_ms", 27: "period_ms", 70: "period_70c_ms"}


def figures(log):
    values = {}
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def main(folder, png, run):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    drawn = 0
    for corner in CORNERS:
        logs = sorted(Path(folder).glob(f"{corner}*/command.log"))
        values = figures(logs[0]) if logs else {}
        if all(name in values for name in NAMES.values()):
            temps = sorted(NAMES)
            axis.plot(temps, [values[NAMES[temp]] for temp in temps], marker="o", linewidth=1,
                      label=f"{corner}, codes {values.get('ptat_code', 0):.0f}/{values.get('ctat_code', 0):.0f}")
            drawn += 1
        else:
            axis.plot([], [], " ", label=f"{corner}: no trimmed value")
    if drawn == 0:
        raise SystemExit(f"no corner in {folder} printed the three trimmed periods")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("period (ms)")
    axis.set_title(f"Trimmed period against temperature, {run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_trimmed_temperature.py TRIM_FOLDER PNG 'run name'")
    main(*sys.argv[1:])
