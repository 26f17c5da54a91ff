#!/usr/bin/env python3
"""Figures that the benches print from their wrdata files, as 'name = value' lines."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from waveform import MeasurementError, column  # noqa: E402

PHASES = ("a", "b", "c")
HIGHEST_HARMONIC = 9    # last order in thd_dbc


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
    for name, value in zip(("a", "b", "c"), waveform.relative_phases(phases)):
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
    sum_hd3 = waveform.harmonic_dbc(time, total, start, stop, arguments.periods)
    amplitudes = waveform.harmonics(time, difference, start, stop, arguments.periods,
                                    orders=range(1, HIGHEST_HARMONIC + 1))
    figure("freq_mhz", arguments.periods / (stop - start) / 1e6)
    figure("sum_hd3_dbc", sum_hd3)
    figure("hd3_dbc", waveform.level_dbc(amplitudes, 3))
    figure("hd5_dbc", waveform.level_dbc(amplitudes, 5))
    figure("thd_dbc", waveform.distortion_dbc(amplitudes, range(2, HIGHEST_HARMONIC + 1)))


def startup(arguments):
    data = waveform.read_wrdata(arguments.file)
    time = column(data, "time")
    signals = [column(data, name) for name in PHASES]
    settled, amplitude, period, each = waveform.ring_settling_time(time, signals,
                                                                   arguments.enable)

    # PERIOD LOG
    # Plain lines with no equals sign, so that none is taken for a figure.
    ends, periods = waveform.periods_between(time, signals[0], arguments.enable,
                                             arguments.log_until)
    for number, (end, length) in enumerate(zip(ends, periods), start=1):
        print(f"period {number} of {PHASES[0]} at {end * 1e9:.2f} ns: {length * 1e9:.3f} ns")
    for name, value in zip(PHASES, each):
        print(f"phase {name} settled {value * 1e9:.2f} ns after enable")

    figure("amplitude_mv", amplitude * 1e3)
    figure("freq_mhz", 1e-6 / period)
    figure("t90_ns", settled * 1e9)


def supply_voltage(arguments):
    if arguments.supply is not None:
        return arguments.supply
    text = os.environ.get("SIGNOFF_VDDD")
    if text is None:
        raise MeasurementError("no --supply and no SIGNOFF_VDDD")
    try:
        return float(text)
    except ValueError as error:
        raise MeasurementError(f"SIGNOFF_VDDD is {text!r}") from error


def clock(arguments):
    data = waveform.read_wrdata(arguments.file)
    time = column(data, "time")
    start = waveform.clock_start(time, column(data, "clk"), time, column(data, "a"),
                                 arguments.enable, supply_voltage(arguments))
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
        if name == "startup":
            command.add_argument("--log-until", type=float, default=1e-6,
                                 help="last period logged ends before this time, s")
        if name == "clock":
            command.add_argument("--supply", type=float,
                                 help="vddd, V; default $SIGNOFF_VDDD")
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
