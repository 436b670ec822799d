"""OpenSTA runs"""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

STA_TIMEOUT_S = 600


class StaError(Exception):
    pass


def executable():
    name = os.environ.get("STA", "sta")
    found = shutil.which(name)
    if found is None:
        raise StaError(f"OpenSTA ({name}) is not on the PATH")
    return found


def tcl_path(path):
    """A path in braces for Tcl, refused where braces would not quote it."""
    text = str(path)
    if re.search(r"[{}\\\s]", text):
        raise StaError(f"path {text} holds a brace, backslash or space")
    return "{" + text + "}"


def run(script, folder=None):
    """Output of one OpenSTA run of a Tcl script.

    OpenSTA exits 0 after some failed commands and only prints an error, so
    every line that starts with Error also fails the run.
    """
    with tempfile.TemporaryDirectory(dir=folder) as work:
        path = Path(work) / "run.tcl"
        path.write_text(script + "\nexit\n")
        try:
            done = subprocess.run([executable(), "-no_init", "-no_splash", "-exit", str(path)],
                                  capture_output=True, text=True, timeout=STA_TIMEOUT_S, cwd=work)
        except subprocess.TimeoutExpired:
            raise StaError(f"OpenSTA did not finish in {STA_TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if done.returncode or errors:
        detail = "\n".join(errors) or output.strip()[-2000:]
        raise StaError(f"OpenSTA failed (exit {done.returncode}): {detail}")
    return done.stdout


def clock_to_q(liberty, cell, slew_ns, load_pf, clock="CLK", output="Q"):
    """Rise and fall delay of a flop from its clock, in ns, at one input slew and load."""
    netlist = (f"module clock_to_q (c, q);\n  input c;\n  output q;\n"
               f"  {cell} u1 (.{clock}(c), .{output}(q));\nendmodule\n")
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "clock_to_q.v"
        path.write_text(netlist)
        script = "\n".join([
            f"read_liberty {tcl_path(Path(liberty).resolve())}",
            f"read_verilog {tcl_path(path)}",
            "link_design clock_to_q",
            f"set_input_transition {slew_ns} [get_ports c]",
            f"set_load {load_pf} [get_ports q]",
            f"set edges [get_timing_edges -from [get_pins u1/{clock}] -to [get_pins u1/{output}]]",
            'if {[llength $edges] != 1} { error "Error: no single arc from the clock" }',
            "set edge [lindex $edges 0]",
            'puts "delay [get_property $edge delay_max_rise] [get_property $edge delay_max_fall]"',
        ])
        output_text = run(script, work)
    match = re.search(r"^delay (\S+) (\S+)$", output_text, flags=re.M)
    if not match:
        raise StaError(f"OpenSTA printed no delay for {cell}")
    try:
        return float(match.group(1)), float(match.group(2))
    except ValueError:
        raise StaError(f"OpenSTA delay of {cell} is not a number: {match.group(0)}") from None
