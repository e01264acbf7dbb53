# ---------------------------------------------------------------------------
# test_ngspice.py  batch runner and log checks
# ---------------------------------------------------------------------------

import pytest

from spantick import bench
from spantick.ngspice import SimulationError, node_shunt, parse_prints, run
from spantick.period import period
from spantick.raw import read_raw

CIRCUIT = """vin in 0 pulse(0 1.2 1m 100u 100u 3m 10m)
rload in 0 10k
"""

MEASURES = """.control
tran 1m 25m 0 1m
meas tran tper trig v(in) val=0.6 rise=1 targ v(in) val=0.6 rise=2
meas tran {late} trig v(in) val=0.6 rise=1 targ v(in) val=0.6 rise=9
echo "vdd_set = 1.2"
.endc
"""


def test_clean_run(tmp_path):
    result = run("runner case\n" + CIRCUIT + ".tran 1m 25m 0 1m\n.end\n", tmp_path, "clean")
    assert (tmp_path / "clean.log").is_file()
    data = read_raw(result.raw, ["v(in)"])
    assert period(data["time"], data["v(in)"], 0.6) == pytest.approx(10e-3)
    assert ".options num_threads=1" in result.deck.read_text().splitlines()[1]


def test_deck_error_raises(tmp_path):
    with pytest.raises(SimulationError, match="unknown subckt"):
        run("runner case\n" + CIRCUIT + "xmissing in 0 nosuchcell\n.tran 1m 25m\n.end\n", tmp_path, "error")


def test_failed_measure_raises(tmp_path):
    with pytest.raises(SimulationError, match="tlate"):
        run("runner case\n" + CIRCUIT + MEASURES.format(late="tlate") + ".end\n", tmp_path, "measure")


def test_allowed_failure_passes(tmp_path):
    result = run("runner case\n" + CIRCUIT + MEASURES.format(late="tlate") + ".end\n", tmp_path, "measure",
                 may_fail=["tlate"])
    assert result.values["tper"] == pytest.approx(10e-3)
    assert result.values["vdd_set"] == 1.2
    assert "tlate" not in result.values


def test_dot_measure_under_raw_output_raises(tmp_path):
    deck = "runner case\n" + CIRCUIT + ".tran 1m 25m\n.meas tran vmax max v(in)\n.end\n"
    with pytest.raises(SimulationError, match="No .measure possible"):
        run(deck, tmp_path, "dotmeas")


def test_parse_prints():
    log = """tper                =  1.000000e-02 targ=  1.105000e-02 trig=  1.050000e-03
vmax = 1.2 at= 2.5e-02
v(out) = -3.5e-01
Total analysis time (seconds) = 0.00106
Stack = 0 bytes.
No. of Data Rows : 175
"""
    assert parse_prints(log) == {"tper": 1e-2, "vmax": 1.2, "v(out)": -0.35}


# ---------------------------------------------------------------------------
# Command bench wrapper
# ---------------------------------------------------------------------------

def test_bench_prints_figures(capsys):
    with pytest.raises(SystemExit) as stop:
        bench.main(lambda: {"period_ms": 10.0012, "sigma_pct": 2.5})
    assert stop.value.code == 0
    assert capsys.readouterr().out.splitlines() == ["period_ms = 10.0012", "sigma_pct = 2.5"]


def test_bench_exits_1_on_a_failed_run(tmp_path, capsys):
    def measure():
        run("runner case\n" + CIRCUIT + "xmissing in 0 nosuchcell\n.tran 1m 25m\n.end\n", tmp_path, "error")
        return {"period_ms": 10.0}

    with pytest.raises(SystemExit) as stop:
        bench.main(measure)
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SimulationError" in output.err and "unknown subckt" in output.err


def test_node_shunt_from_the_log():
    assert node_shunt("Option cshunt: 4107 capacitors added with 5e-14 F each\n") == 5e-14
    assert node_shunt("Circuit: ring\n") == 0.0
