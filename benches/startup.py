# ---------------------------------------------------------------------------
# startup.py  third period after a 10 us supply ramp
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spantick import bench
from spantick.ngspice import SimulationError, run
from spantick.period import MeasurementError, starts_after
from spantick.raw import RawFileError, read_raw
from spantick.search import PIN_LIST, STEP_LIMITS, Corner, deck, pins, trimmed_codes

RAMP = 10e-6

PROBES = ["v(tick)", "v(xtop.por_b)", "v(xtop.cn)", "v(xtop.xbias.gp)", "v(xtop.xbias.gn)",
          "v(xtop.xbias.vglp)", "v(xtop.xbias.vglc)", "v(xtop.xbias.xref_c)"]


def startup_body(ptat, ctat, stop, step, raw):
    chain = "\n".join(["delete all\nstop when v(tick) < 0.3\nresume\ndelete all\nstop when v(tick) > 0.8\nresume"] * 3)
    probes = " ".join(PROBES)
    return f"""
vdd   vdd 0 pwl(0 0 {RAMP} {{vdd}})
{pins(ptat, ctat).replace("{vdd}", "pwl(0 0 10u {vdd})")}
xtop  vdd 0 {PIN_LIST} tick ready spantick
ctick tick 0 50f
cready ready 0 50f

.option cshunt=1f trtol=1 chgtol=1e-16 gmin=1e-15 abstol=1e-14

* Tick pulses once while the supply ramps, before the por places the token,
* so the chain starts counting only after twice the ramp time.
.control
save {probes}
stop when v(tick) > 0.8 when time > {2 * RAMP}
tran 10u {stop} 0 {step}
{chain}
write {raw} {probes}
.endc
"""


def state_at_stop(raw):
    """Last saved time point of a stopped run, as one line."""
    try:
        data = read_raw(raw, PROBES)
    except RawFileError as error:
        return f"no waveform to read ({error})"
    values = ", ".join(f"{name} {data[name][-1]:.4g} V" for name in PROBES)
    return f"last point at {data['time'][-1] * 1e3:.4g} ms: {values}"


def measure():
    corner = Corner.from_environment()
    # one ring run confirms the predicted code and gives the steady period
    trim = trimmed_codes(corner, confirm_runs=1)
    steady = trim.confirm.period

    # The third period needs more than the 2.5 periods of an ordinary ring
    # run, because the start itself and the settling of the arrays after
    # por_b has loaded the pin code come first.
    stop = 10.0 * steady
    workdir = corner.workdir / "startup"
    for retries, step in enumerate(STEP_LIMITS):
        name = "startup" if retries == 0 else f"startup_retry{retries}"
        raw = f"{name}_data.raw"
        body = startup_body(trim.ptat, trim.ctat, stop, step, raw)
        try:
            run(deck(corner, "start after a supply ramp", body), workdir, name)
            break
        except SimulationError as error:
            print(f"{name}: {state_at_stop(workdir / raw)}", file=sys.stderr)
            if "timestep too small" not in str(error).lower() or retries == len(STEP_LIMITS) - 1:
                raise

    data = read_raw(workdir / raw, ["v(tick)"])
    # A tick already high at the end of the ramp holds the por's token, and
    # that is the first start.
    edges = starts_after(data["time"], data["v(tick)"], corner.vdd / 2, RAMP)
    if len(edges) < 4:
        raise MeasurementError(f"{len(edges)} starts of stage 1 after the ramp, need 4")
    first, second, third = edges[1] - edges[0], edges[2] - edges[1], edges[3] - edges[2]
    return {
        "third_period_error_pct": 100 * abs(third / steady - 1),
        "third_period_ms": third * 1e3,
        "second_period_ms": second * 1e3,
        "first_period_ms": first * 1e3,
        "steady_period_ms": steady * 1e3,
        "first_edge_ms": edges[0] * 1e3,
        "startup_retries": retries,
    }


if __name__ == "__main__":
    bench.main(measure)
