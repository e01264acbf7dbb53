# ---------------------------------------------------------------------------
# test_model.py  period, parameter and capacitance code of the model
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from spantick import model
from spantick.ngspice import Result
from spantick.period import MeasurementError
from spantick.search import Corner, StagePoint

VDD = 1.2
TYPICAL = model.Parameters(3e-12, 5e-12, 3.5e-12, 0.9e-12, 0.33, 50e-9)


# ---------------------------------------------------------------------------
# Tick periods
# ---------------------------------------------------------------------------

def tick_wave(falls, rises, stop, points=200001):
    """Tick high from 0 and at each rise, low at each fall, with 1 us edges."""
    time = np.linspace(0, stop, points)
    tick = np.full_like(time, VDD)
    for fall, rise in zip(falls, list(rises) + [stop + 1]):
        low = (time >= fall) & (time < rise)
        tick[low] = 0.0
        edge = (time >= fall - 1e-6) & (time < fall)
        tick[edge] = VDD * (fall - time[edge]) / 1e-6
    return time, tick


# The first period is longer, and stage 1 lasts 1.2 ms in one period and
# 1.3 ms in the next, so rising edges are 10.1 ms apart where falling ones
# are 10 ms apart.
FALLS = [1.4e-3, 11.9e-3, 21.9e-3, 31.9e-3]
RISES = [10.7e-3, 20.6e-3, 30.7e-3]


def test_periods_are_taken_between_falling_edges_after_the_first():
    time, tick = tick_wave(FALLS, RISES, 35e-3)
    periods = model.tick_periods(time, tick, VDD)
    assert periods == pytest.approx([10e-3, 10e-3], rel=1e-4)
    assert model.tick_periods(time, tick, VDD, skip=0)[0] == pytest.approx(10.5e-3, rel=1e-4)


def test_too_few_edges_fail():
    time, tick = tick_wave(FALLS[:2], RISES[:1], 15e-3)
    with pytest.raises(MeasurementError, match="falling tick edges"):
        model.tick_periods(time, tick, VDD)


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "reversed"])
def test_garbled_tick_fails(garble):
    time, tick = tick_wave(FALLS, RISES, 35e-3)
    if garble == "nan":
        tick[5000] = np.nan
    elif garble == "short":
        tick = tick[:-10]
    elif garble == "flat":
        tick = np.full_like(time, 0.5)
    else:
        time = time[::-1]
    with pytest.raises(MeasurementError):
        model.tick_periods(time, tick, VDD)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_formula_period():
    # 9 * 3.5 pF * 0.33 V / 1.024 nA + 9 * 50 ns
    assert TYPICAL.estimate(128, 128) == pytest.approx(10.151367e-3 + 450e-9, rel=1e-6)
    assert TYPICAL.estimate(255, 0) == pytest.approx(9 * 3.5e-12 * 0.33 / 765e-12 + 450e-9, rel=1e-6)
    with pytest.raises(MeasurementError, match="no charging current"):
        TYPICAL.estimate(0, 0)


def test_model_card_names_every_parameter():
    card = TYPICAL.card()
    assert card.startswith(".model spantick_model spantick_va ")
    for name in ("i_ptat_unit=3.000000e-12", "i_ctat_unit=5.000000e-12", "c_l=3.500000e-12",
                 "c_cn=9.000000e-13", "v_trip=3.300000e-01", "t_hand=5.000000e-08", "i_leak=0.000000e+00"):
        assert name in card


def test_stage_points_between_temperatures():
    points = {0.0: StagePoint(0.356, 49e-9), 27.0: StagePoint(0.3326, 49.2e-9), 70.0: StagePoint(0.2969, 48.5e-9)}
    assert model.stage_at(points, 27.0) == points[27.0]
    trip = np.polyfit([0, 27, 70], [0.356, 0.3326, 0.2969], 2)
    assert model.stage_at(points, 50.0).trip == pytest.approx(np.polyval(trip, 50.0), rel=1e-9)
    assert 0.2969 < model.stage_at(points, 50.0).trip < 0.3326
    with pytest.raises(MeasurementError):
        model.stage_at({27.0: points[27.0]}, 50.0)


# ---------------------------------------------------------------------------
# Netlist and log parsing
# ---------------------------------------------------------------------------

STAGE = """.subckt stage vdd vss vbp cn setb resetb clearb run token tokenb tripb
XCL q vss cap_cmim w=47u l=45u m=1
XMHOLD q tokenb vss vss sg13_hv_nmos w=0.3u l=1u ng=1 m=1
.ends stage
.subckt por vdd vss vbp por_b
XCRAMP ramp vss cap_cmim w=20u l=20u m=1
.ends por
"""


