# ---------------------------------------------------------------------------
# merge.py  parallel devices of an extracted netlist merged
# ---------------------------------------------------------------------------
"""Merge the parallel copies of each device in an extracted netlist.

Magic gives every drawn unit of an array its own device, about 1,900 in
the bias core, and the kit's PSP model is evaluated once per device, so a
whole-circuit run on that netlist is several times slower than on the
schematic. Copies with the same nets, model and sizes become one device
with m equal to their count, capacitors between the same two nets are
summed, and dummy resistor segments that carry no current are dropped with
their far net joined to vss.

    python -m spantick.merge EXTRACTED.spice MERGED.spice
"""

import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise ValueError(f"capacitor value not understood: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge(source, target):
    head, devices, caps, others, tail = [], {}, {}, [], []
    order = []
    inside = False
    for line in logical_lines(open(source).read()):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = True
            head.append(line)
        elif keyword == ".ends":
            inside = False
            tail.append(line)
        elif not inside or keyword.startswith("*"):
            (tail if order else head).append(line)
        elif keyword[0] == "x":
            nodes = [t for t in tokens[1:] if "=" not in t]
            params = [t for t in tokens[1:] if "=" in t]
            model = nodes.pop()
            if any(p.lower().startswith("m=") for p in params):
                raise ValueError(f"device already multiplied: {line}")
            if model.lower() in MOS_MODELS:
                drain, gate, source_node, body = nodes
                # source and drain swap freely when their areas agree
                swapped = [p.replace("ad=", "AS=").replace("as=", "ad=").replace("AS=", "as=")
                           .replace("pd=", "PS=").replace("ps=", "pd=").replace("PS=", "ps=")
                           for p in params]
                if sorted(swapped) == sorted(params) and source_node < drain:
                    drain, source_node = source_node, drain
                nodes = [drain, gate, source_node, body]
            key = (tuple(nodes), model, tuple(params))
            if key not in devices:
                devices[key] = 0
                order.append(key)
            devices[key] += 1
        elif keyword[0] == "c":
            first, second = sorted(tokens[1:3])
            caps[(first, second)] = caps.get((first, second), 0.0) + farads(tokens[3])
        elif keyword[0] == "r":
            others.append(line)
        else:
            raise ValueError(f"element of unknown kind: {line}")

    # Dummy segments of R_P tied to vss at one end only keep a short net of
    # their own. They carry no current, and LVS drops them, so they go.
    users = {}
    for key in order:
        for node in set(key[0]):
            users.setdefault(node, []).append(key)
    dummies = {key for key in order if key[1].lower() == "rppd" and "vss" in key[0][:2]
               and all(other[1].lower() == "rppd" and "vss" in other[0][:2]
                       for node in key[0][:2] if node != "vss" for other in users[node])}
    order = [key for key in order if key not in dummies]

    # The far net of a dummy keeps its coupling capacitance. With the dummy
    # gone it would float and leave the DC matrix singular, so it is joined
    # to vss, where the dummy holds it.
    tied = {node for key in dummies for node in key[0][:2] if node != "vss"}
    joined = {}
    for (first, second), value in caps.items():
        first, second = sorted("vss" if node in tied else node for node in (first, second))
        if first != second:
            joined[(first, second)] = joined.get((first, second), 0.0) + value
    caps = joined

    with open(target, "w") as handle:
        handle.write(f"* parallel devices of {source} merged by spantick/merge.py\n")
        handle.write("\n".join(head) + "\n")
        for index, key in enumerate(order):
            nodes, model, params = key
            count = devices[key]
            handle.write(" ".join([f"X{index}", *nodes, model, *params, f"m={count}"]) + "\n")
        handle.write("".join(line + "\n" for line in others))
        for index, ((first, second), value) in enumerate(sorted(caps.items())):
            handle.write(f"C{index} {first} {second} {value:.6g}\n")
        handle.write("\n".join(tail) + "\n")
    return sum(devices.values()), len(order), len(caps), sum(devices[key] for key in dummies)


if __name__ == "__main__":
    total, merged, caps, dropped = merge(sys.argv[1], sys.argv[2])
    print(f"{total} devices merged into {merged}, {dropped} dummy segments dropped, {caps} capacitors")
