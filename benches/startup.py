# ---------------------------------------------------------------------------
# startup.py  third period after a 10 us supply ramp
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spantick import bench
from spantick.period import MeasurementError, crossings
from spantick.raw import read_raw
from spantick.search import PIN_LIST, Corner, deck, pins, trimmed_codes
from spantick.ngspice import run

RAMP = 10e-6


def measure():
    corner = Corner.from_environment()
    # one ring run confirms the predicted code and gives the steady period
    trim = trimmed_codes(corner, confirm_runs=1)
    steady = trim.confirm.period

    # The third period needs more than the 2.5 periods of an ordinary ring
    # run, because the start itself and the settling of the arrays after
    # por_b has loaded the pin code come first.
    stop = 10.0 * steady
    chain = "\n".join(["delete all\nstop when v(tick) < 0.3\nresume\ndelete all\nstop when v(tick) > 0.8\nresume"] * 3)
    body = f"""
vdd   vdd 0 pwl(0 0 {RAMP} {{vdd}})
{pins(trim.ptat, trim.ctat).replace("{vdd}", "pwl(0 0 10u {vdd})")}
xtop  vdd 0 {PIN_LIST} tick spantick
ctick tick 0 50f

* Every node carries 50 fF and steps are limited to 1 us, as in the ring runs.
* The 1 TOhm shunts keep the arrays solvable while the supply is low.
.option cshunt=50f gmin=1e-15 rshunt=1e12 abstol=1e-14

.control
save v(tick)
stop when v(tick) > 0.8
tran 10u {stop} 0 1u uic
{chain}
write startup_data.raw v(tick)
.endc
"""
    workdir = corner.workdir / "startup"
    run(deck(corner, "start after a supply ramp", body), workdir, "startup")
    data = read_raw(workdir / "startup_data.raw", ["v(tick)"])
    edges = crossings(data["time"], data["v(tick)"], corner.vdd / 2, "rising")
    if len(edges) < 4:
        raise MeasurementError(f"{len(edges)} rising tick edges after the ramp, need 4")
    third = edges[3] - edges[2]
    return {
        "third_period_error_pct": 100 * abs(third / steady - 1),
        "third_period_ms": third * 1e3,
        "steady_period_ms": steady * 1e3,
        "first_edge_ms": edges[0] * 1e3,
    }


if __name__ == "__main__":
    bench.main(measure)
