# ---------------------------------------------------------------------------
# trim.py  trim search and trimmed period figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from concurrent.futures import ThreadPoolExecutor

from spantick import bench
from spantick.search import COLD, CODE_MAX, HOT, LOW_END, ROOM, Corner, core_extracted, ring_period, trimmed_codes


def measure():
    corner = Corner.from_environment()
    trim = trimmed_codes(corner)
    ptat, ctat, period = trim.ptat, trim.ctat, trim.confirm.period

    # temperature and supply at the trimmed code, four runs side by side
    cases = {"cold": (COLD, 1.2), "hot": (HOT, 1.2), "low_supply": (ROOM, 1.1), "high_supply": (ROOM, 1.3)}
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        runs = {name: pool.submit(ring_period, corner, ptat, ctat, period, temp=temp, vdd=vdd, name=name)
                for name, (temp, vdd) in cases.items()}
        cold, hot, low, high = (runs[name].result() for name in cases)

    # one-LSB step at the low end of the covered range, and headroom
    unit_ptat, unit_ctat = trim.units[ROOM]
    current = ptat * unit_ptat + ctat * unit_ctat
    step = 100 * max(unit_ptat, unit_ctat) / (LOW_END * current)
    headroom = 100 * (CODE_MAX / max(ptat, ctat) - 1)

    # 1 when the bias core is its extraction, 0 for its schematic
    extracted = core_extracted(corner.netlist)
    print(f"bias core: {'extracted' if extracted else 'schematic'}, {corner.netlist}", file=sys.stderr)

    return {
        "bias_extracted": float(extracted),
        "period_ms": period * 1e3,
        "tempco_pct": 100 * max(abs(cold.period / period - 1), abs(hot.period / period - 1)),
        "supply_span_pct": 100 * abs(high.period - low.period) / period,
        "idd_na": trim.confirm.supply_current * 1e9,
        "step_pct": step,
        "headroom_pct": headroom,
        "ptat_code": ptat,
        "ctat_code": ctat,
        "ptat_share": trim.share,
        "period_0c_ms": cold.period * 1e3,
        "period_70c_ms": hot.period * 1e3,
        "period_1v1_ms": low.period * 1e3,
        "period_1v3_ms": high.period * 1e3,
        "confirm_runs": trim.ring_runs,
        "ring_retries": sum(run.retries for run in (trim.confirm, cold, hot, low, high)),
    }


if __name__ == "__main__":
    bench.main(measure)
