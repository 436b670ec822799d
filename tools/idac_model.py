#!/usr/bin/env python3
"""Real-number model: characterisation and runs"""

import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import idac_measure as measure  # noqa: E402
from idac_measure import MeasureError, column, print_figure, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 1024
UNARY = 31
BINARY = 5
CELLS = UNARY + BINARY

# Whole values of the deck's SWEEP (benches/include/model_core.sp)
STATE_LAST = 36
SHIFTED_END = 73
FULL_SCALE = 78
CARRY_FIRST = -67
CARRY_STEPS = 64
# Least drain movement for a conductance reading, V
SHIFT_MIN_V = 0.1

STEP_TIME_NS = 1.0
STEP_SETTLED_TAIL_NS = 0.5
STEP_SETTLED_FRACTION = 1e-3

MODEL_SOURCES = ["model/idac_model.sv", "logic/idac_digital.sv"]
SWEEP_BENCH = "model/idac_model_tb.sv"
TEST_MODE_BENCH = "model/idac_model_test_tb.sv"
# Icarus prints these for the logic's always_comb loops; they are harmless
ICARUS_HARMLESS = ("sorry: constant selects in always_* processes",)
OSDI_MODELS = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

PARAMETER_FILE = "idac_model.params"


def log(message):
    print(f"idac_model: {message}", file=sys.stderr, flush=True)


# Parameters

def scalar_names():
    return ["idle_current_p", "idle_current_n", "load_resistance_p", "load_resistance_n",
            "settling_constant_ns"]


def write_parameters(path, parameters, comments=()):
    """Write a parameter file in the model's format: one name and one value a line."""
    names = [f"cell_current_{k}" for k in range(CELLS)] + [f"cell_conductance_{k}" for k in range(CELLS)]
    names += scalar_names()
    lines = ["# idac_model parameters, written by tools/idac_model.py"]
    lines += [f"# {comment}" for comment in comments]
    for name in names:
        if name not in parameters:
            raise MeasureError(f"no value for parameter {name}")
        value = float(parameters[name])
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def ideal_parameters(lsb=2e-6, load=250.0, settling_ns=0.4):
    """Equal unit cells, no conductance and no idle current."""
    parameters = {f"cell_current_{k}": 32 * lsb for k in range(UNARY)}
    parameters.update({f"cell_current_{UNARY + b}": lsb * 2 ** b for b in range(BINARY)})
    parameters.update({f"cell_conductance_{k}": 0.0 for k in range(CELLS)})
    parameters.update(idle_current_p=0.0, idle_current_n=0.0, load_resistance_p=load,
                      load_resistance_n=load, settling_constant_ns=settling_ns)
    return parameters


# Characterisation from the deck's tables

def readings_by_sweep(table):
    """Rows of readings.txt keyed by their whole SWEEP value."""
    sweep = column(table, "sweep")
    whole = np.round(sweep)
    if np.any(np.abs(sweep - whole) > 1e-6) or np.any(np.diff(whole) != 1):
        raise MeasureError("the readings are not whole sweep values in order")
    names = ("vp", "vn", "ip", "in")
    rows = {int(value): {name: column(table, name)[index] for name in names}
            for index, value in enumerate(whole)}
    for needed in (0, STATE_LAST, SHIFTED_END, FULL_SCALE):
        if needed not in rows:
            raise MeasureError(f"sweep value {needed} is missing from the readings")
    return rows


def cell_parameters(rows):
    """Cell currents, conductances, idle currents and loads from the state readings.

    Sweep values 0 to 36 are states 0 to 36 with the loads alone, and 73 - k is
    state k with every output held lower by the shift. The current of a cell
    at its drain voltage is the rise of IOUTP over state 0; two drain voltages
    give its conductance and its current at 0 V.
    """
    plain = [rows[k] for k in range(STATE_LAST + 1)]
    shifted = [rows[SHIFTED_END - k] for k in range(STATE_LAST + 1)]
    parameters = {}
    currents, conductances = [], []
    for k in range(1, STATE_LAST + 1):
        current_plain = plain[k]["ip"] - plain[0]["ip"]
        current_shifted = shifted[k]["ip"] - shifted[0]["ip"]
        drop = plain[k]["vp"] - shifted[k]["vp"]
        if drop < SHIFT_MIN_V:
            raise MeasureError(f"state {k} moved its drain by {drop:.3g} V, too little for a conductance")
        conductance = (current_shifted - current_plain) / drop
        currents.append(current_plain + conductance * plain[k]["vp"])
        conductances.append(conductance)
    for k in range(CELLS):
        parameters[f"cell_current_{k}"] = currents[k]
        parameters[f"cell_conductance_{k}"] = conductances[k]

    # Idle currents and loads
    # IOUTN at state 0 carries every cell, so its idle current is what is
    # left once the cells' own currents at that drain voltage are taken out.
    zero = plain[0]
    parameters["idle_current_p"] = zero["ip"]
    parameters["idle_current_n"] = zero["in"] - sum(currents) + zero["vn"] * sum(conductances)
    full = rows[FULL_SCALE]
    for side, reading in (("p", full), ("n", zero)):
        current = reading[f"i{side}"]
        if current <= 0:
            raise MeasureError(f"IOUT{side.upper()} carries no current at full scale")
        parameters[f"load_resistance_{side}"] = reading[f"v{side}"] / current
    return parameters


