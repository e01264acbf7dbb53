# ---------------------------------------------------------------------------
# logic_netlist.py  placed gate netlist of trim_seq as SPICE
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

PORTS = ["vdd", "vss", "por_b", "tick", *(f"ptat{bit}" for bit in range(8)),
         *(f"ctat{bit}" for bit in range(8)), "load", "ready"]


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    instances: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# Cell SPICE
# ---------------------------------------------------------------------------

def read_cells(text):
    """Pin order of every .subckt in the kit's cell SPICE."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"unparsed .subckt line: {line}")
            cells[fields[1]] = [pin for pin in fields[2:] if "=" not in pin]
    return cells


# ---------------------------------------------------------------------------
# Verilog
# ---------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+)|([()\[\]:;,.=]))")


def tokens(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position, found = 0, []
    while True:
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].strip()
            if rest:
                raise NetlistError(f"unparsed Verilog near: {rest[:60]!r}")
            return found
        found.append(next(group for group in match.groups() if group is not None))
        position = match.end()


def statements(text):
    statement = []
    for token in tokens(text):
        statement.append(token)
        if token == ";" or (token == "endmodule" and len(statement) == 1):
            yield statement
            statement = []
    if statement:
        raise NetlistError(f"unterminated statement: {' '.join(statement)}")


def declared_names(statement):
    """Bits of an input, output or wire declaration."""
    rest = statement[1:-1]
    width = None
    if rest[:1] == ["["]:
        if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
            raise NetlistError(f"unparsed range: {' '.join(statement)}")
        width = sorted((int(rest[1]), int(rest[3])))
        rest = rest[5:]
    names = [token for token in rest if token != ","]
    if not names or any(not re.match(r"\\|[A-Za-z_]", name) for name in names):
        raise NetlistError(f"unparsed declaration: {' '.join(statement)}")
    if width is None:
        return names
    return [f"{name}[{bit}]" for name in names for bit in range(width[0], width[1] + 1)]


def connection(tokens_, statement):
    """Net of one .PIN(...) connection, as name or name[bit]."""
    if len(tokens_) == 1 and re.match(r"\\|[A-Za-z_]", tokens_[0]):
        return tokens_[0]
    if len(tokens_) == 4 and tokens_[1] == "[" and tokens_[2].isdigit() and tokens_[3] == "]":
        return f"{tokens_[0]}[{tokens_[2]}]"
    raise NetlistError(f"unsupported connection {' '.join(tokens_) or '(open)'} in: {' '.join(statement)}")


def instance(statement):
    cell, name, body = statement[0], statement[1], statement[2:-1]
    if body[:1] != ["("] or body[-1:] != [")"]:
        raise NetlistError(f"unparsed statement: {' '.join(statement)}")
    inside = body[1:-1]
    result = Instance(cell, name)
    index = 0
    while index < len(inside):
        if inside[index] != "." or index + 2 >= len(inside) or inside[index + 2] != "(":
            raise NetlistError(f"unparsed pin list in: {' '.join(statement)}")
        pin = inside[index + 1]
        close = inside.index(")", index + 3)
        if pin in result.pins:
            raise NetlistError(f"pin {pin} of {name} connected twice")
        result.pins[pin] = connection(inside[index + 3:close], statement)
        index = close + 1
        if index < len(inside):
            if inside[index] != ",":
                raise NetlistError(f"unparsed pin list in: {' '.join(statement)}")
            index += 1
    return result


def read_verilog(text):
    """The one module of a flat gate netlist, as written by OpenROAD."""
    module = None
    ended = False
    for statement in statements(text):
        keyword = statement[0]
        if ended:
            raise NetlistError(f"statement after endmodule: {' '.join(statement)}")
        if keyword == "module":
            if module is not None:
                raise NetlistError("more than one module")
            module = Module(statement[1])
        elif module is None:
            raise NetlistError(f"statement outside a module: {' '.join(statement)}")
        elif keyword in ("input", "output"):
            module.ports += declared_names(statement)
        elif keyword == "wire":
            declared_names(statement)
        elif keyword == "endmodule":
            ended = True
        elif re.match(r"[A-Za-z_]", keyword) and len(statement) > 3 and statement[2] == "(":
            module.instances.append(instance(statement))
        else:
            raise NetlistError(f"unsupported statement: {' '.join(statement)}")
    if module is None or not ended:
        raise NetlistError("no complete module")
    return module


# ---------------------------------------------------------------------------
# SPICE
# ---------------------------------------------------------------------------

def spice_name(name):
    """ptat[7] as ptat7, and an escaped name with its other characters as _."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Names:
    """SPICE names, unique without regard to case as ngspice reads them."""

    def __init__(self, reserved=()):
        self.names = {}
        self.taken = {name.lower(): name for name in reserved}

    def __call__(self, original):
        if original not in self.names:
            name = spice_name(original)
            if name.lower() in self.taken:
                raise NetlistError(f"{original} and {self.taken[name.lower()]} are both {name} in SPICE")
            self.taken[name.lower()] = original
            self.names[original] = name
        return self.names[original]


def subckt(module, cells, include, ports=PORTS):
    """.subckt of the module with the kit's cells in their SPICE pin order."""
    expected = {port for port in ports if port not in SUPPLIES.values()}
    found = {spice_name(port) for port in module.ports}
    if found != expected:
        raise NetlistError(f"ports differ: missing {sorted(expected - found)}, extra {sorted(found - expected)}")

    nets = Names(reserved=SUPPLIES.values())
    for port in module.ports:
        nets(port)
    instances = Names()

    lines = []
    for gate in module.instances:
        if gate.cell not in cells:
            raise NetlistError(f"cell {gate.cell} of {gate.name} is not in the cell SPICE")
        order = cells[gate.cell]
        extra = set(gate.pins) - set(order)
        if extra:
            raise NetlistError(f"{gate.name}: pins {sorted(extra)} are not in the SPICE of {gate.cell}")
        row = []
        for pin in order:
            if pin in SUPPLIES:
                row.append(SUPPLIES[pin])
            elif pin in gate.pins:
                row.append(nets(gate.pins[pin]))
            else:
                raise NetlistError(f"{gate.name}: pin {pin} of {gate.cell} is not connected")
        lines.append(f"X{instances(gate.name)} {' '.join(row)} {gate.cell}")

    return "\n".join([
        f".include {include}",
        "",
        "* Fill cells hold no devices, so the netlist written by the flow leaves",
        "* them out, and so does this one.",
        f".subckt {module.name} {' '.join(ports)}",
        *lines,
        f".ends {module.name}",
        "",
    ])


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root) / CELL_SPICE


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate netlist of trim_seq as SPICE")
    parser.add_argument("verilog", type=Path, help="final netlist of the flow (6_final.v)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cells", type=Path, help="cell SPICE (default: the kit's)")
    arguments = parser.parse_args(argv)

    try:
        cells_path = arguments.cells or kit_cells()
        module = read_verilog(arguments.verilog.read_text())
        body = subckt(module, read_cells(cells_path.read_text()), cells_path)
    except (NetlistError, OSError) as error:
        print(f"{type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

    header = [
        "* " + "-" * 75,
        f"* {arguments.output.name}  trim_seq as placed, in the kit's cells",
        "* " + "-" * 75,
        "",
        f"* Generated by spantick/logic_netlist.py from {arguments.verilog.name}.",
        "",
        "",
    ]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(header) + body)


if __name__ == "__main__":
    main()
