# ---------------------------------------------------------------------------
# make_cases.py  generates the raw-file test cases in this folder
# ---------------------------------------------------------------------------
#
# Generated files: pulse_binary.raw, pulse_ascii.raw, two_plots_ascii.raw,
# noise_binary.raw and the damaged copies truncated_*.raw, garbled_*.raw and
# trailing_bytes.raw. The test session writes them into a temporary folder,
# so no waveform is committed. By hand:
#
#     .venv/bin/python tests/cases/make_cases.py FOLDER

import os
import sys
import subprocess
import tempfile
from pathlib import Path


PULSE = """spantick case: 10 ms pulse into a resistor
.options num_threads=1
vin in 0 pulse(0 1.2 1m 100u 100u 3m 10m)
rload in 0 10k
.tran 1m 30m 0 1m
.end
"""

TWO_PLOTS = """spantick case: operating point and transient
.options num_threads=1
vin in 0 pulse(0 1.2 1m 100u 100u 3m 10m)
rload in 0 10k
.op
.tran 2m 20m 0 2m
.end
"""

# 1 Mohm alone at the node: onoise is sqrt(4kTR) well below the 159 kHz pole
NOISE = """spantick case: resistor noise at a node
.options num_threads=1
iin 0 n dc 0 ac 1
rnode n 0 1meg
cnode n 0 1p
.noise v(n) iin dec 2 10 10k
.end
"""


def simulate(folder_out, deck, raw, ascii_file=False):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if ascii_file:
        environment["SPICE_ASCIIRAWFILE"] = "1"
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "case.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "-r", "case.raw", "case.sp"], cwd=folder, env=environment,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, check=True)
        data = (Path(folder) / "case.raw").read_bytes()
    (folder_out / raw).write_bytes(data)
    return data


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = simulate(folder, PULSE, "pulse_binary.raw")
    ascii_text = simulate(folder, PULSE, "pulse_ascii.raw", ascii_file=True)
    simulate(folder, TWO_PLOTS, "two_plots_ascii.raw", ascii_file=True)
    simulate(folder, NOISE, "noise_binary.raw")

    # truncated copies
    start = binary.index(b"Binary:\n") + len(b"Binary:\n")
    point = 3 * 8
    (folder / "truncated_points.raw").write_bytes(binary[:len(binary) - 5 * point])
    (folder / "truncated_partial.raw").write_bytes(binary[:len(binary) - 5])
    (folder / "truncated_header.raw").write_bytes(binary[:start - 30])
    (folder / "truncated_ascii.raw").write_bytes(ascii_text[:len(ascii_text) - 9])

    # garbled copies
    (folder / "garbled_header.raw").write_bytes(binary.replace(b"No. Points:", b"No. Pts?:", 1))
    (folder / "garbled_variables.raw").write_bytes(binary.replace(b"\t1\tv(in)\tvoltage", b"\t1 v(in)", 1))
    middle = start + 10 * point
    (folder / "garbled_binary.raw").write_bytes(binary[:middle] + b"\xff" * point + binary[middle + point:])
    (folder / "trailing_bytes.raw").write_bytes(binary + b"\x00" * 64)


if __name__ == "__main__":
    main(sys.argv[1])
