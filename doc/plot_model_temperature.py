# ---------------------------------------------------------------------------
# plot_model_temperature.py  writes doc/model_temperature.png from the records
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.plot_records import CORNERS, caption, read_record


def main(folder, png):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    found = {}
    for corner in CORNERS:
        record = read_record(Path(folder) / f"model_temperature_{corner}.csv")
        if record is None:
            continue
        found[corner] = record
        temps = [float(row["temp_c"]) for row in record.rows]
        periods = [float(row["period_ms"]) for row in record.rows]
        axes.plot(temps, periods, marker="o", markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("period (ms)")
    axes.set_title("spantick_va at codes 128 and 128", fontsize=10)
    if found:
        axes.legend(fontsize=8)
    figure.text(0.01, 0.01, caption(found, "make model_temperature"), fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(png)
    return 0 if len(found) == len(CORNERS) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
