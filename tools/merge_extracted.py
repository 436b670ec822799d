#!/usr/bin/env python3
"""Merge a flat Magic extraction back into the schematic's named devices.

Magic writes each finger of a multi-finger device as its own instance, names
inner nets after a subcell's pin, and keeps the ring dummies, shorted on one
net. This writes the cell as a subcircuit with the schematic's ports and one
instance for each schematic device, under the schematic's name and nets and
with its w, l and ng, whose junction areas and perimeters are the sums over
the fingers that Magic drew in that instance. Every capacitor that Magic
wrote is kept, with its nets renamed to the schematic's and those between
the same two nets summed, except where that sum is exactly zero; Magic's substrate is the global ground. Devices that share all their nets (the four
quarter sources of a unary cell) share their fingers' areas evenly, since no
simulation can tell them apart. pre_layout=0 leaves the overlap and fringe
capacitance that the extraction holds out of the device model.

A strap table from the layout script (--straps) adds the drawn AVDD straps,
which a capacitance-only extraction leaves out: each segment becomes a
resistor between pieces of AVDD named AVDD__*, and each listed device takes
its source from its own piece.

    merge_extracted.py MAGIC.spice SCHEMATIC.spice OUT.spice [--straps TABLE]
"""

import re
import sys
from collections import defaultdict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
AREAS = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUBSTRATE = "sub"


def number(text):
    """A SPICE number with an optional scale suffix and unit letters."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines with continuations joined, comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
    return lines


def devices(lines, where):
    """MOS subcircuit instances: name, four nets, model and parameters."""
    found = []
    for line in lines:
        if line[0] not in "xX":
            continue
        fields = line.split()
        if "cparasitic" in (f.lower() for f in fields):
            raise ValueError(f"{where}: wire estimate {fields[0]} in a drawn cell")
        params = {}
        for field in fields[6:]:
            name, sep, value = field.partition("=")
            if not sep:
                raise ValueError(f"{where}: unreadable parameter '{field}' in: {line}")
            params[name.lower()] = value
        if len(fields) < 6 or "w" not in params or "l" not in params:
            raise ValueError(f"{where}: not a MOS line with w and l: {line}")
        found.append({"name": fields[0], "nets": fields[1:5], "model": fields[5], "params": params})
    if not found:
        raise ValueError(f"{where}: no devices")
    return found


def fingers_of(device):
    return int(device["params"].get("ng", 1)) * int(device["params"].get("m", 1))


def size(device):
    """Model, length and finger width in nm."""
    p = device["params"]
    return (device["model"], round(number(p["l"]) * 1e9),
            round(number(p["w"]) / int(p.get("ng", 1)) * 1e9))


def subcircuits(lines, where):
    """Each .subckt of Magic's hierarchical netlist: its pins and lines."""
    cells, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            current = cells[fields[1]] = {"pins": fields[2:], "lines": []}
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(line)
        elif fields[0].lower() != ".end":
            raise ValueError(f"{where}: line outside a subcircuit: {line}")
    return cells


def read_straps(path, parts):
    """Strap segments and the source piece of each listed device."""
    segments, sources = [], {}
    with open(path) as handle:
        for number_, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "strap" and len(fields) == 4 and number(fields[3]) > 0:
                segments.append((fields[1], fields[2], fields[3]))
            elif fields[0] == "quarter" and len(fields) == 3 and fields[1] in parts:
                sources[fields[1]] = fields[2]
            else:
                raise ValueError(f"{path}:{number_}: unreadable strap line: {line.strip()}")
    pieces = {a for a, _, _ in segments} | {b for _, b, _ in segments}
    for device, piece in sources.items():
        source = parts[device]["nets"][2]
        if piece not in pieces or not piece.startswith(source + "__"):
            raise ValueError(f"{path}: {device} has its source on {source}, not on a piece {piece} of its straps")
    if not segments or not sources:
        raise ValueError(f"{path}: no straps or no quarters")
    return segments, sources


