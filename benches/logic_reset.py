# ---------------------------------------------------------------------------
# logic_reset.py  reset test of trim_seq in Icarus
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spantick import bench

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "trim_seq.sv", ROOT / "tests" / "logic" / "trim_seq_reset_tb.sv"]


class ResetTestError(Exception):
    pass


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"{command[0]} failed:\n{(result.stdout + result.stderr)[-2000:]}")
    return result.stdout


def figure(name, text):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ResetTestError(f"the testbench printed {len(values)} values of {name}")
    return int(values[0])


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trim_seq_reset_tb.vvp"

    # The RTL sets no time unit, and the testbench's 1 ns applies to it.
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)],
        folder / "compile.log")
    output = run(["vvp", "-n", str(image)], folder / "run.log")
    if "$finish called" not in output:
        raise ResetTestError("the testbench did not reach its end")

    samples = figure("samples", output)
    if samples == 0:
        raise ResetTestError("the testbench read no output")
    return {"unknown_outputs": figure("unknown_outputs", output), "samples": samples}


if __name__ == "__main__":
    bench.main(measure, errors=(ResetTestError, OSError))
