#!/usr/bin/env python3
"""Figures that the benches print from their wrdata files, as 'name = value' lines."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from waveform import MeasurementError, column  # noqa: E402


def figure(name, value):
    print(f"{name} = {value:.6g}")


def phase(arguments):
    data = waveform.read_wrdata(arguments.file)
    time = column(data, "time")
    signals = [column(data, name) for name in ("oa", "ob", "oc")]
    start, stop = waveform.whole_periods(time, signals[0], time[-1], arguments.periods)
    phases = [waveform.phase_degrees(time, signal, start, stop, arguments.periods)
              for signal in signals]
    error, spacings = waveform.spacing_error(phases)
    for name, value in zip(("a", "b", "c"), phases):
        figure(f"phase_{name}_deg", value)
    for name, value in zip(("ab", "bc", "ca"), spacings):
        figure(f"spacing_{name}_deg", value)
    figure("freq_mhz", arguments.periods / (stop - start) / 1e6)
    figure("spacing_error_deg", error)


def hd3(arguments):
    data = waveform.read_wrdata(arguments.file)
    time = column(data, "time")
    difference = column(data, "oa") - column(data, "ob")
    total = column(data, "oa") + column(data, "ob")
    start, stop = waveform.whole_periods(time, difference, time[-1], arguments.periods)
    figure("freq_mhz", arguments.periods / (stop - start) / 1e6)
    figure("sum_hd3_dbc", waveform.harmonic_dbc(time, total, start, stop, arguments.periods))
    figure("hd3_dbc", waveform.harmonic_dbc(time, difference, start, stop, arguments.periods))


def startup(arguments):
    data = waveform.read_wrdata(arguments.file)
    time = column(data, "time")
    settled, amplitude, period = waveform.settling_time(time, column(data, "a"),
                                                        arguments.enable)
    figure("amplitude_mv", amplitude * 1e3)
    figure("freq_mhz", 1e-6 / period)
    figure("t90_ns", settled * 1e9)


def clock(arguments):
    data = waveform.read_wrdata(arguments.file)
    time = column(data, "time")
    start = waveform.clock_start(time, column(data, "clk"), time, column(data, "a"),
                                 arguments.enable, arguments.supply)
    figure("start_ns", start * 1e9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function in (("phase", phase), ("hd3", hd3), ("startup", startup),
                           ("clock", clock)):
        command = commands.add_parser(name)
        command.add_argument("file")
        command.set_defaults(function=function)
        if name in ("phase", "hd3"):
            command.add_argument("--periods", type=int, default=20)
        if name in ("startup", "clock"):
            command.add_argument("--enable", type=float, required=True, help="enable time, s")
        if name == "clock":
            command.add_argument("--supply", type=float, required=True, help="vddd, V")
    arguments = parser.parse_args()
    try:
        with np.errstate(all="raise"):
            arguments.function(arguments)
    except (MeasurementError, FloatingPointError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
