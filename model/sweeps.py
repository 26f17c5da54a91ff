#!/usr/bin/env python3
"""Full code sweeps, long-window calibration and held-code drift of the model."""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import decks  # noqa: E402
import ring_model as model  # noqa: E402
from bench import BenchError, figure, note  # noqa: E402
from ring_model import ModelError  # noqa: E402

CURRENTS = 13    # bias currents from code 0 to code 255, evenly spaced in log
CORNERS = ("tt", "slow", "fast")


def environment():
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]))


def core_inputs(directory, header, netlist):
    """The extracted core's wiring, the core schematic and the DAC's currents at this corner."""
    with open(netlist) as handle:
        wiring = model.core_wiring(handle.read())
    with open(os.path.join(bench.ROOT, "cells", "bp_core.spice")) as handle:
        core_schematic = handle.read()
    dac, fixed = bench.parse_dac(bench.run_ngspice(directory, "dac",
                                                   decks.dac_deck(header, netlist), "SPARSE"))
    return wiring, core_schematic, dac, fixed


# ONE CORNER

def corner():
    directory, header, netlist, temp = environment()
    wiring, core_schematic, dac, fixed = core_inputs(directory, header, netlist)
    low, high = float(dac.current(0)), float(dac.current(255))
    # 3% beyond the end codes, so that a DAC under mismatch stays inside the curve
    currents = list(np.geomspace(0.97 * low, 1.03 * high, CURRENTS))
    stages, _ = bench.stage_tables(directory, header, netlist, core_schematic, currents, fixed,
                                   "stage")
    cycles = bench.ring_cycles(stages, wiring, temp)
    frequencies = [cycle.frequency for _, cycle in cycles]
    curve = model.code_curve(dac, currents, frequencies)
    np.savetxt(os.path.join(directory, "bias_curve.txt"),
               np.column_stack([currents, frequencies]), header="current_a frequency_hz")
    np.savetxt(os.path.join(directory, "code_curve.txt"),
               np.column_stack([np.arange(256), curve]), fmt=["%d", "%.6f"],
               header="code frequency_hz")
    short, short_codes = model.calibration_error(curve, model.SHORT_WINDOW_CYCLES)
    long, long_codes = model.calibration_error(curve, model.LONG_WINDOW_CYCLES)
    figure("low_mhz", curve[0] / 1e6)
    figure("high_mhz", curve[255] / 1e6)
    figure("short_window_error_pct", short)
    figure("long_window_error_pct", long)
    note(f"short window settles at codes {', '.join(map(str, short_codes))}, long window at "
         f"{', '.join(map(str, long_codes))}")
    return 0


def held(default_code):
    """Frequency at one code held fixed, at the corner's process and the run's temperature and
    supply. The code is the run's parameter code where one is set (--at code=N)."""
    directory, header, netlist, temp = environment()
    code = int(float(os.environ.get("SIGNOFF_CODE", default_code)))
    if not 0 <= code <= 255:
        raise BenchError(f"code {code} is outside 0 to 255")
    wiring, core_schematic, dac, fixed = core_inputs(directory, header, netlist)
    current = float(dac.current(code))
    stages, _ = bench.stage_tables(directory, header, netlist, core_schematic, [current], fixed,
                                   "held")
    _, cycle = bench.ring_cycles(stages, wiring, temp)[0]
    figure("code", code)
    figure("current_ua", current * 1e6)
    figure("mhz", cycle.frequency / 1e6)
    return 0


def dac_sample():
    directory, header, netlist, _ = environment()
    dac, _ = bench.parse_dac(bench.run_ngspice(directory, "dac", decks.dac_deck(header, netlist),
                                               "SPARSE"))
    np.savetxt(os.path.join(directory, "dac_bits.txt"), np.concatenate([[dac.base], dac.bits]),
               header="base_a then bits 0 to 7, a")
    code, error = dac.worst_step()
    figure("worst_step_lsb", error)
    figure("worst_step_code", code)
    return 0


# RECORD

def run_folder(root, bench_name, run):
    matches = glob.glob(os.path.join(root, "**", bench_name, run), recursive=True)
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} folders for {bench_name} {run} under {root}")
    return matches[0]


