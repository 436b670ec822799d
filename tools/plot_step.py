#!/usr/bin/env python3
"""Full-scale step plot"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import idac_measure as measure  # noqa: E402
import plot_run  # noqa: E402
from plot_run import PlotError  # noqa: E402

TOOL = "plot_step"
# settle_ns is printed to six digits
AGREEMENT_NS = 0.001
BEFORE_NS, AFTER_NS = 2.0, 10.0
ZOOM_LSB = 5


def plot_step(plt, folder, args):
    table = measure.read_table(Path(folder) / "step.txt")
    time = measure.column(table, "time")
    vdiff = measure.column(table, "vdiff")
    measure.check_time(time)
    step = measure.step_settling(time, vdiff, measure.column(table, "clka"))
    settle_ns = step["settle"] / measure.NS
    plot_run.check_agrees("settle_ns", settle_ns, plot_run.bench_figure(folder, "post.log", "settle_ns"),
                          AGREEMENT_NS)
    run, _, corner, sample = plot_run.split_folder(folder)
    view = plot_run.view_of(run, "settling", corner, sample, args.view, plot_run.CONFIG)
    plot_run.progress(TOOL, f"settles in {settle_ns:.3f} ns to {step['band'] / step['lsb']:g} LSB")

    # Take times from the update that opens the latches on code 1023
    update = step["update"]
    inside = (time >= update - BEFORE_NS * measure.NS) & (time <= update + AFTER_NS * measure.NS)
    shown_ns = (time[inside] - update) / measure.NS
    shown = vdiff[inside]
    begin_ns = (step["begin"] - update) / measure.NS
    end_ns = begin_ns + settle_ns
    final, band, lsb = step["final"], step["band"], step["lsb"]

    # Draw the whole step, then the band about its final level
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(plot_run.WIDTH_IN, plot_run.HEIGHT_IN), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 1.4]})
    whole.plot(shown_ns, shown * 1e3, linewidth=0.9)
    whole.set_ylabel("IOUTP - IOUTN (mV)")
    zoom.plot(shown_ns, (shown - final) / lsb, linewidth=0.9)
    zoom.axhspan(-band / lsb, band / lsb, color="tab:green", alpha=0.25, label=f"±{band / lsb:g} LSB band")
    zoom.set_ylim(-ZOOM_LSB, ZOOM_LSB)
    zoom.set_ylabel("error from the final level (LSB)")
    zoom.set_xlabel("time from the latches opening on code 1023 (ns)")
    for axes in (whole, zoom):
        axes.axvline(begin_ns, color="tab:gray", linewidth=0.8, linestyle="--")
        axes.axvline(end_ns, color="tab:red", linewidth=0.8, linestyle="--")
        axes.grid(True, linewidth=0.3)
    zoom.annotate("", xy=(end_ns, -0.7 * ZOOM_LSB), xytext=(begin_ns, -0.7 * ZOOM_LSB),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    zoom.text((begin_ns + end_ns) / 2, -0.6 * ZOOM_LSB, f"settle_ns {settle_ns:.2f} ns", color="tab:red",
              ha="center")
    zoom.legend(loc="upper right")
    zoom.set_xlim(-BEFORE_NS, AFTER_NS)
    plot_run.title(whole, f"Full-scale step, code 0 to 1023, at {plot_run.where_text(corner, sample)}: "
                          f"settles in {settle_ns:.2f} ns",
                   f"{band / lsb:g} LSB band about the mean of the last 1.5 ns before the next update, "
                   f"1 LSB = {lsb * 1e3:.3f} mV",
                   f"{view} view, {plot_run.run_label(run, args.run)}")
    figure.tight_layout()
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the step bench's full-scale step")
    parser.add_argument("folder", help="step run folder that holds step.txt (RUN/spec/step/CORNER)")
    parser.add_argument("--png", required=True)
    parser.add_argument("--view", help="view to name, where the run's values.csv holds none")
    parser.add_argument("--run", help="run to name (default: the run folder)")
    args = parser.parse_args(argv)

    plt = plot_run.pyplot()
    try:
        plot_run.progress(TOOL, f"reading {Path(args.folder) / 'step.txt'}")
        figure = plot_step(plt, args.folder, args)
    except (measure.MeasureError, PlotError) as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 1
    plot_run.save(figure, args.png, TOOL)
    return 0


if __name__ == "__main__":
    sys.exit(main())
