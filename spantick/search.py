# ---------------------------------------------------------------------------
# search.py  trim search of the charging current
# ---------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .ngspice import SimulationError, node_shunt, run
from .period import MeasurementError, crossings
from .raw import read_raw

ROOT      = Path(__file__).resolve().parent.parent
LEVELS    = ["spice/trim_array.sp", "spice/bias.sp", "spice/ring.sp", "spice/spantick.sp",
             "build/logic/trim_seq.spice"]
STAGES    = 9
BITS      = 8
CODE_MAX  = 2 ** BITS - 1
DEFAULT   = (128, 128)
TARGET_MS = 10.0
LOW_END   = 0.76
COLD, ROOM, HOT = 0.0, 27.0, 70.0
STEP_LIMITS = (20e-6, 5e-6, 2e-6)


# ---------------------------------------------------------------------------
# Corner and deck assembly
# ---------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: str
    netlist: str
    workdir: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set (run the bench through signoff)")
        return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]))


def defined_cells(text):
    """Names of the subcircuits that a netlist defines."""
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def core_extracted(netlist, cells=None):
    """True when the netlist holds the drawn bias core as extracted.

    The schematic of bias instantiates ref_core, and the extraction is flat.
    """
    if cells is None:
        cells = defined_cells(Path(netlist).read_text())
    return "bias" in cells and "ref_core" not in cells


def flatten_core_names(text):
    """Nets inside the bias core under their extracted names (xbias.xref.c is xbias.xref_c)."""
    return re.sub(r"(?<=xbias\.)((?:\w+\.)+\w+)", lambda match: match.group(1).replace(".", "_"), text)


def deck(corner, title, body, temp=None, vdd=None):
    """Deck with the corner's models, the cells and the levels above them.

    A level whose subcircuits the netlist already holds is left out. The
    one-unit replicas of the trim search need trim_bit, which the drawn
    core's extraction no longer defines, so its schematic is included then.
    """
    cells = defined_cells(Path(corner.netlist).read_text())
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    for level in LEVELS:
        if not defined_cells((ROOT / level).read_text()) & cells:
            lines.append(f".include {ROOT / level}")
    if "trim_bit" not in cells:
        lines.append(f".include {ROOT / 'build/netlist/trim_bit.spice'}")
    if core_extracted(corner.netlist, cells):
        body = flatten_core_names(body)
    lines += [f".temp {corner.temp if temp is None else temp}",
              f".param vdd={corner.vdd if vdd is None else vdd}", body, ".end"]
    return "\n".join(lines) + "\n"


def seeds():
    """Seeds, gmin and the running hold of the bias block, as its own DC bench sets them.

    The hold is released by a DC sweep of vhold from 0 to 20, whose last
    point is the operating point.
    """
    text = (ROOT / "benches/ref_dc.sp").read_text()
    lines = [line for line in text.splitlines()
             if re.match(r"(\.nodeset|\.option gmin|vhold\s|bhold\d+\s)", line, re.I)]
    if not any(line.startswith("vhold") for line in lines):
        raise MeasurementError("ref_dc.sp has no running hold to copy")
    return "\n".join(lines)


def pins(ptat, ctat):
    """Static select pins, each driven through 10 kOhm."""
    lines = []
    for prefix, code in (("ptat", ptat), ("ctat", ctat)):
        for bit in range(BITS):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            lines.append(f"v{prefix}{bit} {prefix}{bit}_drive 0 {level}")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_drive {prefix}{bit} 10k")
    return "\n".join(lines)


PIN_LIST = " ".join(f"ptat{bit}" for bit in range(BITS)) + " " + " ".join(f"ctat{bit}" for bit in range(BITS))


# ---------------------------------------------------------------------------
# DC unit currents
# ---------------------------------------------------------------------------

