# ---------------------------------------------------------------------------
# jitter_post.py  single-period jitter estimate from .noise
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spantick.jitter import current_psd, density_at, jitter_ppm, rms, stage_time, trip_jitter_ppm
from spantick.period import MeasurementError

STAGES = 9


def figure(log, name):
    found = re.findall(rf"^{name} = ([0-9.eE+-]+)", log, re.M)
    if not found:
        raise MeasurementError(f"run.log lacks {name}")
    return float(found[-1])


def columns(path):
    """wrdata table with one scale column and a header of vector names."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise MeasurementError(f"{path.name}: {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")

    # operating point
    current = figure(log, "i_ch_na") * 1e-9
    trip_voltage = figure(log, "vtrip_mv") * 1e-3

    # charging node
    noise = columns(folder / "cn_noise.txt")
    impedance = columns(folder / "cn_impedance.txt")
    frequency = noise["frequency"]
    if not np.allclose(frequency, impedance["frequency"], rtol=1e-6):
        raise MeasurementError("the .noise and .ac sweeps differ")
    zmag = impedance["zmag"]
    capacitance = 1 / (2 * np.pi * frequency[-1] * zmag[-1])
    psd = current_psd(noise["onoise_spectrum"], zmag)
    stage = stage_time(capacitance, trip_voltage, current)
    shot = jitter_ppm(psd, current, capacitance, trip_voltage, STAGES, frequency)

    # trip stage, input noise over its own bandwidth
    trip = columns(folder / "trip_noise.txt")
    gain = trip["onoise_spectrum"][0] / trip["inoise_spectrum"][0]
    input_rms = rms(trip["frequency"], trip["onoise_spectrum"]) / gain
    trip_part = trip_jitter_ppm(input_rms, current, capacitance, trip_voltage, STAGES)

    total = float(np.hypot(shot, trip_part))
    print(f"capacitance_pf = {capacitance * 1e12:.4g}")
    print(f"stage_ms = {stage * 1e3:.4g}")
    print(f"cn_noise_fa_per_rthz = {np.sqrt(density_at(frequency, psd, 1 / stage)) * 1e15:.4g}")
    print(f"trip_gain = {gain:.4g}")
    print(f"trip_input_uv = {input_rms * 1e6:.4g}")
    print(f"shot_ppm = {shot:.4g}")
    print(f"trip_ppm = {trip_part:.4g}")
    print(f"rms_ppm = {total:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"jitter_post: {error}", file=sys.stderr)
        sys.exit(1)
