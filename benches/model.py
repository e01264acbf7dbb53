# ---------------------------------------------------------------------------
# model.py  spantick_va period against the transistor ring
# ---------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spantick import bench
from spantick.model import parameters, va_period
from spantick.period import MeasurementError
from spantick.search import DEFAULT, TARGET_MS, Corner, core_extracted, ring_period


def model_side(corner):
    table, probes, units = parameters(corner)
    model = table[corner.temp]
    period = va_period(model, *DEFAULT, corner.vdd, corner.workdir / "model")
    return model, probes[corner.temp], units[corner.temp], period


# Twice the capacitance that ring_start.inc puts on every node. The ring run
# with it shows what that capacitance moves the period by.
DOUBLED_SHUNT = 2e-15


def measure():
    corner = Corner.from_environment()

    # the two rings and the block benches side by side, one core each
    with ThreadPoolExecutor(max_workers=3) as pool:
        ring = pool.submit(ring_period, corner, *DEFAULT, TARGET_MS * 1e-3)
        doubled = pool.submit(ring_period, corner, *DEFAULT, TARGET_MS * 1e-3, name="ring_doubled_shunt",
                              shunt=DOUBLED_SHUNT)
        side = pool.submit(model_side, corner)
        model, probes, units, period = side.result()

        # kept in the log for a corner where the ring stops
        print(f"model alone: {period * 1e3:.4f} ms, {model}", file=sys.stderr)
        transistors = ring.result()
        shunted = doubled.result()

    # the shunt of both rings and of the probes, read from their logs
    shunts = (transistors.shunt, probes["c_shunt"], shunted.shunt / 2)
    if max(shunts) - min(shunts) > 1e-3 * max(shunts):
        raise MeasurementError(f"node shunts of {[value * 1e15 for value in shunts]} fF are not those of one setting")

    print(f"bias core: {'extracted' if core_extracted(corner.netlist) else 'schematic'}, {corner.netlist}",
          file=sys.stderr)
    return {
        "period_error_pct": 100 * abs(period - transistors.period) / transistors.period,
        "shunt_effect_pct": 100 * abs(shunted.period - transistors.period) / transistors.period,
        "period_ms_model": period * 1e3,
        "period_ms_transistors": transistors.period * 1e3,
        "period_ms_formula": model.estimate(*DEFAULT) * 1e3,
        "i_ptat_unit_pa": model.i_ptat_unit * 1e12,
        "i_ctat_unit_pa": model.i_ctat_unit * 1e12,
        "ich_na": model.current(*DEFAULT) * 1e9,
        "ich_array_na": units[2] * 1e9,
        "i_leak_pa": model.i_leak * 1e12,
        "c_l_pf": model.c_l * 1e12,
        "c_cmim_pf": probes["c_cmim"] * 1e12,
        "c_cn_pf": model.c_cn * 1e12,
        "c_shunt_ff": transistors.shunt * 1e15,
        "period_ms_doubled_shunt": shunted.period * 1e3,
        "v_trip_mv": model.v_trip * 1e3,
        "t_hand_us": model.t_hand * 1e6,
        "vbp_mv": probes["v_bp"] * 1e3,
        "ring_retries": transistors.retries + shunted.retries,
        "bias_extracted": float(core_extracted(corner.netlist)),
    }


if __name__ == "__main__":
    bench.main(measure)
