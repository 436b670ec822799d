#!/usr/bin/env python3
"""Datasheet writer"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
# Rows whose figure comes from the real-number model
MODEL_VIEWS = {"model_inl": "model, characterised on the ", "agree": "model against the "}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
POWER_FIGURES = [
    ("avdd_power_mw", "AVDD", "analog supply, transistors"),
    ("vdd_power_mw", "VDD", "clock delay cells and buffer, enable buffers, level shifter inputs, transistors"),
    ("logic_power_mw", "VDD", "idac_digital, OpenSTA estimate from the d_cosim record"),
    ("power_mw", "both", "total"),
]
PLOT_CORNERS = ("tt", "slow_cold", "fast_hot")
PLOT_CAPTIONS = {
    "model_transfer": "Transfer, DNL and INL of the real-number model over all 1024 codes, worst seed of inl_model",
    **{f"sine_spectrum_{corner}": f"Spectrum of the full-scale sine at {corner}, with its SFDR"
       for corner in PLOT_CORNERS},
    "sine_tt": "Sine at tt: differential output and its period means",
    **{f"step_{corner}": f"Full-scale step at {corner}, with the 0.5 LSB settling band" for corner in PLOT_CORNERS},
    "unary_array_layout": "Unary array layout, with a scale bar",
}


class DatasheetError(Exception):
    pass


def progress(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} {path} does not exist")
    return path.read_text()


# Sign-off results

def read_report(path):
    """Verdict, spec items by name and the spec check's notes of a report.json."""
    try:
        report = json.loads(read_text(path, "report"))
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        for item in items.values():
            if item["status"] not in ("pass", "fail") or not isinstance(item["text"], str):
                raise DatasheetError(f"report {path}: item {item['name']} has status '{item['status']}'")
        notes = [note for note in spec["notes"] if isinstance(note, str)]
    except json.JSONDecodeError as error:
        raise DatasheetError(f"report {path} is not JSON: {error}") from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"report {path} has no spec check with named items ({error})") from None
    if not items:
        raise DatasheetError(f"report {path} holds no spec item")
    return {"verdict": verdict, "version": report.get("version", "unknown"), "items": items, "notes": notes}


def read_values(path, corners):
    """Every value of values.csv as (row, corner, sample, value, unit, view)."""
    lines = read_text(path, "values table").splitlines()
    rows = list(csv.reader(lines))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
        name, where, value, unit, view = fields
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
        if not match or match.group(1) not in corners:
            raise DatasheetError(f"{path}:{number}: '{where}' names no corner of the configuration")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: '{value}' is not finite")
        sample = int(match.group(2)) if match.group(2) else None
        values.append((name, match.group(1), sample, number_value, unit, view))
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def read_figures(path):
    """The name = value lines that a bench's post-processing printed."""
    figures = {}
    for line in read_text(path, "bench log").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: '{line}' holds no number") from None
    return figures


# Configuration

def read_config(path):
    """Rows and corners of a sign-off configuration and the files it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path, "configuration"))
        included = [tomllib.loads(read_text(ROOT / config["include"], "included configuration"))] \
            if "include" in config else []
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"configuration {path}: {error}") from None
    rows, corners = [], []
    for part in included + [config]:
        rows += part.get("spec", [])
        corners += part.get("corner", [])
    if not rows or not corners:
        raise DatasheetError(f"configuration {path} has no rows or no corners")
    return rows, corners


def readme_table(text, heading):
    """The first Markdown table under a heading of the README."""
    lines = text.splitlines()
    if heading not in lines:
        raise DatasheetError(f"README has no '{heading}' section")
    table = []
    for line in lines[lines.index(heading) + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise DatasheetError(f"README has no table under '{heading}'")
    return table


def code_launch(text):
    """Earliest and latest CODE change after CLK, in ns, from the flow's constraints."""
    found = {}
    for bound in ("min", "max"):
        match = re.search(r"^set_input_delay -clock CLK -" + bound + r" ([0-9.]+) \[get_ports \{CODE\[\*\]\}\]",
                          text, flags=re.M)
        if not match:
            raise DatasheetError(f"the flow's constraints hold no {bound} input delay of CODE")
        found[bound] = float(match.group(1))
    return found["min"], found["max"]


