# ---------------------------------------------------------------------------
# model.py  parameters and runs of the spantick_va period model
# ---------------------------------------------------------------------------

import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .ngspice import node_shunt, run
from .period import MeasurementError, crossings
from .raw import read_raw
from .search import BITS, DEFAULT, PIN_LIST, ROOT, STAGES, StagePoint, deck, pins, stage_points, unit_currents

OSDI = ROOT / "build/va/spantick_va.osdi"

# cn sits just above Q near the trip, 30 mV above it at tt in the ring bench
CN_ABOVE_TRIP = 0.03

# The arrays pull cn towards vdd at the operating point of the stage ramp,
# and its charge falling onto Q at the start carried Q past the trip at once
# (0.32 V against 0.20 V in the ring at ff_hot). cn is therefore held at vss
# until stage 1 starts, so Q reaches the trip at the ring's own slope.
CN_CLAMP = """vclamp_cn clamp_cn 0 pwl(0 0 2u 0 3u 20)
bclamp_cn cn 0 i = v(cn) * pow(10, -v(clamp_cn))
"""

RAMP_RUN = "stage_ramp_clamped"

# capacitance probes run where the gate lines hold still, as in a hand-off
PROBE_HZ = 1e4

# model runs: periods after the first, whose stage 1 starts with no carried charge
SKIP_PERIODS = 1
MODEL_PERIODS = 2
MODEL_STEP = 10e-6


@dataclass
class Parameters:
    """Model parameters at one corner and temperature, in SI units."""
    i_ptat_unit: float
    i_ctat_unit: float
    c_l: float
    c_cn: float
    v_trip: float
    t_hand: float
    i_leak: float = 0.0

    def card(self, name="spantick_model"):
        values = " ".join(f"{key}={value:.6e}" for key, value in asdict(self).items())
        return f".model {name} spantick_va {values}"

    def current(self, ptat, ctat):
        return ptat * self.i_ptat_unit + ctat * self.i_ctat_unit + self.i_leak

    def estimate(self, ptat, ctat):
        """T = 9 (C_L V_TRIP / I_CH + t_HAND), the period that the model's equations give."""
        current = self.current(ptat, ctat)
        if current <= 0:
            raise MeasurementError(f"no charging current at codes {ptat} and {ctat}")
        return STAGES * (self.c_l * self.v_trip / current + self.t_hand)


# ---------------------------------------------------------------------------
# Capacitances of the built netlist
# ---------------------------------------------------------------------------

