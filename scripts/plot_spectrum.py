#!/usr/bin/env python3
"""Plot the spectrum of oa - ob from an hd3 bench record."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from plotting import new_axes, refuse, save  # noqa: E402

HIGHEST_HARMONIC = 9
FLOOR_DBC = -120


def difference_spectrum(path, periods):
    """Frequencies, levels in dBc and harmonic levels of oa - ob over the last whole periods."""
    data = waveform.read_wrdata(path)
    time = waveform.column(data, "time")
    difference = waveform.column(data, "oa") - waveform.column(data, "ob")
    start, stop = waveform.whole_periods(time, difference, time[-1], periods)
    frequencies, amplitudes = waveform.spectrum(time, difference, start, stop, periods)
    if HIGHEST_HARMONIC * periods >= len(amplitudes):
        raise waveform.MeasurementError("record too coarse for the highest harmonic")
    fundamental = abs(amplitudes[periods])
    if fundamental == 0:
        raise waveform.MeasurementError("no fundamental")
    levels = 20 * np.log10(np.maximum(np.abs(amplitudes), 1e-30) / fundamental)
    harmonics = {order: levels[order * periods] for order in range(2, HIGHEST_HARMONIC + 1)}
    return frequencies, np.maximum(levels, FLOOR_DBC), harmonics, frequencies[periods]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with columns time oa ob")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--periods", type=int, default=20)
    parser.add_argument("--title", default="Spectrum of oa - ob")
    arguments = parser.parse_args()

    try:
        with np.errstate(all="raise"):
            frequencies, levels, harmonics, fundamental = difference_spectrum(
                arguments.data, arguments.periods)
    except (waveform.MeasurementError, FloatingPointError) as error:
        return refuse("plot_spectrum", error)

    print(f"fundamental {fundamental / 1e6:.1f} MHz")
    for order, level in harmonics.items():
        print(f"harmonic {order}: {level:.1f} dBc")

    shown = frequencies <= (HIGHEST_HARMONIC + 0.5) * fundamental
    figure, axes = new_axes()
    axes.plot(frequencies[shown] / 1e9, levels[shown], linewidth=1)
    for order in (3, 5):
        axes.annotate(f"H{order} {harmonics[order]:.1f} dBc",
                      (order * fundamental / 1e9, max(harmonics[order], FLOOR_DBC)),
                      textcoords="offset points", xytext=(4, 6), fontsize="small")
    axes.set_ylim(FLOOR_DBC, 10)
    save(figure, axes, arguments.output, "frequency (GHz)", "level (dBc)", arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