# Worst values

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def margin(row, value):
    """How far a value lies inside the row's limits, in the row's unit; negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise DatasheetError(f"row {row['name']} has no limit, so it has no worst value")
    return min(margins)


def worst_by_corner(row, values):
    """The worst value of a row at each corner, with its sample, unit and view."""
    worst = {}
    for name, corner, sample, value, unit, view in values:
        if name != row["name"]:
            continue
        if corner not in worst or margin(row, value) < margin(row, worst[corner][1]):
            worst[corner] = (sample, value, unit, view)
    return worst


# Datasheet

def number(value):
    if value == int(value) and abs(value) < 1e7:
        return f"{int(value)}"
    return f"{value:.4g}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".rstrip()


def write_datasheet(report, values, rows, corners, readme, sdc, plots, run):
    corner_names = [corner["name"] for corner in corners]
    known = {row["name"] for row in rows}
    strays = sorted({name for name, *_ in values} - known)
    if strays:
        raise DatasheetError(f"values of rows the configuration does not hold: {', '.join(strays)}")
    # Take stretch rows' results from the notes, where signoff prints them
    results = {name: {"pass": "met", "fail": "missed"}[item["status"]] for name, item in report["items"].items()}
    for note in report["notes"]:
        match = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if match:
            results[match.group(1)] = match.group(2)
    missing = [row["name"] for row in rows if row["name"] not in results]
    if missing:
        raise DatasheetError(f"rows missing from the report: {', '.join(missing)}")
    by_name = {row["name"]: row for row in rows}
    paragraphs = [part for part in readme.split("\n\n") if part.strip() and not part.startswith("#")]
    if not paragraphs:
        raise DatasheetError("README has no opening paragraph")
    intro = paragraphs[0].split(". ")[0].rstrip(".") + "."

    lines = [
        "# fagsteer_idac datasheet",
        "",
        f"This datasheet is generated by `tools/datasheet.py` from the results of `{run}` "
        f"(signoff {report['version']}, verdict {report['verdict']}). Change the script or the design, "
        "not this file.",
        "",
        intro,
        "",
        "## Pins",
        "",
    ]
    lines += readme_table(readme, "## Ports")

    # Operating conditions from the corners
    lines += ["", "## Operating conditions", "",
              "The macro is signed off at these corners. The supply ranges are those of the pins above.", "",
              "| Corner | Process | AVDD | VDD | Temperature | Resistors | Capacitors |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        vdd_logic = corner.get("params", {}).get("vdd_logic")
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', '')} V | "
                     f"{'' if vdd_logic is None else f'{vdd_logic} V'} | {corner.get('temp', '')} C | "
                     f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")

    # CODE timing at the CLK pin
    earliest, latest = code_launch(sdc)
    flow_setup = worst_by_corner(by_name["flow_setup_slack"], values) if "flow_setup_slack" in by_name else {}
    flow_hold = worst_by_corner(by_name["flow_hold_slack"], values) if "flow_hold_slack" in by_name else {}
    if not flow_setup or not flow_hold:
        raise DatasheetError("the report holds no flow setup or hold slack")
    setup_slack = min(value for _, value, _, _ in flow_setup.values())
    hold_slack = min(value for _, value, _, _ in flow_hold.values())
    lines += ["", "## CODE timing", "",
              f"CODE must change between {earliest:g} ns and {latest:g} ns after each rising edge of CLK. "
              "The flow times that window at the slow and fast Liberty corners with a 5 % derate, and the "
              "worst slack of the logic, CODE paths included, is given below. The function bench then "
              "checks the enables against the latches' clock on transistors, with the Liberty "
              "clock-to-enable delay of each corner's logic supply.", "",
              "| Parameter | Corner | Value |", "|---|---|---|",
              f"| CODE change after CLK rises, earliest (hold) | slow and fast Liberty | {earliest:g} ns |",
              f"| CODE change after CLK rises, latest (setup) | slow and fast Liberty | {latest:g} ns |",
              f"| worst hold slack of the routed logic | slow and fast Liberty | {number(hold_slack)} ns |",
              f"| worst setup slack of the routed logic | slow and fast Liberty | {number(setup_slack)} ns |"]
    for name, label in (("hold_margin", "enable hold margin at the latches"),
                        ("setup_margin", "enable setup margin at the latches")):
        if name not in by_name:
            raise DatasheetError(f"the configuration has no row {name}")
        found = worst_by_corner(by_name[name], values)
        if not found:
            raise DatasheetError(f"the report holds no value of {name}")
        for corner in corner_names:
            if corner in found:
                _, value, unit, _ = found[corner]
                lines.append(f"| {label} | {corner} | {with_unit(value, unit)} |")

    # Every row at each corner
    lines += ["", "## Results", "",
              "Each value is the worst at its corner, over the mismatch samples where the row has any, "
              "and the sample that gives it follows in parentheses. Run names the bench, view the netlist "
              "that signoff reports for it with the cells that the configuration simulates from their extraction, "
              "and sign-off the row's own result in the report.", "",
              "| Row | Limit | Run | View | " + " | ".join(corner_names) + " | Sign-off |",
              "|---|---|---|---|" + "---|" * len(corner_names) + "---|"]
    for row in rows:
        about = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
        found = worst_by_corner(row, values)
        bench = row.get("figure", "").split(".")[0]
        views = ", ".join(sorted({view for _, _, _, view in found.values()}))
        if bench in MODEL_VIEWS:
            views = MODEL_VIEWS[bench] + views
        cells = []
        for corner in corner_names:
            if corner not in found:
                cells.append("")
                continue
            sample, value, unit, _ = found[corner]
            cells.append(with_unit(value, unit) + ("" if sample is None else f" (sample {sample})"))
        result = results[row["name"]] if found else f"not measured: {report['items'][row['name']]['text']}"
        limit = f"{limit_text(row)} {row.get('unit', '')}".rstrip()
        lines.append(f"| {about} | {limit} | {bench} | {views} | "
                     + " | ".join(cells) + f" | {result} |")

    # Power by supply
    lines += ["", "## Power", "",
              "The sine bench at tt, full-scale sine at 100 MS/s, averaged over its 128 samples.", "",
              "| Figure | Supply | Covers | Value |", "|---|---|---|---|"]
    for name, supply, covers in POWER_FIGURES:
        if name not in report["power"]:
            raise DatasheetError(f"the sine bench printed no {name}")
        lines.append(f"| {name} | {supply} | {covers} | {number(report['power'][name])} mW |")

    # Notes and plots
    if report["notes"]:
        lines += ["", "## Notes from the sign-off", ""] + [f"- {note}" for note in report["notes"]]
    lines += ["", "## Plots", ""]
    for plot in plots:
        lines += [f"![{PLOT_CAPTIONS.get(plot.stem, plot.stem)}](plots/{plot.name})", ""]
    return "\n".join(lines).rstrip() + "\n"


def run_cells(folder, bench, corner, sample):
    """The cells netlist that signoff wrote for a row's run, which names the cells it simulates."""
    if not bench:
        return None
    place = corner if sample is None else f"{corner}_sample_{sample}"
    return read_text(folder / "spec" / bench / place / "cells.spice", "cells netlist of the run")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off report")
    parser.add_argument("--report", default=str(ROOT / "build/signoff/idac/report.json"))
    parser.add_argument("--config", default=str(ROOT / "signoff/idac.toml"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--sdc", default=str(ROOT / "flow/constraint.sdc"))
    parser.add_argument("--plots", default=str(ROOT / "doc/plots"))
    parser.add_argument("--run", default="signoff run signoff/idac.toml")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    args = parser.parse_args(argv)

    try:
        folder = Path(args.report).parent
        progress(f"reading {args.report}")
        report = read_report(args.report)
        rows, corners = read_config(args.config)
        values = read_values(folder / "spec" / "values.csv", {corner["name"] for corner in corners})
        benches = {row["name"]: row.get("figure", "").split(".")[0] for row in rows}
        values = [(name, corner, sample, value, unit,
                   plot_run.view_text(view, args.config,
                                      run_cells(folder, benches.get(name), corner, sample) if view == "schematic" else None))
                  for name, corner, sample, value, unit, view in values]
        progress(f"{len(rows)} rows, {len(values)} values at {len(corners)} corners")
        report["power"] = read_figures(folder / "spec" / "sine" / "tt" / "post.log")
        # List the plots in the captions' order, then any others by name
        order = list(PLOT_CAPTIONS)
        plots = sorted(Path(args.plots).glob("*.png"),
                       key=lambda plot: (order.index(plot.stem) if plot.stem in order else len(order), plot.name))
        if not plots:
            raise DatasheetError(f"no PNG plot in {args.plots}")
        text = write_datasheet(report, values, rows, corners, read_text(args.readme, "README"),
                               read_text(args.sdc, "flow constraints"), plots, args.run)
    except (DatasheetError, plot_run.PlotError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text)
    progress(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
