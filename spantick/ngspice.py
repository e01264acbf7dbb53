# ---------------------------------------------------------------------------
# ngspice.py  batch ngspice runs and their logs
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

FAILURE_MARKS = (
    "Error",
    "error:",
    "Timestep too small",
    "simulation(s) aborted",
    # With -r, ngspice skips every .meas card and says only this.
    "No .measure possible",
)

# Last resort for a hung ngspice: runs are bounded by their own step counts.
HARD_KILL_SECONDS = 6 * 3600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINT_LINE = re.compile(rf"^\s*([A-Za-z_][\w.:#@()\[\]-]*)\s*=\s*({NUMBER})((?:\s+\w+\s*=\s*{NUMBER})*)\s*$")
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*\bfailed!?\s*$", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*Error: measure\s+(\S+)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Result:
    deck: Path
    log: str
    raw: Path | None
    values: dict = field(default_factory=dict)


def parse_prints(log):
    """Values of log lines of the form "name = number" (meas, print, echo).

    Trailing "at=", "targ=" and "trig=" pairs of a measure are ignored.
    """
    values = {}
    for line in log.splitlines():
        match = PRINT_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def node_shunt(log):
    """Capacitance (F) that ngspice's cshunt option adds to every node, 0 without it."""
    found = re.findall(r"Option cshunt: \d+ capacitors added with (\S+) F each", log)
    return float(found[-1]) if found else 0.0


def failures(log, may_fail=()):
    """Log lines that void a run, leaving out measures listed in may_fail."""
    allowed = {name.lower() for name in may_fail}
    found = []
    for line in log.splitlines():
        measure = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if measure and measure.group(1).lower() in allowed:
            continue
        if measure or any(mark in line for mark in FAILURE_MARKS):
            found.append(line.strip())
    return found


def run(deck_text, workdir, name, may_fail=(), tail=30):
    """Write NAME.sp in workdir and run ngspice -b -r NAME.raw on it.

    A deck with a .control block must write its raw file under another name,
    because ngspice truncates and deletes NAME.raw when the batch run itself
    produced no plot.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    raw = workdir / f"{name}.raw"
    raw.unlink(missing_ok=True)

    # one thread per run
    title, _, body = deck_text.partition("\n")
    deck.write_text(f"{title}\n.options num_threads=1\n{body}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    try:
        process = subprocess.run(["ngspice", "-b", "-r", raw.name, deck.name], cwd=workdir, env=environment,
                                 stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                 text=True, errors="replace", timeout=HARD_KILL_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice killed after {HARD_KILL_SECONDS} s") from error
    log = process.stdout
    (workdir / f"{name}.log").write_text(log)

    problems = failures(log, may_fail)
    if process.returncode != 0 or problems:
        reason = f"exit code {process.returncode}" if process.returncode != 0 else problems[0]
        last = "\n".join(log.splitlines()[-tail:])
        raise SimulationError(f"{deck}: {reason}\n--- log tail ---\n{last}")

    return Result(deck, log, raw if raw.is_file() else None, parse_prints(log))