def unit_currents(corner, temps, cn_voltage, vdd=None):
    """PTAT and CTAT unit currents (A) at each temperature, from one-unit replicas.

    The replicas are one-unit bits, selected, on the two array gate lines
    with the bias block at its default code, so they see the line voltages
    that the real bits see.
    """
    body = f"""
vdd   vdd 0 {{vdd}}
vcn   cn  0 {cn_voltage}
{pins(*DEFAULT)}
xbias vdd 0 {PIN_LIST} vdd vdd cn vbp bias
vring ring 0 {{vdd}}
xmp   0 vbp ring ring sg13_lv_pmos w=1u l=10u
vprobe probe 0 {{vdd}}
vptat dp 0 {cn_voltage}
vctat dc 0 {cn_voltage}
xptat probe 0 xbias.vglp probe dp trim_bit units=1
xctat probe 0 xbias.vglc probe dc trim_bit units=1
{seeds()}
.control
"""
    for index, temp in enumerate(temps):
        body += f"""option temp = {temp}
dc vhold 0 20 0.5
let last = length(v(vdd)) - 1
let unit_ptat_{index} = i(vptat)[last]
let unit_ctat_{index} = i(vctat)[last]
let total_{index} = i(vcn)[last]
echo "unit_ptat_{index} = $&unit_ptat_{index}"
echo "unit_ctat_{index} = $&unit_ctat_{index}"
echo "total_{index} = $&total_{index}"
"""
    body += ".endc"
    result = run(deck(corner, "unit currents", body, vdd=vdd), corner.workdir, "units")
    values = result.values
    table = {}
    for index, temp in enumerate(temps):
        try:
            table[temp] = (values[f"unit_ptat_{index}"], values[f"unit_ctat_{index}"],
                           values[f"total_{index}"])
        except KeyError as error:
            raise MeasurementError(f"unit current run printed no {error}") from error
        if min(table[temp][:2]) <= 0:
            raise MeasurementError(f"unit current not positive at {temp} C: {table[temp]}")
    return table


# ---------------------------------------------------------------------------
# Period model and code choice
# ---------------------------------------------------------------------------

@dataclass
class StagePoint:
    """Effective trip point (V) and hand-off time (s) of one stage at one temperature."""
    trip: float
    hand: float


def model_period(scale, units, trip, hand, ptat, ctat):
    """T = 9 (k V_TRIP / (p a + c b) + t_HAND), with k the calibrated capacitance."""
    current = ptat * units[0] + ctat * units[1]
    return STAGES * (scale * trip / current + hand)


def balance_ratio(units, stages, scale, total_units=256.0):
    """PTAT share x of the code sum that makes the 0 C and 70 C periods equal."""
    def error(share):
        ptat, ctat = share * total_units, (1 - share) * total_units
        cold = model_period(scale, units[COLD], stages[COLD].trip, stages[COLD].hand, ptat, ctat)
        hot = model_period(scale, units[HOT], stages[HOT].trip, stages[HOT].hand, ptat, ctat)
        return cold - hot

    low, high = 1e-3, 1 - 1e-3
    if error(low) * error(high) > 0:
        raise MeasurementError("no PTAT share balances the 0 C and 70 C periods")
    return brentq(error, low, high, xtol=1e-6)


def codes_for(share, units, stage, scale, target_s):
    """Integer codes on the share line that give the target period at 27 C."""
    def error(total):
        return model_period(scale, units, stage.trip, stage.hand, share * total, (1 - share) * total) - target_s

    total = brentq(error, 1.0, 10.0 * CODE_MAX)
    best = None
    for ptat in range(int(share * total) - 2, int(share * total) + 3):
        for ctat in range(int((1 - share) * total) - 2, int((1 - share) * total) + 3):
            if not (0 <= ptat <= CODE_MAX and 0 <= ctat <= CODE_MAX):
                continue
            miss = abs(model_period(scale, units, stage.trip, stage.hand, ptat, ctat) - target_s)
            ratio_miss = abs(ptat / max(ptat + ctat, 1) - share)
            key = (round(miss / target_s, 4), ratio_miss)
            if best is None or key < best[0]:
                best = (key, (ptat, ctat))
    if best is None:
        raise MeasurementError(f"the target period needs codes beyond {CODE_MAX} (share {share:.3f})")
    return best[1]


