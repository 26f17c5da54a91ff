#!/usr/bin/env python3
"""Plot the three buffered phases at the end of a calibration run."""

import argparse
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402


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
        print(f"plot_phases: {error}", file=sys.stderr)
        return 1

    shown = time >= time[-1] - arguments.span
    if shown.sum() < 10:
        print("plot_phases: too few points in the span", file=sys.stderr)
        return 1
    try:
        frequency = waveform.frequency(time[shown], phases["oa"][shown], time[shown][0], time[-1])
    except waveform.MeasurementError as error:
        print(f"plot_phases: {error}", file=sys.stderr)
        return 1
    print(f"oa at {frequency / 1e6:.1f} MHz")

    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    for name, signal in phases.items():
        amplitude = 0.5 * (np.max(signal[shown]) - np.min(signal[shown]))
        print(f"{name}: {amplitude * 1e3:.1f} mV amplitude")
        axes.plot((time[shown] - time[shown][0]) * 1e9, signal[shown] * 1e3, label=name)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(arguments.title, fontsize="medium")
    axes.legend(loc="upper right", fontsize="small")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
