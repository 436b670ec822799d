"""Datasheet plot helpers"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "idac.toml"
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100


class PlotError(Exception):
    pass


def progress(tool, message):
    print(f"{tool}: {message}", file=sys.stderr, flush=True)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10})
    return plt


# Sign-off run folders

def split_folder(folder):
    """Run folder, bench, corner and sample of a bench folder RUN/spec/BENCH/CORNER[_sample_N]."""
    folder = Path(folder)
    match = re.fullmatch(r"(\w+?)(?:_sample_(\d+))?", folder.name)
    if not match or folder.parent.parent.name != "spec":
        raise PlotError(f"{folder} is not a bench folder of a sign-off run (RUN/spec/BENCH/CORNER)")
    sample = int(match.group(2)) if match.group(2) else None
    return folder.parents[2], folder.parent.name, match.group(1), sample


def where_text(corner, sample):
    return corner if sample is None else f"{corner} sample {sample}"


def read_values(run):
    """Rows of the run's values.csv as (row, where, value, view)."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: '{fields[2]}' is not a number") from None
        values.append((fields[0], fields[1], value, fields[4]))
    return values


def view_text(view, config, netlist=None):
    """A view as signoff names it, with the cells that the configuration simulates extracted.

    signoff names a row's netlist "schematic" while any cell of it is a
    schematic, although the cells with an extracted netlist are simulated
    from it, so those cells are named as well. Given the cells netlist of the
    row's run, only the extracted cells that it holds are named.
    """
    if view != "schematic":
        return view
    try:
        cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{config}: {error}") from None
    extracted = [cell["name"] for cell in cells if cell.get("extracted")]
    if netlist is not None:
        text = netlist.lower()
        extracted = [name for name in extracted if re.search(rf"^\.subckt\s+{re.escape(name.lower())}\b", text, re.M)]
    if not extracted:
        return view
    return "schematic with the extracted " + ", ".join(extracted)


def view_of(run, row, corner, sample, given=None, config=None):
    """View of a row's value at a corner and sample, from values.csv unless given."""
    if given:
        return given
    where = where_text(corner, sample)
    views = {view for name, place, _, view in read_values(run) if name == row and place == where}
    if len(views) != 1:
        raise PlotError(f"{run}: values.csv holds no single view of row {row} at {where}; give --view")
    view = views.pop()
    return view_text(view, config) if config else view


def run_label(run, given=None):
    """How the figure names its run: the text given, else the run folder and its kind."""
    if given:
        return given
    report = Path(run) / "report.json"
    if report.is_file():
        try:
            version = json.loads(report.read_text()).get("version", "unknown")
        except json.JSONDecodeError:
            raise PlotError(f"{report} is not JSON") from None
        return f"signoff {version} run in {run}"
    return f"signoff sim in {run}"


def bench_figure(folder, log, name):
    """A figure that a bench printed as 'name = value' into its log."""
    path = Path(folder) / log
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"{name} = (\S+)", line.strip())
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise PlotError(f"{path}: '{line.strip()}' holds no number") from None
    raise PlotError(f"{path} holds no {name}")


def check_agrees(name, plotted, printed, tolerance):
    if abs(plotted - printed) > tolerance:
        raise PlotError(f"the plot reads {name} {plotted:.6g}, the bench printed {printed:.6g}")


def title(axes, heading, *conditions):
    """Title of a plot, with a line for each group of conditions."""
    axes.set_title("\n".join((heading,) + conditions))


def save(figure, png, tool, colours=None):
    """Write the figure; with colours, as a palette PNG of that many colours."""
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    if colours is None:
        figure.savefig(png, dpi=DPI)
    else:
        import io
        from PIL import Image
        buffer = io.BytesIO()
        figure.savefig(buffer, dpi=DPI, format="png")
        buffer.seek(0)
        Image.open(buffer).convert("RGB").quantize(colours).save(png, optimize=True)
    progress(tool, f"wrote {png} ({png.stat().st_size // 1024} kB)")
