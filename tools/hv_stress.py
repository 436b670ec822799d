#!/usr/bin/env python3
"""Terminal stress of the hv devices"""

import argparse
import re
import sys
from pathlib import Path

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("d", "g", "s", "b")

# The kit's model card names these six in its safe operating area
# (VDS_MAX, VGS_MAX, VGD_MAX, VDB_MAX, VSB_MAX, VGB_MAX), so all six are read.
PAIRS = (("vds", "d", "s"), ("vgs", "g", "s"), ("vgd", "g", "d"),
         ("vdb", "d", "b"), ("vsb", "s", "b"), ("vgb", "g", "b"))

# Subcircuits of the kit and of the project that hold no hv device
LEAVES = re.compile(r"(sg13_lv_[np]mos|sg13g2_\w+|cparasitic|cap_cmim|rhigh|rppd|rsil|isolbox)$")

GROUND = ("0", "gnd")
NODES_PER_SAVE = 10
NAMES_PER_SET = 40
NAMES_PER_LIST = 500


class NetlistError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports, origin):
        self.name = name
        self.ports = ports
        self.origin = origin
        self.instances = []


def logical_lines(path, root, seen=None):
    """Lines of a file and of its .include files, continuations joined."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    text = path.read_text()
    text = text.replace("$ROOT", str(root)).replace("${ROOT}", str(root))
    lines = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((f"{path}:{number}", line))
    for where, line in lines:
        include = re.match(r"(?i)\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line)
        if include:
            target = Path(include.group(1))
            if not target.is_absolute():
                target = path.parent / target
            if not target.exists():
                raise NetlistError(f"{where}: included file {target} not found")
            yield from logical_lines(target, root, seen)
        else:
            yield where, line


def split_instance(where, line):
    """Name, nodes and model of an X line."""
    words = [word for word in line.split() if word.lower() != "params:"]
    first_param = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if any("=" not in word for word in words[first_param:]):
        raise NetlistError(f"{where}: garbled parameters in '{line}'")
    head = words[:first_param]
    if len(head) < 2:
        raise NetlistError(f"{where}: instance with no subcircuit in '{line}'")
    if not re.fullmatch(r"x[\w.\[\]]*", head[0], re.I):
        raise NetlistError(f"{where}: garbled instance name in '{line}'")
    return head[0].lower(), [node.lower() for node in head[1:-1]], head[-1].lower()


def read(paths, root):
    """Subcircuits by name, and the instances at the top of the deck."""
    cells = {}
    top = Subcircuit("", [], "top")
    for path in paths:
        current = None
        for where, line in logical_lines(path, root):
            first = line.split()[0].lower()
            if first == ".subckt":
                words = [word for word in line.split()[1:] if "=" not in word and word.lower() != "params:"]
                if current or not words:
                    raise NetlistError(f"{where}: garbled subcircuit line '{line}'")
                name = words[0].lower()
                if name in cells:
                    raise NetlistError(f"{where}: {name} is defined again, first in {cells[name].origin}")
                current = cells[name] = Subcircuit(name, [port.lower() for port in words[1:]], where)
            elif first == ".ends":
                if not current:
                    raise NetlistError(f"{where}: .ends with no subcircuit open")
                current = None
            elif first[0] == "x":
                (current or top).instances.append((where,) + split_instance(where, line))
            elif first[0] == ".":
                continue
            elif not re.fullmatch(r"[a-z]\S*", first):
                raise NetlistError(f"{where}: garbled line '{line}'")
            elif any(word.lower() in HV_MODELS for word in line.split()):
                raise NetlistError(f"{where}: hv device outside an X instance in '{line}'")
        if current:
            raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return cells, top


def walk(cells, scope, prefix, nets, devices):
    """Every hv device under a scope, its terminals on the deck's node names."""
    def node(net):
        if net in nets:
            return nets[net]
        if net in GROUND or net.endswith("!"):
            return net
        return prefix + net

    for where, name, nodes, model in scope.instances:
        path = prefix + name
        if model in HV_MODELS:
            if len(nodes) != len(TERMINALS):
                raise NetlistError(f"{where}: {path} has {len(nodes)} nets, an hv device needs d g s b")
            devices.append((path, model, dict(zip(TERMINALS, map(node, nodes)))))
        elif model in cells:
            cell = cells[model]
            if len(nodes) != len(cell.ports):
                raise NetlistError(f"{where}: {path} has {len(nodes)} nets, {model} has {len(cell.ports)} ports")
            walk(cells, cell, path + ".", dict(zip(cell.ports, map(node, nodes))), devices)
        elif not LEAVES.match(model):
            raise NetlistError(f"{where}: {path} is an instance of {model}, which no file defines")
    return devices


def pairs(devices):
    """The distinct node pairs across terminals, each with the devices and terminals on it."""
    found = {}
    for path, model, nodes in devices:
        for label, first, second in PAIRS:
            a, b = nodes[first], nodes[second]
            if a == b:
                continue
            found.setdefault(tuple(sorted((a, b))), []).append((path, label))
    return found


def vector(node):
    return "0" if node in GROUND else f"v({node})"


