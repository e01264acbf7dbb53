# ---------------------------------------------------------------------------
# plot_ring.py  writes doc/ring_tt.png from a ring run
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spantick.raw import read_raw


def main(raw, png):
    data = read_raw(raw, ["v(tick)", "v(xtop.cn)"])
    time = data["time"] * 1e3

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    top.plot(time, data["v(tick)"], color="black", linewidth=1)
    top.set_ylabel("tick (V)")
    bottom.plot(time, data["v(xtop.cn)"], color="black", linewidth=1)
    bottom.set_ylabel("cn (V)")
    bottom.set_xlabel("time (ms)")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
