#!/usr/bin/env python3
"""Logic power from OpenSTA"""

import argparse
import json
import math
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import opensta  # noqa: E402

DEFAULT_SLEW_NS = 0.0966
DEFAULT_PORT_LOAD = "sg13g2_buf_1/A"
TIME_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
COMMANDS = ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end")


class PowerError(Exception):
    pass


def progress(message):
    print(f"logic_power: {message}", file=sys.stderr, flush=True)


def check_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{what} {path} does not exist")
    return path.resolve()


# VCD window

def read_header(words):
    """Timescale in seconds, the width of each identifier and the scope paths of a VCD header."""
    position = 0
    timescale_s = None
    scope = []
    scopes = set()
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
            timescale_s = int(match.group(1)) * TIME_SCALE[match.group(2)]
        elif word == "$scope":
            fields = until_end()
            if len(fields) != 2:
                raise PowerError("VCD: bad $scope")
            scope.append(fields[1])
            scopes.add("/".join(scope))
        elif word == "$upscope":
            until_end()
            if not scope:
                raise PowerError("VCD: $upscope outside any scope")
            scope.pop()
        elif word == "$var":
            fields = until_end()
            if len(fields) < 4 or not fields[1].isdigit() or int(fields[1]) < 1:
                raise PowerError(f"VCD: bad $var {' '.join(fields)}")
            widths[fields[2]] = int(fields[1])
        elif word in ("$date", "$version", "$comment"):
            until_end()
        else:
            raise PowerError(f"VCD: unexpected '{word}' in the header")
    else:
        raise PowerError("VCD: no $enddefinitions")

    if timescale_s is None:
        raise PowerError("VCD: no $timescale")
    if not widths:
        raise PowerError("VCD: no variables")
    return timescale_s, widths, scopes, position


def trim_vcd(source, target, start_ns, stop_ns, scope, period_ns):
    """Copy the part of a VCD from start to stop, with the values at start as its dump.

    Changes at start count and changes at stop do not. OpenSTA takes the
    first and last time stamps of the file as its window, so the copy opens
    at start and closes with a bare time stamp at stop.
    """
    text = check_file(source, "VCD").read_text(errors="replace")
    words = text.split()
    timescale_s, widths, scopes, position = read_header(words)
    if scope not in scopes:
        raise PowerError(f"VCD: no scope {scope} among {', '.join(sorted(scopes)[:6])}")
    start = round(start_ns * 1e-9 / timescale_s)
    stop = round(stop_ns * 1e-9 / timescale_s)
    if stop <= start:
        raise PowerError("the window must be longer than zero")

    values = {}
    initial = None
    window = []
    time = None
    toggles = 0
    while position < len(words):
        word = words[position]
        position += 1
        if word.startswith("#"):
            if not word[1:].isdigit():
                raise PowerError(f"VCD: bad time '{word}'")
            if time is not None and int(word[1:]) < time:
                raise PowerError(f"VCD: time {word} runs backwards")
            time = int(word[1:])
            if time >= start and initial is None:
                initial = list(values.values())
            if start <= time < stop:
                window.append(word)
            continue
        if word in COMMANDS:
            continue
        if word == "$comment":
            while position < len(words) and words[position] != "$end":
                position += 1
            position += 1
            continue
        if word[0] in "bB":
            if position >= len(words):
                raise PowerError("VCD: vector value without identifier")
            code = words[position]
            position += 1
            value = word[1:].lower()
            if code not in widths or not re.fullmatch(r"[01xz]+", value) or len(value) > widths[code]:
                raise PowerError(f"VCD: bad vector change '{word} {code}'")
            change = f"b{value} {code}"
        elif word[0] in "01xXzZ" and len(word) > 1:
            code, value = word[1:], word[0].lower()
            if code not in widths:
                raise PowerError(f"VCD: bad scalar change '{word}'")
            change = value + code
        else:
            raise PowerError(f"VCD: cannot read '{word}'")
        if time is None:
            raise PowerError("VCD: value change before the first time")
        if start <= time < stop and code in values:
            toggles += count_toggles(values[code], change, widths[code])
        if time < stop:
            values[code] = change
        if start <= time < stop:
            window.append(change)

    if time is None:
        raise PowerError("VCD: no value changes")
    if initial is None:
        raise PowerError(f"VCD: the record ends at {time * timescale_s / 1e-9:g} ns, before the window")
    # Refuse a record cut short
    # Icarus writes no time stamp when the run ends, only at each change, so a
    # record whose clock runs to the end may stop up to a period early.
    if time < stop - round(period_ns * 1e-9 / timescale_s):
        raise PowerError(f"VCD: the record ends at {time * timescale_s / 1e-9:g} ns, "
                         f"more than a clock period before the window's end at {stop_ns:g} ns")

    # Open the copy with every value as it stood before start
    header = re.match(r"(.*?\$enddefinitions\s+\$end)", text, flags=re.S).group(1)
    lines = [header, f"#{start}", "$dumpvars"] + initial + ["$end"] + window + [f"#{stop}", ""]
    Path(target).write_text("\n".join(lines))
    return toggles


def count_toggles(before, after, width):
    """0 to 1 and 1 to 0 changes of every bit between two values of one variable."""
    def bits(change):
        value = change[1:].split()[0] if change[0] == "b" else change[0]
        fill = value[0] if value[0] in "xz" else "0"
        return value.rjust(width, fill)
    return sum(1 for a, b in zip(bits(before), bits(after)) if {a, b} == {"0", "1"})


# OpenSTA