def test_cmim_size_of_the_stage_alone():
    assert model.cmim_size(STAGE) == ("47u", "45u")


@pytest.mark.parametrize("netlist", [
    STAGE.replace(".subckt stage", ".subckt stage_old"),
    STAGE.replace("XMHOLD q tokenb vss vss sg13_hv_nmos", "XCL2 q vss cap_cmim"),
    STAGE.replace("w=47u l=45u", "w=47u"),
])
def test_cmim_size_fails_on_a_wrong_stage(netlist):
    with pytest.raises(MeasurementError):
        model.cmim_size(netlist)


# ---------------------------------------------------------------------------
# The compiled model in ngspice
# ---------------------------------------------------------------------------

def test_model_period_follows_its_equation(tmp_path):
    period = model.va_period(TYPICAL, 128, 128, VDD, tmp_path, load_osdi=True)
    assert period == pytest.approx(TYPICAL.estimate(128, 128), rel=5e-3)


def test_sweep_gives_each_code_its_period(tmp_path):
    periods = model.va_sweep(TYPICAL, [(128, 128), (255, 0), (64, 64)], VDD, tmp_path, load_osdi=True)
    assert periods[0] == pytest.approx(TYPICAL.estimate(128, 128), rel=5e-3)
    assert periods[1] == pytest.approx(TYPICAL.estimate(255, 0), rel=5e-3)
    assert periods[2] == pytest.approx(2 * periods[0], rel=5e-3)



@pytest.mark.parametrize("printed", [{"period_0": 0.01, "period_1": -1.0}, {"period_0": 0.01}])
def test_sweep_fails_on_a_code_without_edges(tmp_path, monkeypatch, printed):
    monkeypatch.setattr(model, "run", lambda *args, **kwargs: model_result(printed))
    with pytest.raises(MeasurementError, match="no period at codes"):
        model.va_sweep(TYPICAL, [(128, 128), (64, 64)], VDD, tmp_path)


def test_sweep_resets_each_measure_before_it_runs():
    body = model.sweep_body(TYPICAL, [(128, 128), (64, 64)], VDD)
    blocks = body.split("tran 1u")[1:]
    assert len(blocks) == 2
    for block in blocks:
        assert block.index("let first = -1") < block.index("meas tran first")
        assert block.index("let second = -1") < block.index("meas tran second")


def model_result(values):
    return Result(deck=None, log="", raw=None, values=values)


def test_leakage_adds_to_the_charging_current(tmp_path):
    leaky = model.Parameters(3e-12, 5e-12, 3.5e-12, 0.9e-12, 0.33, 50e-9, i_leak=1.024e-9)
    period = model.va_period(leaky, 128, 128, VDD, tmp_path, load_osdi=True)
    assert period == pytest.approx(leaky.estimate(128, 128), rel=5e-3)
    assert leaky.estimate(128, 128) == pytest.approx(TYPICAL.estimate(128, 128) / 2 + 225e-9, rel=1e-6)


# ---------------------------------------------------------------------------
# Stage ramp and trip points
# ---------------------------------------------------------------------------

def operating_point(vbp):
    return f"Initial Transient Solution\n--------------------------\n\nNode    Voltage\nvdd   1.2\nvbp   {vbp}\ncn   0.3\n"


def test_ramp_bias_follows_the_order_of_the_ramp_temperatures(tmp_path):
    corner = model_corner(tmp_path)
    (tmp_path / f"{model.RAMP_RUN}.log").write_text("".join(operating_point(v) for v in (0.81, 0.83, 0.82)))
    assert model.ramp_bias(corner) == {0.0: 0.81, 70.0: 0.83, 27.0: 0.82}


@pytest.mark.parametrize("log", [operating_point(0.81) * 2, operating_point(0.81) * 2 + "Initial Transient Solution\n"])
def test_ramp_bias_fails_on_a_missing_operating_point(tmp_path, log):
    (tmp_path / f"{model.RAMP_RUN}.log").write_text(log)
    with pytest.raises(MeasurementError):
        model.ramp_bias(model_corner(tmp_path))


def test_trip_sweep_fails_on_a_missing_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "run", lambda *args, **kwargs: model_result({"trip_0": 0.25, "trip_1": -1.0}))
    monkeypatch.setattr(model, "deck", lambda corner, title, body: body)
    with pytest.raises(MeasurementError, match="no trip point at 27 C"):
        model.dc_trips(model_corner(tmp_path), [(27.0, 0.98), (27.0, 0.99)])


def model_corner(tmp_path):
    return Corner("tt", "tt", VDD, 27.0, "header.spice", str(tmp_path / "cells.spice"), tmp_path)
