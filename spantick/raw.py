# ---------------------------------------------------------------------------
# raw.py  ngspice raw files read through spicelib
# ---------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(RuntimeError):
    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = Path(path)
        self.problem = problem


# ---------------------------------------------------------------------------
# Structure check
# ---------------------------------------------------------------------------

def _plots(path, data):
    """Return (offset, is_ascii) of every plot after checking its size.

    spicelib rejects a short binary block, but it accepts a cut ascii value,
    trailing bytes after the last plot and NaN, and it never returns on an
    ascii file with text after a plot.
    """
    plots = []
    position = 0
    while data[position:].strip():
        start = position
        number = len(plots) + 1
        header = {}
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise RawFileError(path, f"plot {number} has no Binary: or Values: line (garbled or truncated header)")
            line = data[position:end].decode("latin-1").strip()
            position = end + 1
            if line in ("Binary:", "Values:"):
                break
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()

        try:
            variables = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError):
            raise RawFileError(path, f"plot {number} header has no readable No. Variables / No. Points") from None
        if variables < 1 or points < 1:
            raise RawFileError(path, f"plot {number} header gives {variables} variables and {points} points")
        values = variables * points

        if line == "Binary:":
            size = values * (16 if "complex" in header.get("flags", "") else 8)
            if position + size > len(data):
                whole = (len(data) - position) * points // size
                raise RawFileError(path, f"truncated, plot {number} holds {whole} whole points of {points} "
                                         f"({len(data) - position} of {size} data bytes)")
            position += size
        else:
            count = 0
            while count < values:
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(path, f"truncated, plot {number} holds {count // variables} whole points "
                                             f"of {points}")
                if data[position:end].strip():
                    count += 1
                position = end + 1

        plots.append((start, line == "Values:"))
    return plots


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def _spicelib_read(path, data, plots):
    if len(plots) > 1 and any(is_ascii for _, is_ascii in plots):
        # spicelib 1.6.4 loops forever when an ascii plot is followed by
        # more text, so read a copy with a blank line between the plots.
        pieces = [data[start:end] for (start, _), (end, _) in zip(plots, plots[1:] + [(len(data), False)])]
        handle, copy = tempfile.mkstemp(suffix=".raw")
        try:
            with os.fdopen(handle, "wb") as stream:
                stream.write(b"\n".join(pieces))
            return RawRead(copy, traces_to_read="*", dialect="ngspice", verbose=False)
        finally:
            os.unlink(copy)
    return RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)


def read_raw(path, names=None, plotname=None):
    """Read traces of one plot of an ngspice raw file into numpy arrays.

    The plot is the first whose Plotname contains plotname, or else the last
    plot with a time or frequency axis.  The axis ("time" or "frequency") is
    always returned, frequency as a real array.  Names are matched without
    regard to case and keep the spelling asked for.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(path, "file not found")
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(path, "file is empty")

    plots = _plots(path, data)
    try:
        raw = _spicelib_read(path, data, plots)
    except Exception as error:
        raise RawFileError(path, f"spicelib cannot read it ({type(error).__name__}: {error})") from error

    # plot choice
    if plotname is not None:
        chosen = [plot for plot in raw.plots if plotname.lower() in plot.get_plot_name().lower()]
    else:
        chosen = [plot for plot in raw.plots if plot.get_trace_names()[0].lower() in ("time", "frequency")]
    if not chosen:
        found = ", ".join(plot.get_plot_name() for plot in raw.plots)
        raise RawFileError(path, f"no plot {plotname or 'with a time or frequency axis'} (plots: {found})")
    plot = chosen[0] if plotname is not None else chosen[-1]

    # traces
    traces = {name.lower(): name for name in plot.get_trace_names()}
    axis = plot.get_trace_names()[0].lower()
    if axis not in ("time", "frequency"):
        axis = None
    if names is None:
        wanted = list(traces.values())
    else:
        wanted = ([axis] if axis else []) + [name for name in names if name.lower() != axis]
    result = {}
    for name in wanted:
        if name.lower() not in traces:
            raise RawFileError(path, f"no trace {name!r} in {plot.get_plot_name()} "
                                     f"(traces: {', '.join(traces.values())})")
        wave = np.array(plot.get_trace(traces[name.lower()]).get_wave(0))
        if name.lower() == axis:
            name = axis
            wave = wave.real
        bad = np.flatnonzero(~np.isfinite(wave))
        if bad.size:
            raise RawFileError(path, f"trace {name!r} holds NaN or infinity at point {bad[0]}")
        result[name] = wave

    if axis and np.any(np.diff(result[axis]) < 0):
        raise RawFileError(path, f"{axis} axis goes backwards at point {np.argmax(np.diff(result[axis]) < 0) + 1}")
    return result
