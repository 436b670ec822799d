#!/usr/bin/env python3
"""Plot of the sine bench's differential output"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import idac_measure as measure  # noqa: E402
import idac_stimulus as stimulus  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the sine bench output")
    parser.add_argument("folder", help="run folder that holds sine.txt")
    parser.add_argument("--png", required=True)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read the record and its samples
    try:
        table = measure.read_table(Path(args.folder) / "sine.txt")
        time = measure.column(table, "time")
        vdiff = measure.column(table, "vdiff")
        clka = measure.column(table, "clka")
        first = measure.update_times(time, clka, "sine")[8]
        period = stimulus.PERIOD_NS * measure.NS
        samples = measure.period_average(time, vdiff, first, period, 128)
    except measure.MeasureError as error:
        print(f"plot error: {error}", file=sys.stderr)
        return 1
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    spectrum_db = 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum.max())

    # Draw the waveform and the spectrum
    figure, (wave, tones) = plt.subplots(2, 1, figsize=(6, 5), dpi=80)
    inside = (time >= first) & (time <= first + 128 * period)
    wave.plot((time[inside] - first) / measure.NS, vdiff[inside] * 1e3, linewidth=0.6)
    wave.plot((np.arange(128) + 0.5) * stimulus.PERIOD_NS, samples * 1e3, ".", markersize=3)
    wave.set_xlabel("time (ns)")
    wave.set_ylabel("IOUTP - IOUTN (mV)")
    tones.stem(np.arange(len(spectrum_db)), spectrum_db, bottom=-120, markerfmt=".")
    tones.set_ylim(-120, 5)
    tones.set_xlabel("bin (100 MS/s / 128)")
    tones.set_ylabel("dBc")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
