# ---------------------------------------------------------------------------
# test_corners.py  worst corner and span in either order
# ---------------------------------------------------------------------------

import math

import pytest

from spantick.corners import span_pct, worst

RESULTS = {"tt": 10.00e-3, "ss": 10.42e-3, "ff": 9.71e-3, "sf": 10.05e-3}


def both_orders():
    return [dict(RESULTS), dict(reversed(list(RESULTS.items())))]


def test_worst_in_both_orders():
    for results in both_orders():
        assert worst(results) == ("ss", pytest.approx(10.42e-3))
        assert worst(results, "min") == ("ff", pytest.approx(9.71e-3))


def test_span_in_both_orders():
    expected = (10.42 - 9.71) / ((10.42 + 9.71) / 2) * 100
    for results in both_orders():
        assert span_pct(results) == pytest.approx(expected)
        assert span_pct(list(results.values())) == pytest.approx(expected)
        assert span_pct(results, reference=results["tt"]) == pytest.approx((10.42 - 9.71) / 10.00 * 100)


def test_tie_goes_to_the_first_name():
    assert worst({"ss": 2.0, "ff": 2.0, "tt": 1.0}) == ("ff", 2.0)
    assert worst({"tt": 1.0, "ff": 2.0, "ss": 2.0}) == ("ff", 2.0)


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        worst({"tt": 1.0, "ss": math.nan})
    with pytest.raises(ValueError):
        worst(RESULTS, "largest")
    with pytest.raises(ValueError):
        span_pct([])
