# ---------------------------------------------------------------------------
# plot_startup.py  writes doc/startup_tt.png from a startup bench run
# ---------------------------------------------------------------------------
"""Plot tick, por_b and cn over the first periods after the supply ramp.

    python doc/plot_startup.py RAW PNG "run name"

RAW is the waveform of the start-up run that gave the figure, for example
build/signoff/spantick/spec/startup/tt/startup/startup_retry2_data.raw.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spantick.raw import read_raw


def main(raw, png, run):
    data = read_raw(raw, ["v(tick)", "v(xtop.por_b)", "v(xtop.cn)"])
    time = data["time"] * 1e3

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    for axis, name, label in zip(axes, ["v(xtop.por_b)", "v(tick)", "v(xtop.cn)"],
                                 ["por_b (V)", "tick (V)", "cn (V)"]):
        axis.plot(time, data[name], color="black", linewidth=1)
        axis.set_ylabel(label)
    axes[-1].set_xlabel("time after the start of the 10 us supply ramp (ms)")
    axes[0].set_title(f"Start-up, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_startup.py RAW PNG 'run name'")
    main(*sys.argv[1:])
