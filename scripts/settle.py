#!/usr/bin/env python3
"""Ring settling after the calibration search's code steps, as 'name = value' lines."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from waveform import MeasurementError, column  # noqa: E402


def figure(name, value):
    print(f"{name} = {value:.6g}")


def step_argument(text):
    try:
        time, code = text.split(":")
        return float(time), int(code)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"expected TIME:CODE, got {text!r}") from error


def segment_settling(edges, start, stop, tolerance, final_cycles):
    """Settling time after start and final period of the whole periods inside one segment.

    The final period is the mean of the last final_cycles periods, and those must all lie
    within the tolerance of it. The ring counts as settled from the end of the last period
    outside the tolerance, or from the first rising crossing when none is outside.
    """
    inside = edges[(edges >= start) & (edges < stop)]
    periods = np.diff(inside)
    if len(periods) < final_cycles + 2:
        raise MeasurementError(f"only {len(periods)} periods between {start:.4g} and {stop:.4g} s")
    final = float(np.mean(periods[-final_cycles:]))
    error = np.abs(periods / final - 1)
    if np.any(error[-final_cycles:] > tolerance):
        raise MeasurementError(f"not settled by {stop:.4g} s: last periods {periods[-final_cycles:]}")
    bad = np.nonzero(error > tolerance)[0]
    settled = inside[bad[-1] + 1] if len(bad) else inside[0]
    return settled - start, final


def code_settling(time, signal, enable, steps, tolerance=0.003, final_cycles=4):
    """Settling time and final period after each code step, and the final period before the
    first. steps holds (time, code) in order, from code 0 at enable. A final frequency that
    moves against its code step fails, since the steps then are not the ones simulated."""
    if not steps:
        raise MeasurementError("no code steps")
    times = [enable] + [time_step for time_step, _ in steps] + [time[-1]]
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"step times out of order or beyond the record: {times}")
    codes = [0] + [code for _, code in steps]
    edges = waveform.crossings(time, signal, 0.0)

    results = [segment_settling(edges, start, stop, tolerance, final_cycles)
               for start, stop in zip(times[:-1], times[1:])]
    finals = [final for _, final in results]
    for index in range(1, len(codes)):
        code_rise = np.sign(codes[index] - codes[index - 1])
        frequency_rise = np.sign(finals[index - 1] - finals[index])
        if code_rise == 0 or code_rise != frequency_rise:
            raise MeasurementError(f"code {codes[index - 1]} to {codes[index]} moved the period "
                                   f"from {finals[index - 1]:.4g} to {finals[index]:.4g} s")
    return codes, results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--enable", type=float, required=True, help="enable time, s")
    parser.add_argument("--step", type=step_argument, action="append", required=True,
                        help="TIME:CODE, code applied at that time, s; in order")
    parser.add_argument("--tolerance", type=float, default=0.003,
                        help="period error counted as settled; 0.003 is a quarter count of 80")
    parser.add_argument("--final-cycles", type=int, default=4)
    arguments = parser.parse_args()
    try:
        with np.errstate(all="raise"):
            data = waveform.read_wrdata(arguments.file)
            codes, results = code_settling(column(data, "time"), column(data, "oa"),
                                           arguments.enable, arguments.step,
                                           arguments.tolerance, arguments.final_cycles)
    except (MeasurementError, FloatingPointError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1

    # Plain lines with no equals sign, so that none is taken for a figure.
    print(f"code {codes[0]} before the first step: {1e-6 / results[0][1]:.2f} MHz")
    for before, after, (settled, final) in zip(codes[:-1], codes[1:], results[1:]):
        print(f"code {before} to {after}: settled {settled * 1e9:.2f} ns after the step, "
              f"{1e-6 / final:.2f} MHz")

    for code, (_, final) in zip(codes, results):
        figure(f"freq_{code}_mhz", 1e-6 / final)
    figure("settle_ns", max(settled for settled, _ in results[1:]) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
