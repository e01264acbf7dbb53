# ---------------------------------------------------------------------------
# logic_flow.py  OpenROAD flow of trim_seq and its figures
# ---------------------------------------------------------------------------

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "logic"
CONFIG = ROOT / "flow" / "config.mk"
INPUTS = [ROOT / "rtl" / "trim_seq.sv", *sorted((ROOT / "flow").glob("*.*"))]
DESIGN = "trim_seq"
CORES = 2

PLACED = {"PLACED", "FIRM", "LOCKED", "FIXED", "COVER"}


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to the OpenROAD flow")
    return Path(home)


def make(*targets, log=None):
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *targets]
    result = subprocess.run(command, capture_output=True, text=True)
    if log:
        log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise FlowError(f"make {' '.join(targets)} failed:\n{tail}")
    return result.stdout


def flow_variable(name):
    for line in make(f"print-{name}").splitlines():
        if line.startswith(f"{name}: "):
            return line.split(": ", 1)[1].split()
    raise FlowError(f"the flow does not print {name}")


def input_digest():
    digest = hashlib.sha256(str(flow_home()).encode())
    for path in INPUTS:
        digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()


def run_flow():
    """Run the flow unless a run of the same inputs is complete."""
    results = Path(flow_variable("RESULTS_DIR")[0])
    reports = Path(flow_variable("REPORTS_DIR")[0])
    stamp = WORK / "inputs.sha256"
    digest = input_digest()

    complete = (results / "6_final.odb").is_file() and (reports / "6_drc.lyrdb").is_file()
    if complete and stamp.is_file() and stamp.read_text().strip() == digest:
        return

    # a partial or stale run is removed, because ORFS does not track its config
    stamp.unlink(missing_ok=True)
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    make("finish", log=WORK / "flow.log")
    make("drc", log=WORK / "drc.log")
    stamp.write_text(digest + "\n")


# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------

def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} in the route log")
    return int(counts[-1])


def route_violations(logs, reports):
    log = (logs / "5_2_route.log").read_text()
    drt = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "violation count")
    antenna = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna count")

    # the report must agree with the router's own count
    listed = (reports / "5_route_drc.rpt").read_text().count("violation type:")
    if listed != drt:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the router counted {drt}")
    return drt, antenna


def drc_violations(reports, logs):
    """KLayout items of the kit's deck, as (rule items, global density items)."""
    database = ElementTree.parse(reports / "6_drc.lyrdb").getroot()
    descriptions = {}
    for category in database.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip("'")] = category.findtext("description") or ""
    if not descriptions:
        raise FlowError("6_drc.lyrdb has no rule categories")

    rules = density = 0
    for item in database.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"6_drc.lyrdb item of unknown rule {name!r}")
        # Global density and coverage rules are met by the filler of the
        # whole macro, which a block of 100 um cannot judge.
        if re.search(r"density|coverage", descriptions[name], re.IGNORECASE):
            density += 1
        else:
            rules += 1

    log = (logs / "6_drc.log").read_text()
    total = last_count(log, r"Number of DRC errors: (\d+)", "DRC error count")
    if total != rules + density:
        raise FlowError(f"6_drc.lyrdb holds {rules + density} items, the deck counted {total}")
    return rules, density


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

STA_SCRIPT = """\
read_liberty {lib}
read_verilog {results}/6_final.v
link_design {design}
set ::clock_tree_built 1
source {sdc}
read_spef {results}/6_final.spef
puts "--- setup check"
check_setup -verbose
report_parasitic_annotation -report_unannotated
puts "--- end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end
"""


def unused_ports(netlist):
    """Input bits of the final netlist that no instance pin takes."""
    unused = set()
    for width, name in re.findall(r"^\s*input\s+(\[\d+:0\]\s+)?(\w+);", netlist, re.MULTILINE):
        bits = [f"{name}[{bit}]" for bit in range(int(width.strip()[1:].split(":")[0]) + 1)] if width else [name]
        for bit in bits:
            if not re.search(rf"\(\s*{re.escape(bit)}\s*\)", netlist):
                unused.add(bit)
    return unused


