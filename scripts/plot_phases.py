#!/usr/bin/env python3
"""Plot the three buffered phases at the end of a calibration run."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from plotting import new_axes, refuse, save  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with columns time oa ob oc")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--span", type=float, default=20e-9, help="time shown before the end, s")
    parser.add_argument("--title", default="Buffered phases after calibration")
    arguments = parser.parse_args()

    try:
        data = waveform.read_wrdata(arguments.data)
        time = waveform.column(data, "time")
        phases = {name: waveform.column(data, name) for name in ("oa", "ob", "oc")}
    except waveform.MeasurementError as error:
        return refuse("plot_phases", error)

    shown = time >= time[-1] - arguments.span
    if shown.sum() < 10:
        return refuse("plot_phases", "too few points in the span")
    try:
        frequency = waveform.frequency(time[shown], phases["oa"][shown], time[shown][0], time[-1])
    except waveform.MeasurementError as error:
        return refuse("plot_phases", error)
    print(f"oa at {frequency / 1e6:.1f} MHz")

    figure, axes = new_axes()
    for name, signal in phases.items():
        amplitude = 0.5 * (np.max(signal[shown]) - np.min(signal[shown]))
        print(f"{name}: {amplitude * 1e3:.1f} mV amplitude")
        axes.plot((time[shown] - time[shown][0]) * 1e9, signal[shown] * 1e3, label=name)
    save(figure, axes, arguments.output, "time (ns)", "differential output (mV)", arguments.title,
         legend="upper right")
    return 0


if __name__ == "__main__":
    sys.exit(main())
