# ---------------------------------------------------------------------------
# test_search.py  repeat of a stopped ring run and code choice
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from spantick import search
from spantick.ngspice import Result, SimulationError

PERIOD = 10e-3


def corner(tmp_path, cells=".subckt stage vdd vss\n.ends stage\n"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    return search.Corner("tt", "tt", 1.2, 27.0, "header.spice", str(netlist), tmp_path)


# ---------------------------------------------------------------------------
# Netlist of the bias core
# ---------------------------------------------------------------------------

SCHEMATIC_CORE = ".subckt ref_core vdd vss\n.ends ref_core\n.subckt bias vdd vss\nxref vdd vss ref_core\n.ends bias\n"
EXTRACTED_CORE = ".subckt bias vdd vss\nX0 vdd vss vss vss sg13_lv_nmos w=1u l=1u\n.ends bias\n"


def test_core_netlist_is_told_apart(tmp_path):
    assert search.core_extracted(corner(tmp_path, EXTRACTED_CORE).netlist)
    assert not search.core_extracted(corner(tmp_path, SCHEMATIC_CORE).netlist)
    assert not search.core_extracted(corner(tmp_path).netlist)


def test_inner_nets_take_their_extracted_names():
    text = "v(xtop.xbias.xptat.xbit7.drain) v(xbias.xref.c) v(xbias.gn) v(xtop.xring.xstage1.q)"
    assert search.flatten_core_names(text) == (
        "v(xtop.xbias.xptat_xbit7_drain) v(xbias.xref_c) v(xbias.gn) v(xtop.xring.xstage1.q)")


def test_deck_renames_only_for_the_extraction(tmp_path):
    body = "bhold7 xbias.xref.c 0 i = v(xbias.xref.c)"
    extracted = search.deck(corner(tmp_path, EXTRACTED_CORE), "t", body)
    assert "xbias.xref_c 0 i = v(xbias.xref_c)" in extracted
    assert "spice/bias.sp" not in extracted and "trim_bit.spice" in extracted
    schematic = search.deck(corner(tmp_path, SCHEMATIC_CORE), "t", body)
    assert body in schematic and "spice/bias.sp" not in schematic
    leaves = search.deck(corner(tmp_path), "t", body)
    assert body in leaves and "spice/bias.sp" in leaves


def ring_waveform(names):
    """Two falling tick edges 10 ms apart and a constant 8 nA supply current."""
    time = np.linspace(0, 25e-3, 2501)
    tick = np.where((time % PERIOD) < PERIOD / 9, 1.2, 0.0)
    return {"time": time, "v(tick)": tick, "v(xtop.cn)": np.full_like(time, 0.7), "i(vdd)": np.full_like(time, -8e-9)}


@pytest.fixture
def runs(monkeypatch):
    """Records the step limit of each ring deck and fails the first ones with the given message."""
    calls = []

    def fake_run(deck_text, workdir, name, **options):
        lines = deck_text.splitlines()
        step = next(line.split()[-1] for line in lines if line.startswith("tran "))
        calls.append((name, float(step)))
        if len(calls) <= fake_run.failures:
            raise SimulationError(fake_run.message)
        return Result(Path(name), fake_run.log, None)

    fake_run.message = ""
    fake_run.failures = 0
    fake_run.log = "Circuit: ring\n"
    monkeypatch.setattr(search, "run", fake_run)
    monkeypatch.setattr(search, "read_raw", lambda path, names: ring_waveform(names))
    return calls, fake_run


def test_clean_run_is_not_repeated(tmp_path, runs):
    calls, _ = runs
    result = search.ring_period(corner(tmp_path), 128, 128, PERIOD)
    assert [call[0] for call in calls] == ["ring"]
    assert result.retries == 0
    assert result.period == pytest.approx(PERIOD, rel=1e-3)
    assert result.supply_current == pytest.approx(8e-9, rel=2e-3)


def test_timestep_stop_repeats_with_shorter_steps(tmp_path, runs):
    calls, fake_run = runs
    fake_run.message = 'ring.sp: doAnalyses: TRAN:  Timestep too small; time = 0.00114597: trouble with node "gp"'
    fake_run.failures = 2
    result = search.ring_period(corner(tmp_path), 128, 128, PERIOD)
    assert [call[0] for call in calls] == ["ring", "ring_retry1", "ring_retry2"]
    assert calls[0][1] > calls[1][1] > calls[2][1]
    assert result.retries == 2


def test_third_timestep_stop_fails(tmp_path, runs):
    calls, fake_run = runs
    fake_run.message = "ring.sp: doAnalyses: TRAN:  Timestep too small"
    fake_run.failures = 3
    with pytest.raises(SimulationError, match="Timestep too small"):
        search.ring_period(corner(tmp_path), 128, 128, PERIOD)
    assert len(calls) == 3


def test_node_shunt_is_read_from_the_log(tmp_path, runs):
    _, fake_run = runs
    assert search.ring_period(corner(tmp_path), 128, 128, PERIOD).shunt == 0.0
    fake_run.log = "Option cshunt: 4107 capacitors added with 1e-15 F each\n"
    assert search.ring_period(corner(tmp_path), 128, 128, PERIOD).shunt == 1e-15


def test_shunt_of_a_ring_comes_ahead_of_the_start_state():
    lines = search.ring_body(128, 128, 40e-3, 20e-6, shunt=2e-15).splitlines()
    option = lines.index(".option cshunt=2e-15")
    start = next(index for index, line in enumerate(lines) if line.endswith("ring_start.inc"))
    assert option < start
    assert not any("cshunt" in line for line in search.ring_body(128, 128, 40e-3, 20e-6).splitlines())


def test_other_failure_is_not_repeated(tmp_path, runs):
    calls, fake_run = runs
    fake_run.message = "ring.sp: Error: unknown subckt: spantick"
    fake_run.failures = 1
    with pytest.raises(SimulationError, match="unknown subckt"):
        search.ring_period(corner(tmp_path), 128, 128, PERIOD)
    assert len(calls) == 1


# ---------------------------------------------------------------------------
# Code choice
# ---------------------------------------------------------------------------

@pytest.fixture
def trim_model(monkeypatch):
    """A ring whose period is A / I_CH + B, with units and trip points of a plain corner."""
    units = {search.COLD: (7e-12, 7e-12, 0.0), search.ROOM: (8e-12, 6e-12, 0.0), search.HOT: (9.5e-12, 4.5e-12, 0.0)}
    stages = {search.COLD: search.StagePoint(0.36, 0.5e-6), search.ROOM: search.StagePoint(0.34, 0.5e-6),
              search.HOT: search.StagePoint(0.32, 0.5e-6)}
    calls = []

    def fake_ring(corner, ptat, ctat, expected, temp=None, vdd=None, name="ring"):
        current = ptat * units[search.ROOM][0] + ctat * units[search.ROOM][1]
        calls.append((ptat, ctat))
        return search.RingRun(fake_ring.slope / current + fake_ring.offset, 8e-9, 0.5)

    fake_ring.slope, fake_ring.offset = 1.9e-11, 0.3e-3
    monkeypatch.setattr(search, "stage_points", lambda corner: stages)
    monkeypatch.setattr(search, "unit_currents", lambda corner, temps, cn: units)
    monkeypatch.setattr(search, "ring_period", fake_ring)
    return calls, fake_ring


def test_chosen_code_is_one_that_was_run(tmp_path, trim_model):
    calls, fake_ring = trim_model
    trim = search.trimmed_codes(corner(tmp_path))
    assert (trim.ptat, trim.ctat) in calls
    current = trim.ptat * 8e-12 + trim.ctat * 6e-12
    assert trim.confirm.period == pytest.approx(fake_ring.slope / current + fake_ring.offset)
    assert trim.ring_runs == len(calls)


def test_best_run_is_kept_when_the_last_misses(tmp_path, trim_model, monkeypatch):
    calls, fake_ring = trim_model
    periods = iter([10.02e-3, 10.3e-3, 9.7e-3, 10.2e-3])
    monkeypatch.setattr(search, "ring_period",
                        lambda corner, ptat, ctat, expected, **options: (calls.append((ptat, ctat)),
                                                                         search.RingRun(next(periods), 8e-9, 0.5))[1])
    monkeypatch.setattr(search, "CONFIRM_TOLERANCE", 1e-4)
    trim = search.trimmed_codes(corner(tmp_path))
    assert trim.confirm.period == pytest.approx(10.02e-3)
    assert (trim.ptat, trim.ctat) == calls[0]
