# ---------------------------------------------------------------------------
# test_period.py  crossings and period on known waveforms
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from spantick.period import MeasurementError, crossings, period, periods, starts_after
from spantick.raw import read_raw

PERIOD = 10e-3


def sawtooth(step, count=6, offset=0.7e-3):
    time = np.arange(0, count * PERIOD, step)
    return time, ((time - offset) % PERIOD) / PERIOD


def square(step, count=10, high=3e-3, offset=0.4e-3):
    time = np.arange(0, count * PERIOD, step)
    return time, np.where((time - offset) % PERIOD < high, 1.2, 0.0)


# ---------------------------------------------------------------------------
# Known period
# ---------------------------------------------------------------------------

def test_sawtooth_period():
    time, value = sawtooth(0.37e-3)
    assert period(time, value, 0.5) == pytest.approx(PERIOD, rel=0.005)


def test_sawtooth_crossings_on_the_ramp():
    time, value = sawtooth(0.37e-3)
    expected = 0.7e-3 + 0.5 * PERIOD + PERIOD * np.arange(6)
    assert crossings(time, value, 0.5) == pytest.approx(expected[expected < time[-1]], abs=1e-9)


def test_coarse_square_wave_to_a_tenth_of_a_percent():
    # 97 us steps do not divide the period, so every edge lands differently
    time, value = square(97e-6)
    assert period(time, value, 0.6) == pytest.approx(PERIOD, rel=0.001)


def test_skip_drops_leading_periods():
    time = np.arange(0, 0.1, 1e-5)
    value = np.sin(2 * np.pi * time / np.where(time < 0.03, 5e-3, PERIOD))
    assert period(time, value, 0.0, skip=0) < 0.95 * PERIOD
    assert period(time, value, 0.0, skip=7) == pytest.approx(PERIOD, rel=0.005)


def test_period_count():
    time, value = square(1e-4, count=3)
    assert len(periods(time, value, 0.6)) == 2
    assert len(periods(time, value, 0.6, skip=1)) == 1
    assert period(time, value, 0.6, skip=1) == pytest.approx(PERIOD)


def test_fewer_than_one_period_raises():
    time, value = square(1e-4, count=1)
    with pytest.raises(MeasurementError):
        period(time, value, 0.6)
    time, value = square(1e-4, count=3)
    with pytest.raises(MeasurementError):
        period(time, value, 0.6, skip=2)


def test_pulse_raw_file(cases):
    for name in ("pulse_binary.raw", "pulse_ascii.raw"):
        data = read_raw(cases / name, ["v(in)"])
        assert period(data["time"], data["v(in)"], 0.6) == pytest.approx(PERIOD, rel=1e-6)


# ---------------------------------------------------------------------------
# Edge polarity
# ---------------------------------------------------------------------------

def test_falling_edges_give_the_same_period():
    time, value = square(97e-6)
    rising = period(time, value, 0.6, "rising")
    falling = period(time, value, 0.6, "falling")
    assert falling == pytest.approx(rising, rel=0.001)


def test_inverted_signal_shifts_by_the_high_time(cases):
    data = read_raw(cases / "pulse_binary.raw", ["v(in)"])
    time, value = data["time"], data["v(in)"]
    rising = crossings(time, value, 0.6, "rising")
    inverted = crossings(time, 1.2 - value, 0.6, "rising")
    assert inverted == pytest.approx(crossings(time, value, 0.6, "falling"))

    # 50 us half rise + 3 ms high + 50 us half fall
    assert inverted - rising == pytest.approx(np.full(3, 3.1e-3), abs=1e-9)
    assert periods(time, 1.2 - value, 0.6) == pytest.approx(periods(time, value, 0.6))


def test_bad_edge_name_raises():
    time, value = square(1e-4)
    with pytest.raises(ValueError):
        crossings(time, value, 0.6, "rise")
    with pytest.raises(ValueError):
        period(time, value, 0.6, edge="Rising")


# ---------------------------------------------------------------------------
# Starts after a moment
# ---------------------------------------------------------------------------

def test_starts_after_a_low_signal_are_its_rising_edges():
    time, value = square(1e-6, count=4)
    starts = starts_after(time, value, 0.6, 0.35e-3)
    assert starts == pytest.approx([0.4e-3, 10.4e-3, 20.4e-3, 30.4e-3], abs=2e-6)


def test_signal_high_at_the_moment_starts_there():
    time, value = square(1e-6, count=4)
    starts = starts_after(time, value, 0.6, 1e-3)
    assert starts == pytest.approx([1e-3, 10.4e-3, 20.4e-3, 30.4e-3], abs=2e-6)


def test_moment_outside_the_waveform_fails():
    time, value = square(1e-6, count=2)
    with pytest.raises(MeasurementError):
        starts_after(time, value, 0.6, 30e-3)
