# ---------------------------------------------------------------------------
# model.py  spantick_va period against the transistor ring
# ---------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spantick import bench
from spantick.model import parameters, va_period
from spantick.search import DEFAULT, TARGET_MS, Corner, core_extracted, ring_period


def model_side(corner):
    table, probes, units = parameters(corner)
    model = table[corner.temp]
    period = va_period(model, *DEFAULT, corner.vdd, corner.workdir / "model")
    return model, probes[corner.temp], units[corner.temp], period


def measure():
    corner = Corner.from_environment()

    # the ring and the block benches side by side, one core each
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring = pool.submit(ring_period, corner, *DEFAULT, TARGET_MS * 1e-3)
        side = pool.submit(model_side, corner)
        model, probes, units, period = side.result()

        # kept in the log for a corner where the ring stops
        print(f"model alone: {period * 1e3:.4f} ms, {model}", file=sys.stderr)
        transistors = ring.result()

    print(f"bias core: {'extracted' if core_extracted(corner.netlist) else 'schematic'}, {corner.netlist}",
          file=sys.stderr)
    return {
        "period_error_pct": 100 * abs(period - transistors.period) / transistors.period,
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
        "c_shunt_ff": probes["c_shunt"] * 1e15,
        "v_trip_mv": model.v_trip * 1e3,
        "t_hand_us": model.t_hand * 1e6,
        "vbp_mv": probes["v_bp"] * 1e3,
        "ring_retries": transistors.retries,
        "bias_extracted": float(core_extracted(corner.netlist)),
    }


if __name__ == "__main__":
    bench.main(measure)