def write(devices, out, sources):
    """Save and measure lines of the step deck, and the table of pairs."""
    found = pairs(devices)
    if not found:
        raise NetlistError("no hv device with a voltage across it")
    nodes = sorted({node for pair in found for node in pair} - set(GROUND))
    out.mkdir(parents=True, exist_ok=True)
    banner = [f"* Generated by tools/hv_stress.py from {sources}; do not edit"]

    saves = ["* Nodes of the hv devices"] + banner
    for k in range(0, len(nodes), NODES_PER_SAVE):
        saves.append("save " + " ".join(vector(node) for node in nodes[k:k + NODES_PER_SAVE]))
    (out / "step_hv_save.sp").write_text("\n".join(saves) + "\n")

    # Seed each pair with -1 so that one that cannot be read shows
    measure = ["* Worst voltage across each terminal pair of the hv devices"] + banner
    measure.append(f"let hv_pair_max = vector({len(found)}) * 0 - 1")
    for k, (a, b) in enumerate(found):
        measure.append(f"let hv_pair_max[{k}] = vecmax(abs({vector(a)} - {vector(b)}))")
    measure += ["if vecmin(hv_pair_max) < 0",
                '  echo "ERROR: an hv terminal pair is missing from the record"',
                "  quit 1",
                "end"]

    # ngspice leaves a list index empty when its variable's name holds an
    # underscore, so the index of the worst pair is named without one.
    measure += ["", "* Find the first pair at the worst voltage",
                "let hv_stress_max_v = vecmax(hv_pair_max)",
                "let hv_worst = hv_pair_max ge hv_stress_max_v",
                f"let hv_stress_pair = vecmin(hv_worst * vector({len(found)}) + (1 - hv_worst) * {len(found)})",
                "let hvworst = hv_stress_pair + 1",
                'set hvworst = "$&hvworst"']

    measure += ["", "* Span the hv nodes", f"let hv_nodes = {len(nodes)}", f"let hv_pairs = {len(found)}",
                f"let hv_high = {vector(nodes[0])}", f"let hv_low = {vector(nodes[0])}"]
    for node in nodes[1:]:
        measure.append(f"let hv_high = max(hv_high, {vector(node)})")
        measure.append(f"let hv_low = min(hv_low, {vector(node)})")
    measure.append("let hv_span_max_v = vecmax(hv_high - hv_low)")

    # ngspice returns an empty word for a list index of 1000 or more, so the
    # names are kept in lists of NAMES_PER_LIST and the right one is picked.
    measure += ["", "* Name the worst pair by its first device",
                f"let hvlist = floor(hv_stress_pair / {NAMES_PER_LIST})",
                f"let hvslot = hv_stress_pair - {NAMES_PER_LIST} * hvlist + 1",
                'set hvslot = "$&hvslot"']
    table_name = out / "step_hv_pairs.txt"
    measure += ['echo "hv_nodes = $&hv_nodes"',
                'echo "hv_pairs = $&hv_pairs"',
                'echo "hv_span_max_v = $&hv_span_max_v"',
                'echo "hv_stress_pair = $&hv_stress_pair"',
                'echo "hv_stress_max_v = $&hv_stress_max_v"']
    order = list(found)
    for number, first in enumerate(range(0, len(order), NAMES_PER_LIST)):
        chunk = order[first:first + NAMES_PER_LIST]
        for variable, column in ((f"hvterms{number}", 1), (f"hvdevice{number}", 0)):
            words = [found[pair][0][column] for pair in chunk]
            measure.append(f"set {variable} = ( )")
            for k in range(0, len(words), NAMES_PER_SET):
                measure.append(f"set {variable} = ( ${variable} " + " ".join(words[k:k + NAMES_PER_SET]) + " )")
        measure += [f"if hvlist = {number}",
                    f'  echo "hv worst pair: $hvterms{number}[$hvslot] of $hvdevice{number}[$hvslot], '
                    f'entry $&hv_stress_pair of {table_name}"',
                    "end"]
    (out / "step_hv_measure.sp").write_text("\n".join(measure) + "\n")

    table = ["# pair  worst_device  terminals  node_a  node_b  devices_on_pair  " + banner[0][2:]]
    for k, (a, b) in enumerate(found):
        path, label = found[(a, b)][0]
        table.append(f"{k} {path} {label} {a} {b} {len(found[(a, b)])}")
    (out / "step_hv_pairs.txt").write_text("\n".join(table) + "\n")
    return len(devices), len(found), len(nodes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="deck files and cell netlists")
    parser.add_argument("--out", required=True, help="folder for the generated files")
    parser.add_argument("--root", default=".", help="the project's root, for $ROOT")
    args = parser.parse_args(argv)

    root = Path(args.root).resolve()
    try:
        cells, top = read(args.netlists, root)
        devices = walk(cells, top, "", {}, [])
        if not devices:
            raise NetlistError("no hv device found")
        sources = " ".join(args.netlists) if len(args.netlists) < 4 else f"{args.netlists[0]} and {len(args.netlists) - 1} more"
        count, distinct, nodes = write(devices, Path(args.out), sources)
    except (NetlistError, OSError) as error:
        print(f"hv_stress: {error}", file=sys.stderr)
        return 1
    print(f"hv_stress: {count} hv devices, {distinct} terminal pairs on {nodes} nodes, wrote {args.out}/step_hv_*.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
