#!/usr/bin/env python3
"""Plot the ring's start-up envelope from startup bench records, one trace a run."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from plotting import labelled_path, new_axes, refuse, save  # noqa: E402

PHASES = ("a", "b", "c")
FINAL_CYCLES = 20


def envelope(path, enable):
    """Whole-period amplitudes of phase a after enable, with the run's start-up time."""
    data = waveform.read_wrdata(path)
    time = waveform.column(data, "time")
    signals = [waveform.column(data, name) for name in PHASES]
    settled, amplitude, period, _ = waveform.ring_settling_time(time, signals, enable)

    # Periods are cut at the centre of the final swing, as the start-up measurement does.
    rising = waveform.crossings(time, signals[0], 0.0)
    tail = (time >= rising[-FINAL_CYCLES - 1]) & (time <= rising[-1])
    level = 0.5 * (np.max(signals[0][tail]) + np.min(signals[0][tail]))
    ends, amplitudes = waveform.cycle_amplitudes(time, signals[0], enable, level)
    return ends - enable, amplitudes, settled, amplitude, period


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("runs", nargs="+", type=labelled_path, metavar="LABEL=PATH",
                        help="startup.txt with columns time a b c")
    parser.add_argument("--enable", type=float, default=300e-9, help="enable time, s")
    parser.add_argument("--limit", type=float, default=300e-9, help="start-up limit, s")
    parser.add_argument("--title", default="Start-up at the lowest code")
    arguments = parser.parse_args()

    traces = []
    try:
        with np.errstate(all="raise"):
            for label, path in arguments.runs:
                traces.append((label, *envelope(path, arguments.enable)))
    except (waveform.MeasurementError, FloatingPointError) as error:
        return refuse("plot_startup", error)

    figure, axes = new_axes()
    for label, after, amplitudes, settled, amplitude, period in traces:
        line, = axes.plot(after * 1e9, amplitudes * 1e3, label=label)
        axes.plot(settled * 1e9, np.interp(settled, after, amplitudes) * 1e3, "o",
                  color=line.get_color())
        print(f"{label}: settled {settled * 1e9:.1f} ns after enable, "
              f"amplitude {amplitude * 1e3:.1f} mV, {1e-6 / period:.1f} MHz")
    axes.axvline(arguments.limit * 1e9, color="0.4", linestyle="--", linewidth=1)
    axes.set_xlim(0, 1.2 * arguments.limit * 1e9)
    save(figure, axes, arguments.output, "time after en (ns)", "amplitude of a (mV)",
         arguments.title, legend="lower right")
    return 0


if __name__ == "__main__":
    sys.exit(main())
