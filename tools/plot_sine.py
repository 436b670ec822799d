#!/usr/bin/env python3
"""Sine bench plots"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import idac_measure as measure  # noqa: E402
import idac_stimulus as stimulus  # noqa: E402
import plot_run  # noqa: E402
from plot_run import PlotError  # noqa: E402

TOOL = "plot_sine"
SAMPLE_RATE_MHZ = 1e3 / stimulus.PERIOD_NS
FLOOR_DBC = -120
# sfdr_dbc is printed to six digits
AGREEMENT_DB = 0.005


def spectrum_dbc(samples, signal_bin):
    """Spectrum of the period means in dBc, as sfdr_dbc takes it, bins 0 to Nyquist."""
    magnitude = np.abs(np.fft.rfft(np.asarray(samples) - np.mean(samples)))
    return 20 * np.log10(np.maximum(magnitude, magnitude[signal_bin] * 1e-15) / magnitude[signal_bin])


def largest_spur(spectrum, signal_bin):
    """Bin of the largest tone other than DC and the signal."""
    others = [bin_ for bin_ in range(1, len(spectrum)) if bin_ != signal_bin]
    return max(others, key=lambda bin_: spectrum[bin_])


def read_record(folder):
    table = measure.read_table(Path(folder) / "sine.txt")
    time = measure.column(table, "time")
    vdiff = measure.column(table, "vdiff")
    measure.check_time(time)
    first, samples = measure.sine_period_means(time, vdiff, measure.column(table, "clka"))
    return time, vdiff, first, samples


def conditions(folder, args):
    run, _, corner, sample = plot_run.split_folder(folder)
    view = plot_run.view_of(run, "sfdr", corner, sample, args.view, plot_run.CONFIG)
    return plot_run.where_text(corner, sample), f"{view} view, {plot_run.run_label(run, args.run)}"


def plot_spectrum(plt, folder, args):
    _, _, _, samples = read_record(folder)
    signal = measure.SINE_CYCLES
    sfdr = measure.sfdr_dbc(samples, signal)
    plot_run.check_agrees("sfdr_dbc", sfdr, plot_run.bench_figure(folder, "post.log", "sfdr_dbc"), AGREEMENT_DB)
    where, source = conditions(folder, args)
    spectrum = spectrum_dbc(samples, signal)
    spur = largest_spur(spectrum, signal)
    frequency = np.arange(len(spectrum)) * SAMPLE_RATE_MHZ / len(samples)
    plot_run.progress(TOOL, f"SFDR {sfdr:.2f} dBc, largest spur at {frequency[spur]:.2f} MHz")

    # Draw the tones and mark the SFDR
    figure, axes = plt.subplots(figsize=(plot_run.WIDTH_IN, plot_run.HEIGHT_IN))
    shown = np.maximum(spectrum[1:], FLOOR_DBC)
    axes.vlines(frequency[1:], FLOOR_DBC, shown, linewidth=1.2)
    axes.plot(frequency[1:], shown, ".", markersize=4)
    axes.axhline(spectrum[spur], color="tab:red", linewidth=0.8, linestyle="--")
    axes.annotate("", xy=(frequency[signal], spectrum[spur]), xytext=(frequency[signal], 0),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    axes.text(frequency[signal] + 0.6, spectrum[spur] / 2, f"SFDR {sfdr:.2f} dBc", color="tab:red")
    axes.plot(frequency[spur], spectrum[spur], "o", color="tab:red", markersize=6, fillstyle="none")
    axes.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    axes.set_ylim(FLOOR_DBC, 8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("magnitude (dBc)")
    axes.grid(True, linewidth=0.3)
    plot_run.title(axes, f"Spectrum of the full-scale sine at {where}: SFDR {sfdr:.2f} dBc",
                   f"{frequency[signal]:.3f} MHz tone, {signal} cycles in {len(samples)} period means at "
                   f"{SAMPLE_RATE_MHZ:g} MS/s", source)
    figure.tight_layout()
    return figure


def plot_time(plt, folder, args):
    time, vdiff, first, samples = read_record(folder)
    where, source = conditions(folder, args)
    period = stimulus.PERIOD_NS * measure.NS

    # Draw the output and its period means
    figure, axes = plt.subplots(figsize=(plot_run.WIDTH_IN, plot_run.HEIGHT_IN))
    inside = (time >= first) & (time <= first + len(samples) * period)
    axes.plot((time[inside] - first) / measure.NS, vdiff[inside] * 1e3, linewidth=0.6, label="output")
    axes.plot((np.arange(len(samples)) + 0.5) * stimulus.PERIOD_NS, samples * 1e3, ".", markersize=3,
              label="period means")
    axes.set_xlabel("time from the first sample's update (ns)")
    axes.set_ylabel("IOUTP - IOUTN (mV)")
    axes.set_ylim(top=axes.get_ylim()[1] + 0.25 * np.ptp(axes.get_ylim()))
    axes.legend(loc="upper center", ncol=2)
    axes.grid(True, linewidth=0.3)
    plot_run.title(axes, f"Full-scale sine at {where}: differential output and its period means", source)
    figure.tight_layout()
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the sine bench's record")
    parser.add_argument("folder", help="sine run folder that holds sine.txt (RUN/spec/sine/CORNER)")
    parser.add_argument("--png", required=True)
    parser.add_argument("--spectrum", action="store_true", help="plot the spectrum of the period means")
    parser.add_argument("--view", help="view to name, where the run's values.csv holds none")
    parser.add_argument("--run", help="run to name (default: the run folder)")
    args = parser.parse_args(argv)

    plt = plot_run.pyplot()
    try:
        plot_run.progress(TOOL, f"reading {Path(args.folder) / 'sine.txt'}")
        figure = (plot_spectrum if args.spectrum else plot_time)(plt, args.folder, args)
    except (measure.MeasureError, PlotError) as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 1
    plot_run.save(figure, args.png, TOOL)
    return 0


if __name__ == "__main__":
    sys.exit(main())
