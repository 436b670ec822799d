#!/usr/bin/env python3
"""Test mode through the whole DAC"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import idac_measure as measure  # noqa: E402
import idac_stimulus as stimulus  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
# Lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|error:|Timestep too small|simulation\(s\) aborted|Too many iterations"
                     r"|is not available or has zero length|Unable to open input file|mismatched XSPICE/co-simulator")


class BenchError(Exception):
    pass


def inline(path, root, replace, seen=()):
    """A deck's lines with every include under $ROOT read in, and $ROOT spelled out."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        if found and found.group(1).startswith("$ROOT/"):
            target = found.group(1).replace("$ROOT", str(root))
            target = replace.get(target, target)
            lines += [f"* {line}"] + inline(target, root, replace, seen + (path,))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def compose(deck, folder, header, netlist, replace=None):
    """Write the run deck: the deck's title, the corner's header and cells, then its body."""
    lines = inline(deck, ROOT, replace or {})
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    run = folder / f"{Path(deck).stem}_run.sp"
    run.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + [".end", ""]))
    return run


def simulate(deck, folder, minutes):
    """Run ngspice on a deck in folder; returns its CPU time in s."""
    log = folder / f"{deck.stem}.log"
    print(f"test_mode: ngspice {deck.name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name} ran past {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"test_mode: {deck.name} ended after {time.monotonic() - start:.0f} s", flush=True)
    failures = [line for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if done.returncode or failures:
        for line in failures[:5]:
            print(f"test_mode: {log.name}: {line.strip()}", file=sys.stderr)
        raise BenchError(f"{deck.name} failed (exit {done.returncode}), see {log}")
    return cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--steps", type=int, default=stimulus.TEST_STEPS,
                        help="read only the first steps of the sequence, for a trial")
    parser.add_argument("--minutes", type=float, default=110, help="time limit of each simulation")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder, header, netlist = (Path(os.environ[name]) for name in names)
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

        # Write a shortened sequence for a trial
        replace = {}
        if args.steps != stimulus.TEST_STEPS:
            trial = folder / "stim_test_mode.sp"
            trial.write_text(stimulus.deck("test_mode", args.steps))
            replace[str(ROOT / "build/benches/stim_test_mode.sp")] = str(trial)

        # Read the 37 states at DC
        predict = compose(ROOT / "benches/predict.sp", folder, header, netlist)
        measure.print_figure("dc_cpu_s", simulate(predict, folder, args.minutes))

        # Run the sequence through the whole DAC
        transient = compose(ROOT / "benches/test_mode.sp", folder, header, netlist, replace)
        measure.print_figure("transient_cpu_s", simulate(transient, folder, args.minutes))
    except (BenchError, ValueError) as error:
        print(f"test_mode: {error}", file=sys.stderr)
        return 1

    # Compare the readings
    print("test_mode: measuring", flush=True)
    return measure.main(["test_mode", "--steps", str(args.steps)])


if __name__ == "__main__":
    sys.exit(main())