def power_script(liberty, netlist, vcd, top, scope, clock, period_ns, slew_ns, port_load):
    lines = [
        f"read_liberty {opensta.tcl_path(liberty)}",
        f"read_verilog {opensta.tcl_path(netlist)}",
        f"link_design {top}",
    ]

    # Define the clock and drive every input
    # read_vcd refuses a design without a clock. A virtual clock serves a
    # netlist that has no clock port.
    if clock and clock.lower() != "none":
        lines += [
            f"set clock_ports [get_ports -quiet {{{clock}}}]",
            'if {[llength $clock_ports] != 1} { error "Error: no clock port ' + clock + '" }',
            f"create_clock -name clock -period {period_ns} $clock_ports",
        ]
    else:
        lines.append(f"create_clock -name clock -period {period_ns}")
    lines.append(f"set_input_transition {slew_ns} [all_inputs]")

    # Give the ideal clock the same edge, because its default is zero
    lines.append(f"set_clock_transition {slew_ns} [all_clocks]")

    # Load every output with the next stage's input pin
    # The pin is read at the top of its capacitance range, as OpenSTA reads
    # the pins inside the netlist.
    if port_load:
        cell, pin = port_load.split("/")
        lines += [
            f"set load_pins [get_lib_pins -quiet */{cell}/{pin}]",
            'if {[llength $load_pins] == 0} { error "Error: no library pin ' + port_load + '" }',
            "set load_pin [lindex $load_pins 0]",
            "set load [sta::capacitance_sta_ui [$load_pin capacitance [sta::cmd_scene] max]]",
            'puts "port load $load"',
            "set_load $load [all_outputs]",
        ]

    # Read the activities and report
    lines += [
        f"read_vcd -scope {{{scope}}} {opensta.tcl_path(vcd)}",
        "report_activity_annotation -report_unannotated",
        'puts "power json"',
        "report_power -digits 9 -format json",
    ]
    return "\n".join(lines)


def read_report(output):
    """Annotated and unannotated pins, and the power groups, of the run's output."""
    annotated = re.search(r"^Annotated (\d+) pin activities", output, flags=re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)", output, flags=re.M)
    if not annotated or not unannotated:
        raise PowerError("OpenSTA printed no activity annotation")
    missing = re.findall(r"^ (\S+)$", output.split("Unannotated pins:")[-1].split("power json")[0], flags=re.M)
    if "power json" not in output:
        raise PowerError("OpenSTA printed no power report")
    try:
        groups = json.loads(output.split("power json", 1)[1])
        total = groups["Total"]
        figures = {name: float(total[name]) for name in ("internal", "switching", "leakage", "total")}
    except (ValueError, KeyError, TypeError) as error:
        raise PowerError(f"cannot read the power report: {error}") from None
    return int(annotated.group(1)), int(unannotated.group(1)), missing, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic power from a VCD window, through OpenSTA")
    parser.add_argument("--vcd", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--scope", required=True, help="the netlist's instance in the VCD, as a/b/c")
    parser.add_argument("--window-ns", type=float, required=True)
    parser.add_argument("--start-ns", type=float, default=0.0)
    parser.add_argument("--clock", default=None, help="clock port; none gives a virtual clock")
    parser.add_argument("--period-ns", type=float, default=10.0)
    parser.add_argument("--slew-ns", type=float, default=DEFAULT_SLEW_NS)
    parser.add_argument("--port-load", default=DEFAULT_PORT_LOAD, help="CELL/PIN, or none")
    args = parser.parse_args(argv)

    try:
        if not args.window_ns > 0:
            raise PowerError("the window must be longer than zero")
        if args.port_load.lower() != "none" and args.port_load.count("/") != 1:
            raise PowerError(f"port load '{args.port_load}' is not CELL/PIN")
        liberty = check_file(args.liberty, "Liberty")
        netlist = check_file(args.netlist, "netlist")
        stop_ns = args.start_ns + args.window_ns

        with tempfile.TemporaryDirectory() as work:
            # Cut the record to the window
            progress(f"reading VCD {args.vcd}, window {args.window_ns} ns from {args.start_ns} ns")
            window = Path(work) / "window.vcd"
            toggles = trim_vcd(args.vcd, window, args.start_ns, stop_ns, args.scope, args.period_ns)

            # Annotate and report through OpenSTA
            progress(f"OpenSTA: {liberty.name}, {netlist.name}, scope {args.scope}")
            script = power_script(liberty, netlist, window, args.top, args.scope, args.clock,
                                  args.period_ns, args.slew_ns,
                                  None if args.port_load.lower() == "none" else args.port_load)
            output = opensta.run(script, work)

        load = re.search(r"^port load (\S+)$", output, flags=re.M)
        if load:
            progress(f"output ports loaded with {args.port_load}, {float(load.group(1)):.6g} pF")
        annotated, unannotated, missing, power = read_report(output)
        progress(f"{annotated} pins annotated from the VCD, {unannotated} not")
        if annotated == 0 or unannotated:
            raise PowerError(f"{unannotated} pins have no activity in the VCD: {' '.join(missing[:8])}")
        if not all(math.isfinite(value) and value >= 0 for value in power.values()):
            raise PowerError(f"the power report holds a negative or non-finite figure: {power}")
    except (PowerError, opensta.StaError) as error:
        print(f"logic_power: error: {error}", file=sys.stderr)
        return 1

    print(f"logic_toggles = {toggles}")
    print(f"logic_annotated_pins = {annotated}")
    for name in ("internal", "switching", "leakage"):
        print(f"logic_{name}_mw = {power[name] * 1e3:.6g}")
    print(f"logic_power_mw = {power['total'] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
