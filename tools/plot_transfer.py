#!/usr/bin/env python3
"""Model transfer, DNL and INL plot"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import idac_measure as measure  # noqa: E402
import idac_model as model  # noqa: E402
import plot_run  # noqa: E402
from plot_run import PlotError  # noqa: E402

TOOL = "plot_transfer"
ROW = "inl_model"
BENCH = "model_inl"
# inl_max_lsb is printed to six digits
AGREEMENT_LSB = 1e-5


def worst_folder(run):
    """Bench folder of the worst value of the inl_model row, and how many values the row holds."""
    found = [(value, where) for name, where, value, _ in plot_run.read_values(run) if name == ROW]
    if not found:
        raise PlotError(f"{run}: values.csv holds no value of row {ROW}")
    value, where = max(found)
    match = re.fullmatch(r"(\w+?)(?: sample (\d+))?", where)
    if not match:
        raise PlotError(f"{run}: '{where}' names no corner")
    name = match.group(1) + (f"_sample_{match.group(2)}" if match.group(2) else "")
    return Path(run) / "spec" / BENCH / name, len(found)


def parameter_origin(path):
    """Corner and mismatch seed that the parameter file's comment names."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"# corner (\S+), mismatch seed (\S+)", line.strip())
        if match:
            return match.group(1), match.group(2)
    raise PlotError(f"{path} names no corner and mismatch seed")


def transfer(parameters):
    """Differential output of the model at every code, with its INL and DNL in LSB."""
    with tempfile.TemporaryDirectory(prefix="plot_transfer_") as scratch:
        outputs = model.run_model(parameters, list(range(measure.CODES)), scratch)
    if sorted(outputs) != list(range(measure.CODES)):
        raise PlotError("the model did not give every code")
    vdiff = np.array([outputs[code] for code in range(measure.CODES)])
    inl = measure.ramp_inl(vdiff)
    return vdiff, inl, np.diff(inl)


def plot_transfer(plt, source, args):
    source = Path(source)
    if (source / model.PARAMETER_FILE).is_file():
        folder, count = source, None
    else:
        folder, count = worst_folder(source)
    run, _, corner, sample = plot_run.split_folder(folder)
    view = plot_run.view_of(run, ROW, corner, sample, args.view, plot_run.CONFIG)
    parameters = folder / model.PARAMETER_FILE
    origin_corner, seed = parameter_origin(parameters)
    if origin_corner != corner:
        raise PlotError(f"{parameters} was read at {origin_corner}, its folder is of {corner}")
    plot_run.progress(TOOL, f"running the model on {parameters}")
    vdiff, inl, dnl = transfer(parameters)
    worst = int(np.argmax(np.abs(inl)))
    plot_run.check_agrees("inl_max_lsb", abs(inl[worst]), plot_run.bench_figure(folder, "command.log", "inl_max_lsb"),
                          AGREEMENT_LSB)
    plot_run.progress(TOOL, f"INL {abs(inl[worst]):.4f} LSB at code {worst}, "
                            f"DNL {np.max(np.abs(dnl)):.4f} LSB")

    # Draw the transfer, then DNL and INL against code
    codes = np.arange(measure.CODES)
    figure, (curve, dnl_axes, inl_axes) = plt.subplots(3, 1, figsize=(plot_run.WIDTH_IN, 6.0), sharex=True,
                                                       gridspec_kw={"height_ratios": [1, 1, 1]})
    curve.plot(codes, vdiff * 1e3, linewidth=1.0)
    curve.set_ylabel("IOUTP - IOUTN (mV)")
    dnl_axes.plot(codes[1:], dnl, linewidth=0.6)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.plot(codes, inl, linewidth=0.8)
    inl_axes.plot(worst, inl[worst], "o", color="tab:red", fillstyle="none")
    inl_axes.text(0.99, 0.06, f"worst {inl[worst]:+.3f} LSB at code {worst}", transform=inl_axes.transAxes,
                  ha="right", color="tab:red", bbox={"facecolor": "white", "edgecolor": "none"})
    dnl_axes.text(0.99, 0.06, f"worst {dnl[np.argmax(np.abs(dnl))]:+.3f} LSB", transform=dnl_axes.transAxes,
                  ha="right", color="tab:red", bbox={"facecolor": "white", "edgecolor": "none"})
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(0, measure.CODES - 1)
    for axes in (curve, dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.3)
    chosen = "" if count is None else f", worst of {count} seeds"
    seed_text = "no mismatch" if seed == "none" else f"mismatch seed {seed}"
    plot_run.title(curve, f"Transfer, DNL and INL of the model at {plot_run.where_text(corner, sample)}: "
                          f"INL {abs(inl[worst]):.3f} LSB",
                   f"model over all {measure.CODES} codes, endpoint line, {seed_text}{chosen}",
                   f"characterised on the {view} view, {plot_run.run_label(run, args.run)}")
    figure.tight_layout()
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the model's transfer, DNL and INL")
    parser.add_argument("source", help="sign-off run folder, whose worst inl_model sample is taken, "
                                       "or a model_inl run folder that holds idac_model.params")
    parser.add_argument("--png", required=True)
    parser.add_argument("--view", help="view to name, where the run's values.csv holds none")
    parser.add_argument("--run", help="run to name (default: the run folder)")
    args = parser.parse_args(argv)

    plt = plot_run.pyplot()
    try:
        figure = plot_transfer(plt, args.source, args)
    except (measure.MeasureError, PlotError) as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 1
    plot_run.save(figure, args.png, TOOL)
    return 0


if __name__ == "__main__":
    sys.exit(main())