def corner_slack(corner, lib, results):
    """Worst setup and hold slack in ns with one corner loaded."""
    script = WORK / f"sta_{corner}.tcl"
    log = WORK / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(lib=lib, results=results, design=DESIGN,
                                        sdc=ROOT / "flow" / "constraint.sdc"))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise FlowError(f"OpenSTA failed at {corner}, see {log}")

    # Every endpoint is constrained and every net annotated. The word's low
    # bits go straight to the latches and have no net inside trim_seq.
    setup = text.split("--- setup check\n", 1)[1].split("--- end\n", 1)[0]
    netlist = (results / "6_final.v").read_text()
    problems = []
    for line in setup.splitlines():
        name = line.strip()
        if re.fullmatch(r"Found \d+ (partially )?unannotated drivers\.", name):
            continue
        if name in unused_ports(netlist):
            continue
        if name:
            problems.append(name)
    if problems:
        raise FlowError(f"OpenSTA setup check at {corner}: {', '.join(problems)}")

    slack = {}
    for kind in ("max", "min"):
        match = re.search(rf"^worst slack {kind} (-?[0-9.]+)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"no worst {kind} slack at {corner}")
        slack[kind] = float(match.group(1))
    return slack["max"], slack["min"]


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

INSTANCE_SCRIPT = """\
read_db {odb}
foreach inst [[ord::get_db_block] getInsts] {{
    puts "instance [$inst getName] [[$inst getMaster] getName] [$inst getPlacementStatus]"
}}
"""


def placed_masters(results):
    script = WORK / "instances.tcl"
    script.write_text(INSTANCE_SCRIPT.format(odb=results / "6_final.odb"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"openroad could not list the instances:\n{result.stderr[-2000:]}")

    masters = []
    for line in result.stdout.splitlines():
        if not line.startswith("instance "):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise FlowError(f"unparsed instance line: {line}")
        if fields[3] not in PLACED:
            raise FlowError(f"instance {fields[1]} is {fields[3]}")
        masters.append(fields[2])
    if not masters:
        raise FlowError("the final layout has no instances")
    return masters


def liberty_leakage(lib):
    """cell_leakage_power of every cell in A at the library's voltage."""
    text = Path(lib).read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"?1(pW|nW|uW)"?', text)
    voltage = re.search(r"nom_voltage\s*:\s*([0-9.]+)", text)
    if not unit or not voltage:
        raise FlowError(f"{lib} gives no leakage unit or voltage")
    scale = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6}[unit.group(1)] / float(voltage.group(1))

    leakage = {}
    cells = list(re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.MULTILINE))
    for cell, following in zip(cells, cells[1:] + [None]):
        body = text[cell.end():following.start() if following else len(text)]
        power = re.search(r"^\s*cell_leakage_power\s*:\s*([0-9.eE+-]+)", body, re.MULTILINE)
        if power:
            leakage[cell.group(1)] = float(power.group(1)) * scale
    return leakage, float(voltage.group(1))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def measure():
    run_flow()
    results = Path(flow_variable("RESULTS_DIR")[0])
    reports = Path(flow_variable("REPORTS_DIR")[0])
    logs = Path(flow_variable("LOG_DIR")[0])

    drt, antenna = route_violations(logs, reports)
    rules, density = drc_violations(reports, logs)

    setup, hold = [], []
    for corner in ("slow", "fast"):
        libs = flow_variable(f"{corner.upper()}_LIB_FILES")
        if len(libs) != 1:
            raise FlowError(f"{corner} corner has {len(libs)} libraries, expected the cells' only")
        corner_setup, corner_hold = corner_slack(corner, libs[0], results)
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
        setup.append(corner_setup)
        hold.append(corner_hold)

    typical = flow_variable("TYP_LIB_FILES")[0]
    leakage, voltage = liberty_leakage(typical)
    if abs(voltage - 1.2) > 1e-6:
        raise FlowError(f"{typical} is not at 1.2 V")
    masters = placed_masters(results)
    missing = sorted(set(masters) - set(leakage))
    if missing:
        raise FlowError(f"no Liberty leakage for {', '.join(missing)}")

    return {
        "violations": drt + antenna + rules,
        "route_violations": drt,
        "antenna_violations": antenna,
        "drc_violations": rules,
        "density_violations": density,
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "leakage_na": sum(leakage[master] for master in masters) * 1e9,
        "instances": len(masters),
    }


def main():
    parser = argparse.ArgumentParser(description="OpenROAD flow of trim_seq")
    parser.add_argument("--flow-only", action="store_true", help="run the flow, print no figures")
    arguments = parser.parse_args()

    try:
        if arguments.flow_only:
            run_flow()
            return
        figures = measure()
    except (FlowError, OSError, ElementTree.ParseError) as error:
        print(f"{type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