def merge(magic_path, schematic_path, out_path, straps_path=None):
    schematic = logical_lines(schematic_path)
    header = [line.split() for line in schematic if line.lower().startswith(".subckt")]
    if not header:
        raise ValueError(f"{schematic_path}: no .subckt line")
    cell, ports = header[0][1], header[0][2:]
    parts = {d["name"]: d for d in devices(schematic, schematic_path)}
    cells = subcircuits(logical_lines(magic_path), magic_path)
    if cell not in cells or set(cells[cell]["pins"]) != set(ports):
        raise ValueError(f"{magic_path}: no subcircuit {cell} with the schematic's ports")

    # Flatten: each instance of a device cell is one drawn device
    names = {port: port for port in ports}
    names[SUBSTRATE] = "0"
    drawn, wiring, dummies = {}, [], 0
    for line in cells[cell]["lines"]:
        fields = line.split()
        if fields[0][0] in "cCrR":
            wiring.append((fields[0], fields[1:3], fields[3]))
            continue
        if fields[0][0] not in "xX" or fields[-1] not in cells:
            raise ValueError(f"{magic_path}: not an instance of a device cell: {line}")
        inner = cells[fields[-1]]
        if len(fields) - 2 != len(inner["pins"]):
            raise ValueError(f"{magic_path}: {fields[0]} has {len(fields) - 2} nets for {len(inner['pins'])} pins")
        local = dict(zip(inner["pins"], fields[1:-1]))
        fingers = []
        for inner_line in inner["lines"]:
            inner_fields = inner_line.split()
            nets = [local.get(n, f"{fields[0]}/{n}") for n in inner_fields[1:3]]
            if inner_fields[0][0] in "cCrR":
                wiring.append((f"{inner_fields[0]}_{fields[0]}", nets, inner_fields[3]))
            else:
                finger = devices([inner_line], magic_path)[0]
                finger["nets"] = [local.get(n, f"{fields[0]}/{n}") for n in finger["nets"]]
                fingers.append(finger)
        if all(len(set(f["nets"])) == 1 for f in fingers):
            dummies += 1
            continue
        # ext2spice puts an X before the layout's instance name
        name = fields[0][1:]
        if name not in parts:
            raise ValueError(f"{magic_path}: drawn device {name} is not in the schematic")
        drawn[name] = fingers
    if set(drawn) != set(parts):
        raise ValueError(f"devices in one netlist only: {sorted(set(drawn) ^ set(parts))[:6]}")

    # Name Magic's inner nets after the schematic's, device by device
    pending = dict(drawn)
    while pending:
        progress = False
        for name, fingers in list(pending.items()):
            d, g, s, b = parts[name]["nets"]
            gates = {f["nets"][1] for f in fingers}
            bulks = {f["nets"][3] for f in fingers}
            channel = {n for f in fingers for n in (f["nets"][0], f["nets"][2])}
            if len(gates) != 1 or len(bulks) != 1 or len(channel) != 2:
                raise ValueError(f"{name}: fingers on gates {sorted(gates)}, bulks {sorted(bulks)}, "
                                 f"channels {sorted(channel)}")
            pairs = [(gates.pop(), g), (bulks.pop(), b)]
            known = [n for n in channel if n in names]
            if not known:
                continue
            first = known[0]
            if names[first] not in (d, s):
                raise ValueError(f"{name}: drawn on {names[first]}, schematic on {d} and {s}")
            pairs.append((first, names[first]))
            pairs.append(((channel - {first}).pop(), s if names[first] == d else d))
            for magic_net, net in pairs:
                if names.setdefault(magic_net, net) != net:
                    raise ValueError(f"{name}: net {magic_net} is {names[magic_net]} elsewhere, {net} here")
            del pending[name]
            progress = True
        if not progress:
            raise ValueError(f"no schematic net found for the channels of {sorted(pending)[:4]}")
    taken = defaultdict(set)
    for magic_net, net in names.items():
        taken[net].add(magic_net)
    joined = {net: nets for net, nets in taken.items() if len(nets) > 1}
    if joined:
        raise ValueError(f"several drawn nets for one schematic net: {joined}")

    segments, sources = read_straps(straps_path, parts) if straps_path else ([], {})
    count = sum(len(f) for f in drawn.values())
    out = [f"* {cell}, Magic's extraction with each device's fingers merged",
           f"* Generated by tools/merge_extracted.py from {magic_path}; do not edit",
           f"* {count} fingers into {len(drawn)} devices, {dummies} shorted dummies dropped",
           f".subckt {cell} {' '.join(ports)}"]
    for name in sorted(drawn):
        device, fingers = parts[name], drawn[name]
        if len(fingers) != fingers_of(device) or {size(f) for f in fingers} != {size(device)}:
            raise ValueError(f"{name}: {len(fingers)} fingers of {sorted({size(f) for f in fingers})} "
                             f"drawn against {fingers_of(device)} of {size(device)}")
        total = dict.fromkeys(AREAS, 0.0)
        for finger in fingers:
            swap = names[finger["nets"][0]] != device["nets"][0]
            for area in AREAS:
                total[SWAP[area] if swap else area] += number(finger["params"].get(area, "0"))
        sizes = " ".join(f"{p}={device['params'][p]}" for p in ("w", "l", "ng", "m") if p in device["params"])
        areas = " ".join(f"{a}={total[a]:.6g}" for a in AREAS)
        nets = list(device["nets"])
        if name in sources:
            nets[2] = sources[name]
        out.append(f"{name} {' '.join(nets)} {device['model']} {sizes} {areas} pre_layout=0")
    for index, (a, b, ohm) in enumerate(segments):
        out.append(f"Rstrap{index} {a} {b} {ohm}")

    # Magic's wiring, with the capacitors between each pair of nets summed
    summed = defaultdict(float)
    for element, nets, value in wiring:
        nets = [names.get(n, "w_" + re.sub(r"\W", "_", n)) for n in nets]
        if element[0] in "rR":
            raise ValueError(f"{magic_path}: resistor {element} in a capacitance-only extraction")
        if nets[0] != nets[1]:
            summed[tuple(sorted(nets))] += number(value)
    if not summed:
        raise ValueError(f"{magic_path}: no capacitors")
    # Drop the pairs that sum to exactly zero, which Magic writes as 0
    nonzero = sorted((pair, farad) for pair, farad in summed.items() if farad != 0.0)
    for index, (pair, farad) in enumerate(nonzero):
        out.append(f"Cw{index} {pair[0]} {pair[1]} {farad:.6g}")
    kept, zero = len(nonzero), len(summed) - len(nonzero)
    out.insert(3, f"* {kept} capacitors, {zero} net pairs of zero capacitance dropped")
    out.append(f".ends {cell}")
    with open(out_path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return count, len(drawn), dummies, kept, zero, len(segments)


def main(argv):
    args = argv[1:]
    straps = None
    if "--straps" in args:
        at = args.index("--straps")
        straps = args[at + 1] if at + 1 < len(args) else None
        args = args[:at] + args[at + 2:]
    if len(args) != 3 or ("--straps" in argv and not straps):
        sys.exit("usage: " + __doc__.strip().splitlines()[-1].strip())
    try:
        counts = merge(*args, straps)
    except (OSError, ValueError) as error:
        sys.exit(f"merge_extracted: {error}")
    print("merge_extracted: wrote {}: {} fingers into {} devices, {} dummies dropped, "
          "{} capacitors, {} of zero dropped, {} strap resistors".format(args[2], *counts))


if __name__ == "__main__":
    main(sys.argv)
