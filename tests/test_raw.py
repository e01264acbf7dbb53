# ---------------------------------------------------------------------------
# test_raw.py  raw file reading and its failures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from spantick.raw import RawFileError, read_raw


def test_binary_and_ascii_agree(cases):
    binary = read_raw(cases / "pulse_binary.raw")
    ascii_text = read_raw(cases / "pulse_ascii.raw")
    assert set(binary) == {"time", "v(in)", "i(vin)"}
    for name in binary:
        assert ascii_text[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-18)
    assert binary["time"][-1] == pytest.approx(30e-3)


def test_requested_names_and_axis(cases):
    data = read_raw(cases / "pulse_binary.raw", ["V(in)"])
    assert list(data) == ["time", "V(in)"]
    assert data["V(in)"].max() == pytest.approx(1.2)


def test_noise_plot_has_frequency(cases):
    data = read_raw(cases / "noise_binary.raw", ["onoise_spectrum"])
    assert data["frequency"][0] == pytest.approx(10)
    assert data["frequency"].dtype == np.float64


def test_ascii_file_with_two_plots(cases):
    # spicelib alone never returns on this file
    data = read_raw(cases / "two_plots_ascii.raw", ["v(in)"])
    assert data["time"][-1] == pytest.approx(20e-3)
    point = read_raw(cases / "two_plots_ascii.raw", plotname="operating point")
    assert set(point) == {"v(in)", "i(vin)"}
    assert point["v(in)"].tolist() == [0.0]


@pytest.mark.parametrize("name, problem", [
    ("truncated_points.raw", "whole points of"),
    ("truncated_partial.raw", "whole points of"),
    ("truncated_header.raw", "no Binary: or Values:"),
    ("truncated_ascii.raw", "whole points of"),
    ("garbled_header.raw", "No. Points"),
    ("garbled_variables.raw", "Variables section"),
    ("garbled_binary.raw", "NaN"),
    ("trailing_bytes.raw", "plot 2"),
])
def test_damaged_file_raises(cases, name, problem):
    with pytest.raises(RawFileError, match=problem) as error:
        read_raw(cases / name)
    assert name in str(error.value)


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_missing_trace_raises(cases):
    with pytest.raises(RawFileError, match="v\\(out\\)"):
        read_raw(cases / "pulse_binary.raw", ["v(out)"])


def test_nan_in_ascii_data_raises(cases, tmp_path):
    text = (cases / "pulse_ascii.raw").read_text()
    head, values = text.split("Values:\n")
    lines = values.splitlines()
    lines[40] = "\tnan"
    (tmp_path / "nan.raw").write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    with pytest.raises(RawFileError, match="NaN"):
        read_raw(tmp_path / "nan.raw")
