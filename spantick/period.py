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


def starts_after(time, value, level, moment):
    """Times after moment at which value is first above level, then each later rising crossing.

    A value already above level at moment starts there, so a stage 1 that
    holds the token from before moment counts as one start.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"waveform from {time[:1]} to {time[-1:]} s does not hold {moment:g} s")
    rising = crossings(time, value, level, "rising")
    rising = rising[rising > moment]
    if np.interp(moment, time, value) > level:
        rising = np.concatenate(([moment], rising))
    return rising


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
