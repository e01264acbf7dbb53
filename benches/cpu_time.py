# ---------------------------------------------------------------------------
# cpu_time.py  CPU seconds of one ring period
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    analysis = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    period = re.findall(r"^period_ms = ([0-9.eE+-]+)", log, re.M)
    simulated = re.findall(r"^sim_ms = ([0-9.eE+-]+)", log, re.M)
    if not (analysis and period and simulated):
        print("cpu_time: run.log lacks the analysis time, period_ms or sim_ms", file=sys.stderr)
        sys.exit(1)

    seconds = float(analysis[-1])
    periods = float(simulated[-1]) / float(period[-1])
    print(f"cpu_s_per_period = {seconds / periods:.4g}")


if __name__ == "__main__":
    main()
