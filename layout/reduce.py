#!/usr/bin/env python3
"""Reduce the bank's capacitance-only extraction to the netlist that the loop decks simulate."""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = "vss"


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[afpnumkgt])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def parse(text):
    """The one subcircuit of the extraction: its name, ports, devices and capacitors. The 1e15-ohm
    resistors that hold floating metal at dc are dropped, since that metal is folded away below."""
    name, ports, devices, capacitors = None, None, [], []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError("more than one subcircuit in the extraction")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("."):
            raise NetlistError(f"unexpected control line: {line}")
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            capacitors.append((words[1], words[2], value(words[3])))
        elif head.startswith("rfloat"):
            continue
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1], "params": params})
        else:
            raise NetlistError(f"unexpected element: {line}")
    if name is None:
        raise NetlistError("no subcircuit in the extraction")
    return name, ports, devices, capacitors


def merge_fingers(devices):
    """MOS fingers that share gate, bulk, length and the drain and source pair become one device."""
    merged, others = {}, []
    for device in devices:
        if device["model"] not in MOS:
            others.append(device)
            continue
        d, g, s, b = device["nodes"]
        key = (device["model"], frozenset((d, s)), g, b, device["params"].get("l"))
        params = device["params"]
        copies = int(float(params.get("m", 1)))
        width = value(params["w"]) * copies
        fingers = int(float(params.get("ng", 1))) * copies
        if key in merged:
            merged[key]["w"] += width
            merged[key]["ng"] += fingers
        else:
            merged[key] = {"nodes": (d, g, s, b), "w": width, "ng": fingers}
    result = []
    for index, ((model, _, _, _, length), entry) in enumerate(merged.items()):
        d, g, s, b = entry["nodes"]
        result.append({"name": f"xm{index}", "nodes": [d, g, s, b], "model": model,
                       "params": {"w": f"{entry['w'] * 1e6:.4g}u", "l": length, "ng": str(entry["ng"])}})
    return others + result


def drop_dummies(devices):
    """Devices with every terminal on one net carry no current and no charge."""
    return [device for device in devices if len(set(device["nodes"])) > 1]


def fold_capacitors(capacitors, keep):
    """Parallel capacitors summed, and every net that only capacitors touch removed by the star-mesh
    transform, which leaves the charge that its neighbours see unchanged."""
    pairs = defaultdict(float)
    for a, b, farads in capacitors:
        if a != b:
            pairs[frozenset((a, b))] += farads
    while True:
        touched = defaultdict(dict)
        for pair, farads in pairs.items():
            a, b = tuple(pair)
            touched[a][b] = farads
            touched[b][a] = farads
        floating = [net for net in touched if net not in keep]
        if not floating:
            break
        net = floating[0]
        neighbours = touched[net]
        total = sum(neighbours.values())
        for other in neighbours:
            del pairs[frozenset((net, other))]
        names = sorted(neighbours)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                pairs[frozenset((a, b))] += neighbours[a] * neighbours[b] / total
    return pairs


def write(name, ports, devices, pairs):
    lines = [f"* {name}: reduced from its capacitance-only extraction by layout/reduce.py",
             f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        params = " ".join(f"{key}={value}" for key, value in device["params"].items() if value is not None)
        lines.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {params}")
    for index, (pair, farads) in enumerate(sorted(pairs.items(), key=lambda item: sorted(item[0]))):
        a, b = sorted(pair)
        lines.append(f"cw{index} {a} {b} {farads * 1e15:.5g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def reduce(text):
    name, ports, devices, capacitors = parse(text)
    devices = drop_dummies(merge_fingers(devices))
    keep = set(ports) | {node for device in devices for node in device["nodes"]}
    pairs = fold_capacitors(capacitors, keep)
    return write(name, ports, devices, pairs), sum(c for _, _, c in capacitors), sum(pairs.values())


def main(source, target):
    text, before, after = reduce(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    print(f"{target}: {after * 1e15:.0f} fF of wiring capacitance kept of {before * 1e15:.0f} fF extracted")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: reduce.py EXTRACTED REDUCED", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (NetlistError, KeyError, OSError) as error:
        print(f"reduce failed: {error}", file=sys.stderr)
        sys.exit(1)
