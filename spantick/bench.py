# ---------------------------------------------------------------------------
# bench.py  entry point for command benches
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from .ngspice import SimulationError
from .period import MeasurementError
from .raw import RawFileError


def workdir():
    return Path(os.environ.get("SIGNOFF_DIR", "build/bench"))


def includes():
    """Include lines for the corner header and the leaf netlists."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise SimulationError(f"{variable} is not set (run the bench through signoff)")
        lines.append(f'.include "{os.environ[variable]}"')
    return "\n".join(lines) + "\n"


def main(measure, errors=()):
    """Print the figures of measure() as "name = value", exit 1 on a failure.

    errors adds the exception types of a bench's own tools to those caught.
    """
    try:
        figures = measure()
    except (SimulationError, MeasurementError, RawFileError, *errors) as error:
        print(f"{type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.exit(0)