def last_exceeding(time, error, level):
    """Last instant, interpolated, at which |error| falls through level."""
    above = np.nonzero(np.abs(error) > level)[0]
    if len(above) == 0:
        raise MeasureError(f"the step never moves by {level:g} of its size")
    index = above[-1]
    if index + 1 >= len(time):
        raise MeasureError(f"the step has not settled to {level:g} of its size by the end")
    first, second = abs(error[index]), abs(error[index + 1])
    return time[index] + (first - level) / (first - second) * (time[index + 1] - time[index])


def settling_constant_ns(time, value, step_ns=STEP_TIME_NS):
    """First-order time constant of a step, from its error falling from 10 % to 1 %."""
    measure.check_time(time)
    start = step_ns * measure.NS
    before = value[time < start]
    if len(before) < 2:
        raise MeasureError("the step record holds nothing before the step")
    initial, final = before[-1], value[-1]
    size = final - initial
    if size == 0:
        raise MeasureError("the step does not move the output")
    tail = value[time >= time[-1] - STEP_SETTLED_TAIL_NS * measure.NS]
    if np.max(np.abs(tail - final)) > STEP_SETTLED_FRACTION * abs(size):
        raise MeasureError("the step has not settled at the end of its record")
    after = time >= start
    error = (final - value[after]) / size
    tenth = last_exceeding(time[after], error, 0.1)
    hundredth = last_exceeding(time[after], error, 0.01)
    if hundredth <= tenth:
        raise MeasureError("the step's error does not fall from 10 % to 1 %")
    return (hundredth - tenth) / math.log(10) / measure.NS


