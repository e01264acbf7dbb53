# ---------------------------------------------------------------------------
# corners.py  worst corner and spread over corners
# ---------------------------------------------------------------------------

import math
from collections.abc import Mapping


def _numbers(values):
    values = list(values.values() if isinstance(values, Mapping) else values)
    if not values:
        raise ValueError("no corner results")
    if any(math.isnan(value) for value in values):
        raise ValueError("a corner result is NaN")
    return values


def worst(results, sense="max"):
    """Return (corner, value) of the largest (sense "max") or smallest result.

    Ties go to the corner name that sorts first, so the answer never depends
    on the order of the results.  NaN is refused because it would.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    _numbers(results)
    sign = -1.0 if sense == "max" else 1.0
    corner = min(results, key=lambda name: (sign * results[name], name))
    return corner, float(results[corner])


def span_pct(values, reference=None):
    """Spread (max - min) in percent of reference.

    The reference defaults to the midpoint (max + min) / 2, so the span is
    twice the +/- deviation about the centre.  Pass the typical corner's
    value to quote the spread against nominal instead.
    """
    values = _numbers(values)
    high, low = max(values), min(values)
    if reference is None:
        reference = (high + low) / 2
    if reference == 0:
        raise ValueError("span reference is zero")
    return float((high - low) / abs(reference) * 100)
