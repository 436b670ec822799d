#!/usr/bin/env python3
"""Logic power estimate from a d_cosim toggle count

Reads the VCD that the co-simulation wrote, the synthesised netlist and a
Liberty file, and prints "logic_toggles = N", "logic_clock_transitions = N"
and "logic_power_mw = X". Every input that cannot be read makes the command
exit non-zero without printing a figure.
"""

import argparse
import math
import re
import sys
from pathlib import Path

DEFAULT_SLEW_NS = 0.1
DEFAULT_PORT_LOAD = "sg13g2_buf_1/A"


class PowerError(Exception):
    pass


def progress(message):
    print(f"logic_power: {message}", file=sys.stderr, flush=True)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{what} {path} does not exist")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PowerError(f"cannot read {what} {path}: {error}") from error


# Liberty

LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.args and group.args[0] == name:
                return group
        return None


def unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == '"' and text[-1] == '"' else text


def parse_liberty(text):
    """Group tree of a Liberty file: simple and complex attributes, nested groups."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.replace("\\\n", " ")
    tokens = LIBERTY_TOKEN.findall(text)
    position = 0

    def expect(token):
        nonlocal position
        if position >= len(tokens) or tokens[position] != token:
            found = tokens[position] if position < len(tokens) else "end of file"
            raise PowerError(f"Liberty: expected '{token}', found '{found}'")
        position += 1

    def parse_body(group):
        nonlocal position
        while True:
            if position >= len(tokens):
                raise PowerError(f"Liberty: group {group.kind} is not closed")
            token = tokens[position]
            if token == "}":
                position += 1
                return
            if token in "{}();:,":
                raise PowerError(f"Liberty: unexpected '{token}' in group {group.kind}")
            name = token
            position += 1
            if position >= len(tokens):
                raise PowerError("Liberty: file ends inside a statement")
            if tokens[position] == ":":
                position += 1
                value = []
                while position < len(tokens) and tokens[position] not in (";", "}"):
                    value.append(tokens[position])
                    position += 1
                if not value:
                    raise PowerError(f"Liberty: attribute {name} has no value")
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
                group.attributes[name] = unquote(" ".join(value))
            elif tokens[position] == "(":
                position += 1
                args = []
                while position < len(tokens) and tokens[position] != ")":
                    if tokens[position] != ",":
                        args.append(unquote(tokens[position]))
                    position += 1
                expect(")")
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    sub = Group(name, args)
                    parse_body(sub)
                    group.groups.append(sub)
                else:
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
                    group.complex.setdefault(name, []).append(args)
            else:
                raise PowerError(f"Liberty: cannot read statement at '{name} {tokens[position]}'")

    if not tokens or tokens[0] != "library":
        raise PowerError("Liberty: no library group")
    position = 1
    expect("(")
    args = []
    while position < len(tokens) and tokens[position] != ")":
        args.append(unquote(tokens[position]))
        position += 1
    expect(")")
    expect("{")
    library = Group("library", args)
    parse_body(library)
    return library


def number_list(text):
    try:
        return [float(item) for item in re.split(r"[,\s]+", text.strip()) if item]
    except ValueError as error:
        raise PowerError(f"Liberty: bad number in '{text}'") from error


UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text, base):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnumk]?)" + base + r"\s*", text, flags=re.I)
    if not match:
        raise PowerError(f"Liberty: cannot read unit '{text}'")
    prefix = match.group(2)
    prefix = prefix if prefix in UNIT_SCALE else prefix.lower()
    return float(match.group(1)) * UNIT_SCALE[prefix]


class Table:
    def __init__(self, variables, axes, values):
        self.variables = variables
        self.axes = axes
        self.values = values

    def at(self, slew_ns, load_pf):
        """Entry at the grid point nearest the slew and load, with no interpolation."""
        index = []
        for variable, axis in zip(self.variables, self.axes):
            target = load_pf if "capacitance" in variable else slew_ns
            index.append(min(range(len(axis)), key=lambda i: abs(axis[i] - target)))
        value = self.values
        for i in index:
            value = value[i]
        return value


class Library:
    def __init__(self, root):
        self.root = root
        attributes = root.attributes
        capacitance = root.complex.get("capacitive_load_unit")
        if not capacitance or len(capacitance[0]) != 2:
            raise PowerError("Liberty: no capacitive_load_unit")
        self.cap_unit = float(capacitance[0][0]) * unit_scale("1" + capacitance[0][1], "f")
        self.volt_unit = unit_scale(attributes.get("voltage_unit", "1V"), "V")
        self.time_unit = unit_scale(attributes.get("time_unit", "1ns"), "s")
        if "nom_voltage" not in attributes:
            raise PowerError("Liberty: no nom_voltage")
        self.nom_voltage = float(attributes["nom_voltage"]) * self.volt_unit
        self.templates = {}
        for kind in ("power_lut_template", "lu_table_template"):
            for group in root.children(kind):
                variables = [group.attributes[f"variable_{n}"] for n in (1, 2, 3)
                             if f"variable_{n}" in group.attributes]
                axes = [number_list(group.complex[f"index_{n}"][0][0]) for n in (1, 2, 3)
                        if f"index_{n}" in group.complex]
                self.templates[group.args[0] if group.args else ""] = (variables, axes)
        self.cells = {group.args[0]: group for group in root.children("cell") if group.args}
        if not self.cells:
            raise PowerError("Liberty: no cells")

    def cell(self, name):
        if name not in self.cells:
            raise PowerError(f"Liberty: no cell {name}")
        return self.cells[name]

    @staticmethod
    def pin(cell, name):
        pin = cell.child("pin", name)
        if pin is None:
            raise PowerError(f"Liberty: cell {cell.args[0]} has no pin {name}")
        return pin

    def pin_capacitance_pf(self, cell, name):
        pin = self.pin(cell, name)
        if "capacitance" not in pin.attributes:
            return 0.0
        return float(pin.attributes["capacitance"]) * self.cap_unit / 1e-12

    def table(self, group):
        template = group.args[0] if group.args else "scalar"
        values_text = group.complex.get("values")
        if not values_text:
            raise PowerError(f"Liberty: table {group.kind} has no values")
        rows = [number_list(row) for row in values_text[0]]
        if template == "scalar":
            if len(rows) != 1 or len(rows[0]) != 1:
                raise PowerError("Liberty: scalar table with more than one value")
            return Table([], [], rows[0][0])
        if template not in self.templates:
            raise PowerError(f"Liberty: no template {template}")
        variables, axes = self.templates[template]
        axes = list(axes)
        for n in range(len(variables)):
            if f"index_{n + 1}" in group.complex:
                if n < len(axes):
                    axes[n] = number_list(group.complex[f"index_{n + 1}"][0][0])
                else:
                    axes.append(number_list(group.complex[f"index_{n + 1}"][0][0]))
        if len(variables) == 1:
            if len(rows) != 1 or len(rows[0]) != len(axes[0]):
                raise PowerError(f"Liberty: table {group.kind} does not match its index")
            return Table(variables, axes, rows[0])
        if len(variables) == 2:
            if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
                raise PowerError(f"Liberty: table {group.kind} does not match its index")
            return Table(variables, axes, rows)
        raise PowerError(f"Liberty: template {template} has {len(variables)} variables")

    def energy_pj(self, table_group, slew_ns, load_pf):
        table = self.table(table_group)
        slew = slew_ns * 1e-9 / self.time_unit
        load = load_pf * 1e-12 / self.cap_unit
        value = table.at(slew, load) if table.variables else table.values
        return value * self.cap_unit * self.volt_unit ** 2 / 1e-12


def is_sequential(cell):
    return any(group.kind in ("ff", "latch", "ff_bank", "latch_bank") for group in cell.groups)


def clock_pins(cell):
    return [pin.args[0] for pin in cell.children("pin")
            if pin.attributes.get("clock", "false").lower() == "true"]


def mean_energy(library, groups, edge, slew_ns, load_pf):
    energies = []
    for group in groups:
        tables = group.children(f"{edge}_power") or group.children("power")
        if tables:
            energies.append(library.energy_pj(tables[0], slew_ns, load_pf))
    return sum(energies) / len(energies) if energies else 0.0


def output_energy(library, cell, pin_name, slew_ns, load_pf):
    """Internal energy of one rise and one fall of an output pin, in pJ."""
    groups = library.pin(cell, pin_name).children("internal_power")
    if is_sequential(cell):
        clocks = clock_pins(cell)
        clocked = [group for group in groups if group.attributes.get("related_pin") in clocks]
        groups = clocked or groups
    return (mean_energy(library, groups, "rise", slew_ns, load_pf),
            mean_energy(library, groups, "fall", slew_ns, load_pf))


def input_energy(library, cell, pin_name, slew_ns):
    """Internal energy of one rise and one fall of an input pin, in pJ."""
    groups = library.pin(cell, pin_name).children("internal_power")
    plain = [group for group in groups if "when" not in group.attributes]
    groups = plain or groups
    return (mean_energy(library, groups, "rise", slew_ns, 0.0),
            mean_energy(library, groups, "fall", slew_ns, 0.0))


# Netlist

VERILOG_TOKEN = re.compile(r"\\\S+|\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[A-Za-z_][A-Za-z0-9_$]*"
                           r"|\d+|[()\[\]{};:,.=#]|\S")


def bare(name):
    return name[1:] if name.startswith("\\") else name


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.assigns = []


def parse_netlist(text, top=None):
    """Modules of a structural netlist as Yosys writes it."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"`[^\n]*", " ", text)
    tokens = VERILOG_TOKEN.findall(text)
    modules = {}
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise PowerError("netlist: file ends early")
        token = tokens[position]
        if expected is not None and token != expected:
            raise PowerError(f"netlist: expected '{expected}', found '{token}'")
        position += 1
        return token

    def take_range():
        take("[")
        msb = int(take())
        take(":")
        lsb = int(take())
        take("]")
        return msb, lsb

    def take_expression():
        """Bits of an expression, most significant first: (name, index) or a constant."""
        token = take()
        if token == "{":
            bits = []
            while True:
                bits.extend(take_expression())
                if take() == "}":
                    return bits
        match = re.fullmatch(r"(\d+)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", token)
        if match:
            width = int(match.group(1))
            base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
            digits = match.group(3).replace("_", "")
            if re.search(r"[xXzZ?]", digits):
                return [("const", "x")] * width
            value = int(digits, base)
            return [("const", str((value >> i) & 1)) for i in reversed(range(width))]
        if not re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", token):
            raise PowerError(f"netlist: cannot read expression at '{token}'")
        name = bare(token)
        if peek() == "[":
            take("[")
            msb = int(take())
            if peek() == ":":
                take(":")
                lsb = int(take())
                take("]")
                step = -1 if msb >= lsb else 1
                return [(name, i) for i in range(msb, lsb + step, step)]
            take("]")
            return [(name, msb)]
        return [("whole", name)]

    while position < len(tokens):
        if take() != "module":
            continue
        module = Module(bare(take()))
        if peek() == "(":
            take("(")
            while peek() != ")":
                token = take()
                if token != ",":
                    module.ports.append(bare(token))
            take(")")
        take(";")
        while True:
            token = take()
            if token == "endmodule":
                break
            if token in ("input", "output", "inout", "wire", "reg"):
                if peek() in ("wire", "reg", "logic"):
                    take()
                bit_range = take_range() if peek() == "[" else None
                while True:
                    name = bare(take())
                    if bit_range is not None:
                        module.ranges[name] = bit_range
                    if token in ("input", "output", "inout"):
                        module.directions[name] = token
                    separator = take()
                    if separator == ";":
                        break
                    if separator != ",":
                        raise PowerError(f"netlist: bad declaration near '{name}'")
            elif token == "assign":
                left = take_expression()
                take("=")
                right = take_expression()
                take(";")
                module.assigns.append((left, right))
            elif re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", token):
                cell_type = bare(token)
                if peek() == "#":
                    raise PowerError(f"netlist: parameters on instance of {cell_type} are not supported")
                instance = bare(take())
                take("(")
                connections = {}
                while peek() != ")":
                    if take() != ".":
                        raise PowerError(f"netlist: instance {instance} must connect pins by name")
                    pin = bare(take())
                    take("(")
                    connections[pin] = take_expression() if peek() != ")" else []
                    take(")")
                    if peek() == ",":
                        take(",")
                take(")")
                take(";")
                module.instances.append((cell_type, instance, connections))
            else:
                raise PowerError(f"netlist: cannot read statement at '{token}'")
        modules[module.name] = module

    if not modules:
        raise PowerError("netlist: no module")
    if top is None:
        if len(modules) != 1:
            raise PowerError("netlist: more than one module, name the top one")
        return next(iter(modules.values()))
    if top not in modules:
        raise PowerError(f"netlist: no module {top}")
    return modules[top]


class Nets:
    """Bits of a module with the aliases that its assign statements make."""

    def __init__(self, module):
        self.module = module
        self.parent = {}
        for left, right in module.assigns:
            left, right = self.expand(left), self.expand(right)
            if len(left) != len(right):
                raise PowerError("netlist: assign with unequal widths")
            for a, b in zip(left, right):
                self.union(a, b)

    def expand(self, bits):
        result = []
        for bit in bits:
            if bit[0] == "whole":
                name = bit[1]
                if name in self.module.ranges:
                    msb, lsb = self.module.ranges[name]
                    step = -1 if msb >= lsb else 1
                    result.extend((name, i) for i in range(msb, lsb + step, step))
                else:
                    result.append((name, None))
            else:
                result.append(bit)
        return result

    def find(self, bit):
        while self.parent.get(bit, bit) != bit:
            bit = self.parent[bit]
        return bit

    def union(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[a] = b

    def aliases(self, bit):
        root = self.find(bit)
        members = {bit}
        for other in list(self.parent):
            if self.find(other) == root:
                members.add(other)
        members.add(root)
        return members


# VCD

class Waves:
    def __init__(self, timescale_s, variables, changes):
        self.timescale_s = timescale_s
        self.variables = variables
        self.changes = changes


def parse_vcd(text):
    """Variables by scope and each identifier's value changes as (time, value)."""
    words = text.split()
    position = 0
    timescale_s = None
    scope = []
    variables = {}
    changes = {}
    widths = {}

    def until_end():
        nonlocal position
        collected = []
        while position < len(words) and words[position] != "$end":
            collected.append(words[position])
            position += 1
        if position >= len(words):
            raise PowerError("VCD: declaration without $end")
        position += 1
        return collected

    while position < len(words):
        word = words[position]
        position += 1
        if word == "$enddefinitions":
            until_end()
            break
        if word == "$timescale":
            unit = "".join(until_end())
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", unit)
            if not match:
                raise PowerError(f"VCD: cannot read timescale '{unit}'")
            scale = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            timescale_s = int(match.group(1)) * scale[match.group(2)]
        elif word == "$scope":
            fields = until_end()
            if len(fields) != 2:
                raise PowerError("VCD: bad $scope")
            scope.append(fields[1])
        elif word == "$upscope":
            until_end()
            if not scope:
                raise PowerError("VCD: $upscope outside any scope")
            scope.pop()
        elif word == "$var":
            fields = until_end()
            if len(fields) < 4:
                raise PowerError("VCD: bad $var")
            try:
                width = int(fields[1])
            except ValueError as error:
                raise PowerError(f"VCD: bad width in $var {' '.join(fields)}") from error
            code, name = fields[2], bare(fields[3])
            bit_range = None
            rest = "".join(fields[4:])
            match = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", rest)
            if match:
                msb = int(match.group(1))
                lsb = int(match.group(2)) if match.group(2) is not None else msb
                bit_range = (msb, lsb)
            elif rest:
                raise PowerError(f"VCD: cannot read $var {' '.join(fields)}")
            if bit_range is None and width > 1:
                bit_range = (width - 1, 0)
            if bit_range is not None and abs(bit_range[0] - bit_range[1]) + 1 != width:
                raise PowerError(f"VCD: range of {name} does not match its width")
            variables.setdefault(".".join(scope), {})[name] = (code, width, bit_range)
            widths[code] = width
            changes.setdefault(code, [])
        elif word.startswith("$"):
            until_end()
        else:
            raise PowerError(f"VCD: unexpected '{word}' in the header")

    if timescale_s is None:
        raise PowerError("VCD: no $timescale")
    if not variables:
        raise PowerError("VCD: no variables")

    time = None
    while position < len(words):
        word = words[position]
        position += 1
        if word.startswith("#"):
            try:
                time = int(word[1:])
            except ValueError as error:
                raise PowerError(f"VCD: bad time '{word}'") from error
        elif word in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif word == "$comment":
            until_end()
        elif word[0] in "bB":
            if position >= len(words):
                raise PowerError("VCD: vector value without identifier")
            code = words[position]
            position += 1
            value = word[1:].lower()
            if code not in widths or not re.fullmatch(r"[01xz]+", value):
                raise PowerError(f"VCD: bad vector change '{word} {code}'")
            if time is None:
                raise PowerError("VCD: value change before the first time")
            width = widths[code]
            if len(value) > width:
                raise PowerError(f"VCD: value wider than its variable '{word} {code}'")
            fill = value[0] if value[0] in "xz" else "0"
            changes[code].append((time, value.rjust(width, fill)))
        elif word[0] in "rR":
            position += 1
        elif word[0] in "01xXzZ":
            code = word[1:]
            if code not in widths:
                raise PowerError(f"VCD: bad scalar change '{word}'")
            if time is None:
                raise PowerError("VCD: value change before the first time")
            changes[code].append((time, word[0].lower().rjust(widths[code], word[0].lower())))
        else:
            raise PowerError(f"VCD: cannot read '{word}'")
    if time is None:
        raise PowerError("VCD: no value changes")
    return Waves(timescale_s, variables, changes)


def count_edges(changes, width, position, start, stop):
    """Rises and falls of one bit within start <= t < stop, in VCD ticks."""
    rises = falls = 0
    previous = None
    for time, value in changes:
        bit = value[position]
        if previous in ("0", "1") and bit in ("0", "1") and bit != previous and start <= time < stop:
            if bit == "1":
                rises += 1
            else:
                falls += 1
        previous = bit
    return rises, falls


# Estimate

class Estimate:
    def __init__(self):
        self.toggles = 0
        self.clock_transitions = 0
        self.energy_pj = 0.0


def pick_scope(waves, module, scope):
    if scope is not None:
        if scope not in waves.variables:
            raise PowerError(f"VCD: no scope {scope}")
        return scope
    names = set(module.ranges) | set(module.directions)
    for _, _, connections in module.instances:
        for bits in connections.values():
            names.update(bit[1] if bit[0] == "whole" else bit[0] for bit in bits)
    best = max(waves.variables, key=lambda name: len(names & set(waves.variables[name])))
    if not names & set(waves.variables[best]):
        raise PowerError("VCD: no scope holds the netlist's nets")
    return best


def estimate(library, module, waves, scope, start_ns, window_ns, slew_ns, vdd, port_load_pf):
    if window_ns <= 0:
        raise PowerError("the window must be longer than zero")
    nets = Nets(module)
    scope = pick_scope(waves, module, scope)
    signals = waves.variables[scope]
    start = round(start_ns * 1e-9 / waves.timescale_s)
    stop = round((start_ns + window_ns) * 1e-9 / waves.timescale_s)

    # Find every pin on every net
    loads = {}
    drivers = []
    clocks = []
    for cell_type, instance, connections in module.instances:
        cell = library.cell(cell_type)
        for pin_name, bits in connections.items():
            bits = nets.expand(bits)
            if len(bits) > 1:
                raise PowerError(f"netlist: pin {instance}.{pin_name} has {len(bits)} bits")
            if not bits or bits[0][0] == "const":
                continue
            root = nets.find(bits[0])
            direction = library.pin(cell, pin_name).attributes.get("direction", "")
            if direction == "output":
                drivers.append((cell, instance, pin_name, root))
            elif direction == "input":
                loads[root] = loads.get(root, 0.0) + library.pin_capacitance_pf(cell, pin_name)
                if is_sequential(cell) and pin_name in clock_pins(cell):
                    clocks.append((cell, instance, pin_name, root))
            else:
                raise PowerError(f"Liberty: pin {cell_type}/{pin_name} has direction '{direction}'")

    # Load the module's outputs with the next stage's input
    for name, direction in module.directions.items():
        if direction == "output":
            for bit in nets.expand([("whole", name)]):
                root = nets.find(bit)
                loads[root] = loads.get(root, 0.0) + port_load_pf

    def edges(root):
        for bit in sorted(nets.aliases(root), key=str):
            name, index = bit
            if name not in signals:
                continue
            code, width, bit_range = signals[name]
            if bit_range is None:
                if index is not None:
                    continue
                position = 0
            else:
                msb, lsb = bit_range
                if index is None or not min(msb, lsb) <= index <= max(msb, lsb):
                    continue
                position = msb - index if msb >= lsb else index - msb
            return count_edges(waves.changes[code], width, position, start, stop)
        name, index = root
        label = name if index is None else f"{name}[{index}]"
        raise PowerError(f"VCD: net {label} is not in scope {scope}")

    result = Estimate()

    # Add each output's internal energy and the charge of its load
    for cell, instance, pin_name, root in drivers:
        load = loads.get(root, 0.0)
        rise_pj, fall_pj = output_energy(library, cell, pin_name, slew_ns, load)
        rises, falls = edges(root)
        result.toggles += rises + falls
        result.energy_pj += rises * (rise_pj + load * vdd ** 2) + falls * fall_pj

    # Add each flop's clock pin energy
    for cell, instance, pin_name, root in clocks:
        rise_pj, fall_pj = input_energy(library, cell, pin_name, slew_ns)
        rises, falls = edges(root)
        result.clock_transitions += rises + falls
        result.energy_pj += rises * rise_pj + falls * fall_pj

    return result


def port_load(library, text):
    if text.lower() == "none":
        return 0.0
    if "/" not in text:
        raise PowerError(f"port load '{text}' is not CELL/PIN")
    cell_name, pin_name = text.split("/", 1)
    return library.pin_capacitance_pf(library.cell(cell_name), pin_name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic power from a VCD and Liberty energies")
    parser.add_argument("--vcd", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--window-ns", type=float, required=True)
    parser.add_argument("--start-ns", type=float, default=0.0)
    parser.add_argument("--top", default=None)
    parser.add_argument("--scope", default=None)
    parser.add_argument("--slew-ns", type=float, default=DEFAULT_SLEW_NS)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--port-load", default=DEFAULT_PORT_LOAD)
    args = parser.parse_args(argv)

    try:
        progress(f"reading Liberty {args.liberty}")
        library = Library(parse_liberty(read_text(args.liberty, "Liberty")))
        progress(f"reading netlist {args.netlist}")
        module = parse_netlist(read_text(args.netlist, "netlist"), args.top)
        progress(f"reading VCD {args.vcd}")
        waves = parse_vcd(read_text(args.vcd, "VCD"))
        vdd = args.vdd if args.vdd is not None else library.nom_voltage
        load = port_load(library, args.port_load)
        progress(f"table point: input transition nearest {args.slew_ns} ns, load nearest each net's; "
                 f"VDD {vdd} V; output port load {load:.6g} pF")
        result = estimate(library, module, waves, args.scope, args.start_ns, args.window_ns,
                          args.slew_ns, vdd, load)
        power_mw = result.energy_pj / args.window_ns
        if not math.isfinite(power_mw):
            raise PowerError("the estimate is not a number")
    except PowerError as error:
        print(f"logic_power: error: {error}", file=sys.stderr)
        return 1

    progress(f"{len(module.instances)} cells, window {args.window_ns} ns from {args.start_ns} ns")
    print(f"logic_toggles = {result.toggles}")
    print(f"logic_clock_transitions = {result.clock_transitions}")
    print(f"logic_power_mw = {power_mw:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