def collect(arguments):
    curves, rows = {}, []
    bias_tt = None
    for name in CORNERS:
        folder = run_folder(arguments.corners, "sweep", name)
        data = np.loadtxt(os.path.join(folder, "code_curve.txt"), ndmin=2)
        if data.shape != (256, 2) or not np.array_equal(data[:, 0], np.arange(256)):
            raise BenchError(f"{folder}: code curve does not hold 256 codes")
        curves[name] = data[:, 1]
        if name == "tt":
            bias_tt = np.loadtxt(os.path.join(folder, "bias_curve.txt"), ndmin=2)
        rows.append((name, curves[name]))

    # WORST DAC STEP
    samples = sorted(glob.glob(os.path.join(arguments.dac, "**", "sweep_dac", "tt_sample_*"),
                               recursive=True), key=lambda path: int(path.rsplit("_", 1)[1]))
    if not samples:
        raise BenchError(f"no DAC mismatch samples under {arguments.dac}")
    sample_rows = []
    worst = None
    for folder in samples:
        values = np.loadtxt(os.path.join(folder, "dac_bits.txt"))
        if values.shape != (9,):
            raise BenchError(f"{folder}: DAC bits garbled")
        dac = model.Dac(values[0], values[1:])
        code, error = dac.worst_step()
        curve = model.code_curve(dac, bias_tt[:, 0], bias_tt[:, 1])
        long, _ = model.calibration_error(curve, model.LONG_WINDOW_CYCLES)
        short, _ = model.calibration_error(curve, model.SHORT_WINDOW_CYCLES)
        sample = int(folder.rsplit("_", 1)[1])
        sample_rows.append((sample, code, error, short, long))
        if worst is None or abs(error) > abs(worst[2]):
            worst = (sample, code, error, curve)
    curves["worst_step"] = worst[3]

    with open(arguments.curves, "w") as handle:
        handle.write(f"# Generated by make model-sweeps (model/sweeps.py) at commit "
                     f"{arguments.commit}: the model's frequency at every code; do not edit.\n")
        handle.write("# CURVE CODE FREQ_MHZ. tt, slow and fast are the corners with the nominal "
                     "DAC; worst_step is tt with the DAC of mismatch sample "
                     f"{worst[0]}, whose step into code {worst[1]} is {worst[2]:+.3f} LSB.\n")
        for name in ("tt", "slow", "fast", "worst_step"):
            for code, frequency in enumerate(curves[name]):
                handle.write(f"{name} {code} {frequency / 1e6:.4f}\n")

    with open(arguments.record, "w") as handle:
        handle.write(f"Generated by make model-sweeps (model/sweeps.py) at commit "
                     f"{arguments.commit}; do not edit.\n\n")
        handle.write("Model, extracted core, nominal DAC, from signoff sim "
                     "signoff/outside_ci/model_sweeps.toml sweep at tt, slow and fast. Calibration "
                     "errors are the worst over every outcome of the counter's quantization.\n\n")
        handle.write(f"{'corner':8}{'code 0 MHz':>12}{'code 255 MHz':>14}{'250 MHz code':>14}"
                     f"{'16-cycle %':>12}{'256-cycle %':>13}\n")
        for name, curve in rows:
            calibrated = int(np.argmin(np.abs(curve - model.TARGET_HZ)))
            short, _ = model.calibration_error(curve, model.SHORT_WINDOW_CYCLES)
            long, _ = model.calibration_error(curve, model.LONG_WINDOW_CYCLES)
            handle.write(f"{name:8}{curve[0] / 1e6:12.2f}{curve[255] / 1e6:14.2f}{calibrated:14d}"
                         f"{short:12.3f}{long:13.3f}\n")
        handle.write(f"\nDAC under fixed-seed mismatch at tt, {len(sample_rows)} samples "
                     "(sweep_dac), with the tt model curve.\n\n")
        handle.write(f"{'sample':8}{'worst step':>12}{'error LSB':>12}{'16-cycle %':>12}"
                     f"{'256-cycle %':>13}\n")
        for sample, code, error, short, long in sample_rows:
            handle.write(f"{sample:<8d}{code:12d}{error:+12.3f}{short:12.3f}{long:13.3f}\n")
    print(f"wrote {arguments.curves} and {arguments.record}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corner", help="sweep every code at one corner, as a signoff command")
    commands.add_parser("dac", help="DAC bits of one mismatch sample, as a signoff command")
    holding = commands.add_parser("held", help="frequency at a held code, as a signoff command")
    holding.add_argument("--code", type=int, required=True,
                         help="the code, unless the run sets the parameter code")
    collecting = commands.add_parser("collect", help="write the curves and the record")
    collecting.add_argument("corners", help="output folder of the corner sweeps")
    collecting.add_argument("dac", help="output folder of the DAC mismatch samples")
    collecting.add_argument("--curves", required=True)
    collecting.add_argument("--record", required=True)
    collecting.add_argument("--commit", required=True,
                            help="the commit that the runs were made from")
    arguments = parser.parse_args()
    try:
        with np.errstate(over="raise", invalid="raise", divide="raise"):
            if arguments.command == "corner":
                return corner()
            if arguments.command == "dac":
                return dac_sample()
            if arguments.command == "held":
                return held(arguments.code)
            return collect(arguments)
    except (BenchError, ModelError, FloatingPointError, OSError, ValueError, KeyError) as error:
        print(f"model sweep failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
