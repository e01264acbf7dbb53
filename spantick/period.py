# ---------------------------------------------------------------------------
# period.py  threshold crossings and oscillation period
# ---------------------------------------------------------------------------

import numpy as np


class MeasurementError(RuntimeError):
    pass


def crossings(time, value, level, edge="rising"):
    """Times at which value crosses level, linearly interpolated.

    A sample lying exactly on the level counts once, as the end of the
    segment that reaches it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if edge == "rising":
        found = (value[:-1] < level) & (value[1:] >= level)
    elif edge == "falling":
        found = (value[:-1] > level) & (value[1:] <= level)
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")

    index = np.flatnonzero(found)
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def periods(time, value, level, edge="rising", skip=0):
    """Whole periods between successive crossings, the first skip dropped."""
    return np.diff(crossings(time, value, level, edge))[skip:]


def period(time, value, level, edge="rising", skip=0):
    """Mean of the whole periods left after skipping the first skip."""
    whole = periods(time, value, level, edge, skip)
    if whole.size < 1:
        found = crossings(time, value, level, edge).size
        raise MeasurementError(f"fewer than one whole period: {found} {edge} crossings of {level:g}, "
                               f"{skip} periods skipped")
    return float(np.mean(whole))
