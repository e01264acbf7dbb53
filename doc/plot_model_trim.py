# ---------------------------------------------------------------------------
# plot_model_trim.py  writes doc/model_trim.png from the records
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.plot_records import CORNERS, caption, read_record


def main(folder, png):
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(7, 4.8), dpi=100)
    found = {}
    for corner in CORNERS:
        record = read_record(Path(folder) / f"model_trim_{corner}.csv")
        if record is None:
            continue
        found[corner] = record
        for column, array in enumerate(("ptat", "ctat")):
            rows = [row for row in record.rows if row["array"] == array]
            codes = [int(row["code"]) for row in rows]
            axes[0, column].plot(codes, [float(row["period_ms"]) for row in rows], linewidth=1, label=corner)
            axes[1, column].plot(codes[1:], [float(row["step_pct"]) for row in rows[1:]], linewidth=1, label=corner)
    for column, (array, other) in enumerate((("PTAT", "CTAT"), ("CTAT", "PTAT"))):
        axes[0, column].set_title(f"{array} code, {other} at 128", fontsize=10)
        for row in (0, 1):
            axis = axes[row, column]
            axis.set_yscale("log")
            axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
            axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
            axis.yaxis.set_minor_formatter(ticker.NullFormatter())
        axes[1, column].set_xlabel("code")
    axes[0, 0].set_ylabel("period (ms)")
    axes[1, 0].set_ylabel("one-LSB step (%)")
    if found:
        axes[0, 0].legend(fontsize=8)
    figure.text(0.01, 0.01, caption(found, "make model_trim"), fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png)
    return 0 if len(found) == len(CORNERS) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