def codes_for_current(share, units, current):
    """Integer codes nearest to a charging current, close to the PTAT share."""
    best = None
    total = current / (share * units[0] + (1 - share) * units[1])
    for ptat in range(int(share * total) - 3, int(share * total) + 4):
        for ctat in range(int((1 - share) * total) - 3, int((1 - share) * total) + 4):
            if not (0 <= ptat <= CODE_MAX and 0 <= ctat <= CODE_MAX):
                continue
            miss = abs(ptat * units[0] + ctat * units[1] - current) / current
            key = (round(miss, 4), abs(ptat / max(ptat + ctat, 1) - share))
            if best is None or key < best[0]:
                best = (key, (ptat, ctat))
    if best is None:
        raise MeasurementError(f"a charging current of {current * 1e9:.3f} nA needs codes beyond {CODE_MAX}")
    return best[1]


# ---------------------------------------------------------------------------
# Ring transients
# ---------------------------------------------------------------------------

def ring_body(ptat, ctat, stop, step, shunt=None):
    """Whole circuit from its operating point with the token in stage 1.

    The run stops at the second end of stage 1, so it covers one period and
    one stage. shunt (F) replaces the capacitance that ring_start.inc puts
    on every node. ngspice takes the first cshunt option of a deck and warns
    of the second, so the replacement comes ahead of the include.
    """
    return f"""
vdd   vdd 0 {{vdd}}
{pins(ptat, ctat)}
xtop  vdd 0 {PIN_LIST} tick ready spantick
ctick tick 0 50f
cready ready 0 50f
{f".option cshunt={shunt:g}" if shunt else ""}
.include {ROOT / "benches/ring_start.inc"}
.control
save v(tick) v(xtop.cn) i(vdd)
stop when v(tick) < 0.3
tran 10u {stop} 0 {step}
delete all
stop when v(tick) > 0.8
resume
delete all
stop when v(tick) < 0.3
resume
write ring_data.raw v(tick) v(xtop.cn) i(vdd)
.endc
"""


@dataclass
class RingRun:
    period: float
    supply_current: float
    cn_peak: float
    retries: int = 0
    shunt: float = 0.0


def ring_period(corner, ptat, ctat, expected, temp=None, vdd=None, name="ring", shunt=None):
    """Period (s) between two ends of stage 1, and the supply current averaged over it.

    A run that stops with "timestep too small" is repeated with a 5 us
    step limit, and then with a 2 us limit, as the ring bench does.
    Whether a hand-off converges with the kit's PSP model rests on rounding.
    The capacitance that the run put on every node is read from its log.
    """
    workdir = corner.workdir / name
    supply = float(corner.vdd if vdd is None else vdd)
    title = f"ring at codes {ptat} and {ctat}"
    for retries, step in enumerate(STEP_LIMITS):
        body = ring_body(ptat, ctat, 4 * expected, step, shunt)
        try:
            result = run(deck(corner, title, body, temp=temp, vdd=vdd), workdir,
                         name if retries == 0 else f"{name}_retry{retries}")
            break
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or retries == len(STEP_LIMITS) - 1:
                raise
    data = read_raw(workdir / "ring_data.raw", ["v(tick)", "v(xtop.cn)", "i(vdd)"])
    time, tick = data["time"], data["v(tick)"]
    edges = crossings(time, tick, supply / 2, "falling")
    if len(edges) < 2:
        raise MeasurementError(f"{name}: {len(edges)} falling tick edges, need 2")
    first, second = edges[0], edges[1]
    window = (time >= first) & (time <= second)
    current = -np.trapezoid(data["i(vdd)"][window], time[window]) / (second - first)
    return RingRun(second - first, float(current), float(np.max(data["v(xtop.cn)"][window])), retries,
                   node_shunt(result.log))