def cmim_size(netlist_text):
    """Width and length of the stage's cap_cmim, as the netlist gives them."""
    match = re.search(r"^\.subckt\s+stage\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError("the netlist defines no stage subcircuit")
    caps = re.findall(r"^x\S*\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", match.group(0), re.M | re.I)
    if len(caps) != 1:
        raise MeasurementError(f"the stage holds {len(caps)} cap_cmim devices, expected 1")
    sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", caps[0], re.I))
    if set(sizes) != {"w", "l"}:
        raise MeasurementError(f"cap_cmim of the stage has no w and l: {caps[0].strip()}")
    return sizes["w"], sizes["l"]


def probe_body(cn_voltage, q_voltage, width, length):
    """Whole circuit held in its ring start state, with probes on cn, on Q of an idle stage and on a lone cap_cmim.

    Each probe is a source whose AC current gives the node's capacitance as
    Im(I) / (2 pi f). The 1 S start pins of ring_start.inc hold every Q too,
    but they add only a real current. Q of stage 1, which holds the token, is
    held at the voltage of cn, so its steering switches pass no current and
    the DC current of the cn probe is the arrays' current and every leakage
    into cn, such as that of the steering junctions in their wells at vdd.
    Its trip node is held low, as while it charges, because with Q above the
    trip point the operating point can land in either state of the trigger
    buffer, and in one of them the probe read 70 pA in place of 832 pA at
    ff_hot.
    """
    return f"""
vdd   vdd 0 {{vdd}}
{pins(*DEFAULT)}
xtop  vdd 0 {PIN_LIST} tick ready spantick
ctick tick 0 50f
cready ready 0 50f
vprobe_cn   xtop.cn 0 dc {cn_voltage} ac 0
vprobe_hold xtop.xring.xstage1.q 0 dc {cn_voltage}
vprobe_trip xtop.xring.xstage1.trip 0 dc 0
vprobe_q    xtop.xring.xstage2.q 0 dc {q_voltage} ac 0
vprobe_cmim cmim 0 dc {q_voltage} ac 0
xprobe_cmim cmim 0 cap_cmim w={width} l={length}
.include {ROOT / "benches/ring_start.inc"}
.control
op
let i_cn = i(vprobe_cn)
let v_bp = v(xtop.vbp)
echo "i_cn = $&i_cn"
echo "v_bp = $&v_bp"
alter vprobe_cn acmag = 1
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let c_cn = -imag(i(vprobe_cn)) / (2 * pi * {PROBE_HZ})
echo "c_cn = $&c_cn"
alter vprobe_cn acmag = 0
alter vprobe_q acmag = 1
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let c_q = -imag(i(vprobe_q)) / (2 * pi * {PROBE_HZ})
echo "c_q = $&c_q"
alter vprobe_q acmag = 0
alter vprobe_cmim acmag = 1
ac lin 1 {PROBE_HZ} {PROBE_HZ}
let c_cmim = -imag(i(vprobe_cmim)) / (2 * pi * {PROBE_HZ})
echo "c_cmim = $&c_cmim"
.endc
"""


def node_probes(corner, cn_voltage, q_voltage, temp=None):
    """C at Q of an idle stage, at cn and of the stage's cap_cmim alone (F), and the current into cn (A).

    The probes carry the capacitance that ring_start.inc puts on every node,
    as the ring runs do, and c_shunt gives it. The cap_cmim figure is given
    without it.
    """
    width, length = cmim_size(Path(corner.netlist).read_text())
    body = probe_body(cn_voltage, q_voltage, width, length)
    result = run(deck(corner, "node probes", body, temp=temp), corner.workdir,
                 "probes" if temp is None else f"probes_{temp:g}c")
    values = result.values
    found = {"c_shunt": node_shunt(result.log)}
    for name in ("c_q", "c_cn", "c_cmim"):
        if name not in values:
            raise MeasurementError(f"probe run printed no {name}")
        if not 1e-15 < values[name] < 1e-9:
            raise MeasurementError(f"{name} of {values[name]:.3e} F is no plausible capacitance")
        found[name] = values[name]
    for name in ("i_cn", "v_bp"):
        if name not in values:
            raise MeasurementError(f"probe run printed no {name}")
        found[name] = values[name]
    found["c_cmim"] -= found["c_shunt"]
    return found


# ---------------------------------------------------------------------------
# Parameters from the block benches
# ---------------------------------------------------------------------------

def stage_at(points, temp):
    """Trip point and t_HAND at a temperature, quadratic through the stage ramp's three points."""
    temps = sorted(points)
    if len(temps) != 3:
        raise MeasurementError(f"stage ramp gave {len(temps)} temperatures, need 3")
    if temp in points:
        return points[temp]
    trip = np.polyfit(temps, [points[t].trip for t in temps], 2)
    hand = np.polyfit(temps, [points[t].hand for t in temps], 2)
    return StagePoint(float(np.polyval(trip, temp)), float(np.polyval(hand, temp)))


def ramp_points(corner):
    """Trip point and t_HAND from the stage ramp bench with cn held until stage 1 starts."""
    return stage_points(corner, CN_CLAMP, RAMP_RUN)


def ramp_bias(corner):
    """vbp at the start of each temperature's ramp, from the operating points in the stage ramp's log."""
    order = re.search(r"^foreach t ([-\d. ]+)$", (ROOT / "benches/stage_ramp.sp").read_text(), re.M)
    if not order:
        raise MeasurementError("stage ramp deck has no foreach line over its temperatures")
    temps = [float(value) for value in order.group(1).split()]
    blocks = (corner.workdir / f"{RAMP_RUN}.log").read_text().split("Initial Transient Solution")[1:]
    if len(blocks) != len(temps):
        raise MeasurementError(f"stage ramp log holds {len(blocks)} operating points for {len(temps)} temperatures")
    found = {}
    for temp, block in zip(temps, blocks):
        match = re.search(r"^vbp\s+(\S+)\s*$", block, re.M)
        if not match:
            raise MeasurementError(f"stage ramp operating point at {temp:g} C has no vbp")
        found[temp] = float(match.group(1))
    return found


def trip_body(settings):
    """A cleared stage, as the stage ramp's DC probe, swept in Q at each (temp, vbp) pair."""
    lines = [".option gmin=1e-15 abstol=1e-14", "vdd  vdd  0 {vdd}", "vbias bias 0 0",
             "xprobe vdd 0 bias vdd vdd vdd 0 vdd token_probe tokenb_probe tripb_probe stage",
             "vq xprobe.q 0 0", ".control"]
    for index, (temp, vbp) in enumerate(settings):
        lines += [f"option temp = {temp:g}", f"alter vbias dc = {vbp:.6f}", "dc vq 0.1 0.6 0.1m",
                  "let half = v(vdd)[0] / 2", "let trip = -1", "meas dc trip when v(tripb_probe)=half fall=1",
                  f'echo "trip_{index} = $&trip"', "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def dc_trips(corner, settings):
    """DC trip point (V) of a stage at each (temp, vbp) pair."""
    values = run(deck(corner, "stage trip points", trip_body(settings)), corner.workdir, "trips",
                 may_fail=("trip",)).values
    trips = []
    for index, pair in enumerate(settings):
        value = values.get(f"trip_{index}")
        if value is None or value <= 0:
            raise MeasurementError(f"DC trip sweep gave no trip point at {pair[0]:g} C, vbp {pair[1]:.4f} V")
        trips.append(value)
    return trips


def parameters(corner, temps=None):
    """Model parameters at each temperature (default: the corner's own), with the probes and unit currents.

    The unit currents come from the one-unit replicas on the gate lines, the
    trip point and t_HAND from the stage ramp, and C_L, C_CN and the leakage
    into cn from probes of the whole circuit, with cn just above the trip and
    Q at half of it. The leakage is the probe's cn current less the arrays'
    own at the same voltage.

    The whole circuit loads vbp differently from the stage ramp (at ff_hot
    its V_SG is 5 mV smaller), which moves the trip point. The trip point is
    therefore shifted by the change of the DC trip point between the two
    values of vbp. A second ramp with vbp held at the whole circuit's value
    gave the same figure at ff_hot, but at ss_cold, 0 C its stage 2 latch
    flipped before tripb1 reached mid-supply and the ramp's measure failed.
    """
    temps = [corner.temp] if temps is None else list(temps)
    free = ramp_points(corner)
    ramp_vbp = ramp_bias(corner)
    probes = {temp: node_probes(corner, free[temp].trip + CN_ABOVE_TRIP, free[temp].trip / 2, temp)
              for temp in free}
    settings = [(temp, vbp) for temp in sorted(free) for vbp in (ramp_vbp[temp], probes[temp]["v_bp"])]
    trips = dc_trips(corner, settings)
    points = {temp: StagePoint(free[temp].trip + trips[2 * index + 1] - trips[2 * index], free[temp].hand)
              for index, temp in enumerate(sorted(free))}
    table, units = {}, {}
    for temp in temps:
        stage = stage_at(points, temp)
        guess = stage_at(free, temp).trip
        cn_voltage = guess + CN_ABOVE_TRIP
        if temp not in probes:
            probes[temp] = node_probes(corner, cn_voltage, guess / 2, temp)
        units[temp] = unit_currents(corner, [temp], cn_voltage)[temp]
        unit_ptat, unit_ctat, array = units[temp]
        table[temp] = Parameters(unit_ptat, unit_ctat, probes[temp]["c_q"], probes[temp]["c_cn"], stage.trip,
                                 stage.hand, probes[temp]["i_cn"] - array)
    return table, probes, units


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def tick_periods(time, tick, vdd, skip=SKIP_PERIODS):
    """Periods between falling tick edges, the first skip left out."""
    time = np.asarray(time, dtype=float)
    tick = np.asarray(tick, dtype=float)
    if time.size < 2 or time.shape != tick.shape or not np.all(np.diff(time) >= 0):
        raise MeasurementError("tick waveform is empty, of unequal length or not in time order")
    if not np.all(np.isfinite(tick)):
        raise MeasurementError("tick waveform holds values that are not finite")
    if tick.max() < 0.9 * vdd or tick.min() > 0.1 * vdd:
        raise MeasurementError(f"tick swings from {tick.min():.3f} V to {tick.max():.3f} V, not rail to rail")
    edges = crossings(time, tick, vdd / 2, "falling")
    periods = np.diff(edges)[skip:]
    if periods.size < 1:
        raise MeasurementError(f"{edges.size} falling tick edges, need {skip + 2}")
    return periods


def model_body(parameters, ptat, ctat, stop, load_osdi=False):
    """The model alone at fixed codes, load held high, por_b released after 1 us."""
    osdi = f"pre_osdi {OSDI}\n" if load_osdi else ""
    return f"""
.option method=gear reltol=1e-5
vdd  vdd 0 {{vdd}}
{pins(ptat, ctat)}
vload load 0 {{vdd}}
vpor  por_b 0 pwl(0 0 1u 0 1.1u {{vdd}})
nmodel vdd 0 {PIN_LIST} load por_b tick spantick_model
{parameters.card()}
ctick tick 0 50f
cready ready 0 50f
.control
{osdi}tran 1u {stop} 0 {MODEL_STEP}
write model_data.raw v(tick)
.endc
"""


def model_deck(title, body, vdd):
    return f"* {title}\n.param vdd={vdd}\n{body}\n.end\n"


def model_run_stop(parameters, ptat, ctat, periods=MODEL_PERIODS):
    """Stop time that covers the skipped periods and the measured ones, with a stage to spare."""
    return (SKIP_PERIODS + periods + 0.5) * parameters.estimate(ptat, ctat)


def va_period(parameters, ptat, ctat, vdd, workdir, name="model", load_osdi=False):
    """Mean period (s) of the model at fixed codes."""
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing (make model)")
    stop = model_run_stop(parameters, ptat, ctat)
    body = model_body(parameters, ptat, ctat, stop, load_osdi)
    run(model_deck(f"model at codes {ptat} and {ctat}", body, vdd), workdir, name)
    data = read_raw(Path(workdir) / "model_data.raw", ["v(tick)"])
    return float(np.mean(tick_periods(data["time"], data["v(tick)"], vdd)))


def sweep_body(parameters, codes, vdd, load_osdi=False):
    """One deck that runs the model at each (ptat, ctat) pair and prints period_N for pair N.

    A failed measure keeps its old value, so each period is set to -1 first
    and a pair whose run gave no edges reads -1.
    """
    osdi = f"pre_osdi {OSDI}\n" if load_osdi else ""
    lines = [".option method=gear reltol=1e-5", "vdd  vdd 0 {vdd}"]
    for prefix in ("ptat", "ctat"):
        lines += [f"v{prefix}{bit} {prefix}{bit} 0 0" for bit in range(BITS)]
    lines += ["vload load 0 {vdd}", "vpor  por_b 0 pwl(0 0 1u 0 1.1u {vdd})",
              f"nmodel vdd 0 {PIN_LIST} load por_b tick spantick_model", parameters.card(), "ctick tick 0 50f",
              ".control", osdi.rstrip()]
    for index, (ptat, ctat) in enumerate(codes):
        for prefix, code in (("ptat", ptat), ("ctat", ctat)):
            for bit in range(BITS):
                lines.append(f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        stop = model_run_stop(parameters, ptat, ctat, periods=1)
        lines += [f"tran 1u {stop:.6e} 0 {MODEL_STEP}",
                  "let first = -1", "let second = -1",
                  f"meas tran first when v(tick)={vdd / 2} fall={SKIP_PERIODS + 1}",
                  f"meas tran second when v(tick)={vdd / 2} fall={SKIP_PERIODS + 2}",
                  "if (first > 0) & (second > first)", "let period = second - first", "else", "let period = -1", "end",
                  f'echo "period_{index} = $&period"', "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def va_sweep(parameters, codes, vdd, workdir, name="sweep", load_osdi=False):
    """Periods (s) of the model at each (ptat, ctat) pair, from one ngspice run."""
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing (make model)")
    body = sweep_body(parameters, codes, vdd, load_osdi)
    # Each pair's first tran ends with a measure that may fail, which the
    # deck catches itself, so those lines are allowed.
    result = run(model_deck(f"model sweep of {len(codes)} codes", body, vdd), workdir, name,
                 may_fail=("first", "second"))
    periods = []
    for index, pair in enumerate(codes):
        value = result.values.get(f"period_{index}")
        if value is None or value <= 0:
            raise MeasurementError(f"model sweep gave no period at codes {pair}")
        periods.append(value)
    return np.array(periods)