def carry_codes():
    """Codes of the carry steps 0 to 63: step 2k is 32k, step 2k + 1 is 32k + 31, step 63 is 1023."""
    return [32 * (step // 2) + 31 * (step % 2) for step in range(CARRY_STEPS - 1)] + [CODES - 1]


def carry_readings(rows):
    """Differential output of the transistors at each carry code."""
    result = {}
    for step, code in enumerate(carry_codes()):
        if CARRY_FIRST + step not in rows:
            raise MeasureError(f"carry step {step} is missing from the readings")
        row = rows[CARRY_FIRST + step]
        result[code] = row["vp"] - row["vn"]
    return result


def agreement_errors(model, transistors):
    """Model against transistors at codes 32k - 1 and 32k, in LSB of the transistors' endpoint line."""
    for code in (0, CODES - 1):
        if code not in transistors:
            raise MeasureError(f"the transistors were not read at code {code}")
    lsb = (transistors[CODES - 1] - transistors[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("the transistors' full scale is not above code 0")
    errors = {}
    for k in range(1, 32):
        for code in (32 * k - 1, 32 * k):
            if code not in model or code not in transistors:
                raise MeasureError(f"code {code} is missing from the comparison")
            errors[code] = (model[code] - transistors[code]) / lsb
    return errors


def inl_figures(outputs):
    """Worst differential INL over all 1024 codes, endpoint line, and its code."""
    missing = [code for code in range(CODES) if code not in outputs]
    if missing:
        raise MeasureError(f"the model did not give codes {missing[:4]}")
    inl = measure.ramp_inl([outputs[code] for code in range(CODES)])
    worst = int(np.argmax(np.abs(inl)))
    return float(inl[worst]), worst


# Simulations

def check_log(path, harmless=()):
    """Lines of a simulator log that report an error."""
    bad = []
    for line in Path(path).read_text(errors="replace").splitlines():
        lowered = line.strip().lower()
        if any(text in line for text in harmless):
            continue
        if lowered.startswith("error") or " error" in lowered or lowered.startswith("fatal"):
            bad.append(line.strip())
    return bad


def compile_model(folder, bench=SWEEP_BENCH):
    """Compile the model with one of its testbenches into folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    top = Path(bench).stem
    binary = folder / f"{top}.vvp"
    sources = [str(ROOT / source) for source in [bench] + MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + sources,
                            capture_output=True, text=True)
    messages = [line for line in (result.stdout + result.stderr).splitlines()
                if line.strip() and not any(text in line for text in ICARUS_HARMLESS)]
    if result.returncode != 0 or messages:
        raise MeasureError("the model does not compile: " + "; ".join(messages[:5]))
    return binary


def run_model(parameters_path, codes, folder, binary=None):
    """Differential output of the model, settled, at each code in order."""
    # Icarus runs in folder, so every path it is given must be absolute
    folder = Path(folder).resolve()
    parameters_path = Path(parameters_path).resolve()
    binary = binary or compile_model(folder)
    codes_path = folder / "model_codes.txt"
    out_path = folder / "model_out.txt"
    codes_path.write_text("".join(f"{code}\n" for code in codes))
    if out_path.exists():
        out_path.unlink()
    log(f"running the model over {len(codes)} codes")
    result = subprocess.run(["vvp", "-n", str(binary), f"+idac_params={parameters_path}",
                             f"+codes={codes_path}", f"+out={out_path}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        raise MeasureError("the model stopped: " + " ".join(lines[-2:]))
    table = read_table(out_path)
    got = [int(code) for code in np.round(column(table, "code"))]
    if got != list(codes):
        raise MeasureError("the model's output does not hold the codes in order")
    vdiff = column(table, "vp") - column(table, "vn")
    return dict(zip(got, vdiff))


def run_test_mode(parameters_path, folder, binary=None):
    """Differential output at each of the 37 test-mode steps, then TEST_BUSY after the last."""
    folder = Path(folder).resolve()
    parameters_path = Path(parameters_path).resolve()
    binary = binary or compile_model(folder, TEST_MODE_BENCH)
    out_path = folder / "test_mode_out.txt"
    if out_path.exists():
        out_path.unlink()
    log("running the test-mode sequence")
    result = subprocess.run(["vvp", "-n", str(binary), f"+idac_params={parameters_path}", f"+out={out_path}"],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError("the model stopped in test mode")
    table = read_table(out_path)
    steps = [int(step) for step in np.round(column(table, "step"))]
    if steps != list(range(CELLS + 2)):
        raise MeasureError("the test-mode output does not hold steps 0 to 37")
    vdiff = column(table, "vp") - column(table, "vn")
    busy = column(table, "busy")
    return vdiff[:CELLS + 1], busy


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI_MODELS:
        if not (osdi / name).is_file():
            raise MeasureError(f"no compiled model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(folder, header, netlist, agree):
    body = (ROOT / "benches/include/model_core.sp").read_text().replace("$ROOT", str(ROOT))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    deck = [f"* model characterisation, analog core at {corner}",
            f".include {header}",
            f".include {netlist}",
            f".csparam agree = {1 if agree else 0}",
            body,
            ".end"]
    path = Path(folder) / "model.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_core(folder, header, netlist, agree):
    """Run the characterisation deck and return its readings and step record."""
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"no such file {path}")
    write_spiceinit(folder)
    deck = write_deck(folder, header, netlist, agree)
    for table in ("readings.txt", "step.txt"):
        if (folder / table).exists():
            (folder / table).unlink()
    log(f"ngspice on {deck}")
    with open(folder / "ngspice.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=folder)
    errors = check_log(folder / "ngspice.log")
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed (exit {result.returncode}): " + "; ".join(errors[:3]))
    rows = readings_by_sweep(read_table(folder / "readings.txt"))
    step = read_table(folder / "step.txt")
    return rows, step


def characterise(folder, header, netlist, agree=False):
    rows, step = run_core(folder, header, netlist, agree)
    parameters = cell_parameters(rows)
    parameters["settling_constant_ns"] = settling_constant_ns(column(step, "time"), column(step, "vdiff"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    path = Path(folder) / PARAMETER_FILE
    write_parameters(path, parameters, [f"corner {corner}, mismatch seed {seed}",
                                        "read from the analog core on transistors (model_core.sp)"])
    log(f"wrote {path}")
    return parameters, path, rows


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Commands

def signoff_inputs(args):
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist


def main_inl(args):
    folder, header, netlist = signoff_inputs(args)
    parameters, path, _ = characterise(folder, header, netlist)
    outputs = run_model(path, list(range(CODES)), folder)
    value, where = inl_figures(outputs)
    print_figure("inl_max_lsb", abs(value))
    print_figure("inl_worst_code", where)
    print_figure("settling_constant_ns", parameters["settling_constant_ns"])
    print_figure("cpu_s", cpu_seconds())


def main_agree(args):
    folder, header, netlist = signoff_inputs(args)
    parameters, path, rows = characterise(folder, header, netlist, agree=True)
    transistors = carry_readings(rows)
    model = run_model(path, carry_codes(), folder)
    errors = agreement_errors(model, transistors)
    value, where = measure.worst(errors)
    print_figure("max_error_lsb", abs(value))
    print_figure("error_worst_code", where)
    print_figure("cpu_s", cpu_seconds())


def main_run(args):
    folder = Path(args.out)
    outputs = run_model(args.parameters, list(range(CODES)), folder)
    value, where = inl_figures(outputs)
    print_figure("inl_max_lsb", abs(value))
    print_figure("inl_worst_code", where)


def main(argv=None):
    parser = argparse.ArgumentParser(description="real-number model of the DAC")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("inl", "agree"):
        command = commands.add_parser(name)
        command.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
        command.add_argument("--header", help="corner header (default: $SIGNOFF_HEADER)")
        command.add_argument("--netlist", help="cell netlist (default: $SIGNOFF_NETLIST)")
    run = commands.add_parser("run")
    run.add_argument("parameters")
    run.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    runs = {"inl": main_inl, "agree": main_agree, "run": main_run}
    try:
        runs[args.command](args)
    except MeasureError as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