# ---------------------------------------------------------------------------
# Effective trip points
# ---------------------------------------------------------------------------

def stage_points(corner, extra="", name="stage_ramp"):
    """Effective trip point and t_HAND at 0, 27 and 70 C from the stage ramp bench.

    Lines in extra go into the deck ahead of its control block.
    """
    text = (ROOT / "benches/stage_ramp.sp").read_text().splitlines()
    body = "\n".join(line for line in text[1:] if not re.match(r"\s*\.include\s+spice/", line, re.I))
    body = body.replace(".end\n", "\n") if body.rstrip().endswith(".end") else body
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    if extra:
        if len(re.findall(r"^\.control\s*$", body, re.M)) != 1:
            raise MeasurementError("stage ramp deck has no single control block to put lines ahead of")
        body = re.sub(r"^\.control\s*$", lambda match: extra.rstrip() + "\n\n.control", body, flags=re.M)
    values = run(deck(corner, "stage ramp", body), corner.workdir, name).values
    points = {}
    for temp, label in ((COLD, "0c"), (ROOM, "27c"), (HOT, "70c")):
        try:
            points[temp] = StagePoint(values[f"vtrip_eff_mv_{label}"] * 1e-3, values[f"thand_us_{label}"] * 1e-6)
        except KeyError as error:
            raise MeasurementError(f"stage ramp printed no {error}") from error
    return points


def trimmed_codes(corner, confirm_runs=4):
    """Codes for the target period at 27 C, and the confirmed period (s).

    The first code comes from the DC model. After one ring run the model is
    scaled to it, and after two the period is fitted as A / I_CH + B through
    the last two runs. The code returned is the one whose own ring run came
    closest to the target, so its period is always a simulated one.
    """
    stages = stage_points(corner)
    units = unit_currents(corner, (COLD, ROOM, HOT), 0.5 * stages[ROOM].trip + 0.1)
    pairs = {temp: units[temp][:2] for temp in units}
    scale = SCALE_GUESS
    target = TARGET_MS * 1e-3
    share = balance_ratio(pairs, stages, scale)
    ptat, ctat = codes_for(share, pairs[ROOM], stages[ROOM], scale, target)
    history = []
    for attempt in range(confirm_runs):
        confirm = ring_period(corner, ptat, ctat, target, temp=ROOM, vdd=1.2, name=f"confirm{attempt}")
        current = ptat * pairs[ROOM][0] + ctat * pairs[ROOM][1]
        history.append(Confirmed(ptat, ctat, current, confirm))
        if abs(confirm.period / target - 1) <= CONFIRM_TOLERANCE or attempt == confirm_runs - 1:
            break
        if len(history) > 1 and history[-2].current != history[-1].current:
            first, second = history[-2], history[-1]
            slope = (first.run.period - second.run.period) / (1 / first.current - 1 / second.current)
            wanted = slope / (target - (first.run.period - slope / first.current))
        else:
            scale = (confirm.period / STAGES - stages[ROOM].hand) * current / stages[ROOM].trip
            share = balance_ratio(pairs, stages, scale)
            wanted = current * confirm.period / target
        ptat, ctat = codes_for_current(share, pairs[ROOM], wanted)
        if any((entry.ptat, entry.ctat) == (ptat, ctat) for entry in history):
            break
    best = min(history, key=lambda entry: abs(entry.run.period - target))
    return Trim(best.ptat, best.ctat, share, best.run, pairs, stages, len(history))


@dataclass
class Confirmed:
    ptat: int
    ctat: int
    current: float
    run: RingRun


@dataclass
class Trim:
    ptat: int
    ctat: int
    share: float
    confirm: RingRun
    units: dict
    stages: dict
    ring_runs: int = 1


# Charge per volt moved at a hand-off before the first ring run: C_L plus C_CN.
SCALE_GUESS       = 3.2e-12
CONFIRM_TOLERANCE = 0.003
