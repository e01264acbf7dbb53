# ---------------------------------------------------------------------------
# test_jitter.py  jitter estimate against hand numbers
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from spantick.jitter import current_psd, density_at, jitter_ppm, rms, stage_time, trip_jitter_ppm
from spantick.period import MeasurementError
from spantick.raw import read_raw

# 1 nA into 1 pF up to 0.5 V is 0.5 ms a stage, 20 stages make 10 ms
CURRENT     = 1e-9
CAPACITANCE = 1e-12
TRIP        = 0.5
STAGES      = 20
SHOT        = 2 * 1.602176634e-19 * CURRENT


def test_stage_time():
    assert stage_time(CAPACITANCE, TRIP, CURRENT) == pytest.approx(0.5e-3)


def test_shot_noise_by_hand():
    # sigma_V^2 = 3.204e-28 * 5e-4 / 2e-24 = 8.01e-8 V^2, sigma_t = 283.0 ns,
    # sqrt(20) * 283.0 ns / 10 ms = 126.6 ppm
    assert jitter_ppm(SHOT, CURRENT, CAPACITANCE, TRIP, STAGES) == pytest.approx(126.6, abs=0.1)


def test_flat_spectrum_matches_white_level():
    frequency = np.logspace(0, 6, 25)
    psd = np.full_like(frequency, SHOT)
    assert jitter_ppm(psd, CURRENT, CAPACITANCE, TRIP, STAGES, frequency) == pytest.approx(
        jitter_ppm(SHOT, CURRENT, CAPACITANCE, TRIP, STAGES))


def test_density_is_read_at_one_over_stage_time():
    frequency = np.logspace(0, 6, 25)
    psd = 1e-24 / frequency
    assert density_at(frequency, psd, 2e3) == pytest.approx(5e-28)
    with pytest.raises(MeasurementError):
        density_at(frequency, psd, 1e7)


def test_resistor_noise_from_ngspice(cases):
    # onoise over 1 Mohm gives back 4kT/R at 27 C
    data = read_raw(cases / "noise_binary.raw")
    psd = current_psd(data["onoise_spectrum"], 1e6)
    assert psd[0] == pytest.approx(4 * 1.380649e-23 * 300.15 / 1e6, rel=1e-3)
    assert data["inoise_spectrum"][0] ** 2 == pytest.approx(psd[0], rel=1e-3)


def test_trip_noise_by_hand():
    # 100 uV rms moves each stage by 100 ns, sqrt(20) * 100 ns / 10 ms = 44.72 ppm
    assert trip_jitter_ppm(100e-6, CURRENT, CAPACITANCE, TRIP, STAGES) == pytest.approx(44.72, abs=0.01)
    frequency = np.linspace(0, 1e4, 101)
    assert rms(frequency, np.full_like(frequency, 1e-6)) == pytest.approx(math.sqrt(1e-12 * 1e4))
