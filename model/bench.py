#!/usr/bin/env python3
"""Model bench: block decks at one corner, the ring model, and five codes of bp_top."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.join(ROOT, "scripts"))
import decks  # noqa: E402
import ring_model as model  # noqa: E402
import waveform  # noqa: E402
from ring_model import ModelError  # noqa: E402
from waveform import MeasurementError  # noqa: E402

CODES = (0, 64, 128, 192, 255)
OFFSET_HZ = 1e6
SETTLED = 0.003     # a quarter count of 80 between the two halves of a window


class BenchError(Exception):
    pass


CPU_SECONDS = {}    # ngspice CPU time of each deck


def figure(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    if "=" in text:
        raise ValueError("a note must not read as a figure")
    print(text)


# SIMULATION

def run_ngspice(directory, name, deck, solver="KLU"):
    """Runs one deck in batch mode and returns its log. Any ngspice error, or a solver other
    than the one the deck asks for, fails the bench."""
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log = result.stdout + result.stderr
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name}.sp with status {result.returncode}")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line \
                or "timestep too small" in line.lower():
            raise BenchError(f"{name}.sp: {line.strip()}")
    solvers = set(re.findall(r"Using (\S+)[^\n]* as Direct Linear Solver", log))
    if solvers != {solver}:
        raise BenchError(f"{name}.sp ran with {sorted(solvers) or 'no reported'} solver, "
                         f"expected {solver}")
    return log


def read_table(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if (columns is not None and data.shape[1] != columns) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {columns}, or bad values")
    return data


# DAC

def parse_dac(log):
    points = {}
    lines = log.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:1] != ["dac_point"]:
            continue
        code, applied = int(fields[1]), int(float(fields[2]))
        values = {}
        for follow in lines[index + 1:index + 3]:
            match = re.match(r"\s*(current|fixed)\s*=\s*([-+0-9.eE]+)\s*$", follow)
            if match:
                values[match.group(1)] = float(match.group(2))
        if applied != code or set(values) != {"current", "fixed"}:
            raise BenchError(f"DAC code {code}: {applied} on the pins, values {values}")
        points[code] = (values["current"], values["fixed"])
    if sorted(points) != sorted(decks.DAC_CODES):
        raise BenchError(f"DAC codes measured: {sorted(points)}")
    base = points[0][0]
    bits = np.array([points[1 << bit][0] - base for bit in range(8)])
    dac = model.Dac(base, bits)
    if abs(dac.current(255) / points[255][0] - 1) > 1e-3:
        raise BenchError("the DAC's code 255 is not the sum of its bits")
    return dac, points[0][1]


# STAGE

def parse_stages(directory, currents, prefix="stage"):
    count = len(currents)
    width = 1 + 5 * count
    x = decks.grid(decks.X_GRID)
    u = decks.grid(decks.U_GRID)
    tail_v = decks.grid(decks.TAIL_GRID)
    table = read_table(os.path.join(directory, f"{prefix}_dc.txt"), width)
    if len(table) != len(x) * len(u) or not np.allclose(table[:len(u), 0], u, atol=1e-9):
        raise BenchError(f"{prefix}_dc.txt does not hold the requested grid")
    loads = read_table(os.path.join(directory, f"{prefix}_load.txt"), width)
    if not np.allclose(loads[:, 0], u, atol=1e-9):
        raise BenchError(f"{prefix}_load.txt does not hold the requested grid")
    tail = read_table(os.path.join(directory, f"{prefix}_tail.txt"), width)
    if not np.allclose(tail[:, 0], tail_v, atol=1e-9):
        raise BenchError(f"{prefix}_tail.txt does not hold the requested grid")
    caps = np.zeros((count, len(decks.CAP_X), 5, 5))
    for index, offset in enumerate(decks.CAP_X):
        for port in decks.driven_ports(offset):
            column = decks.PORTS.index(port)
            data = read_table(os.path.join(directory, f"{prefix}_ac_{index}_{port}.txt"),
                              1 + 2 * 5 * count)
            omega = 2 * np.pi * data[0, 0]
            for k in range(count):
                for row in range(5):
                    # the port sits at -1 V for an AC magnitude of 1
                    value = -data[0, 2 + 2 * (5 * k + row)] / omega
                    caps[k, index, row, column] = value
                    if offset != 0.0 and port != "tail":
                        caps[k, index, decks.MIRROR[row], decks.MIRROR[column]] = value
    stages = []
    for k, current in enumerate(currents):
        def grid_of(port):
            return table[:, 1 + 5 * k + decks.PORTS.index(port)].reshape(len(x), len(u))
        out_p, out_n = grid_of("out_p"), grid_of("out_n")
        # with the pair off the output receives -i(vout), all from the loads
        load_p = -loads[:, 1 + 5 * k + decks.PORTS.index("out_p")]
        load_n = -loads[:, 1 + 5 * k + decks.PORTS.index("out_n")]
        stages.append(model.Stage(
            current=current, x=x, u=u, load_p=load_p, load_n=load_n,
            collector_p=load_p[None, :] + out_p, collector_n=load_n[None, :] + out_n,
            base_p=grid_of("in_p"), base_n=grid_of("in_n"), tail_v=tail_v,
            tail_sink=tail[:, 1 + 5 * k + 4], cap_x=np.array(decks.CAP_X), caps=caps[k],
        ).check())
    return stages


def parse_rest(log, count):
    """Output common mode and tail voltage of the rest stage at each bias current."""
    rests = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["rest_point"] and len(fields) == 4:
            rests[int(fields[1])] = (float(fields[2]), float(fields[3]))
    if sorted(rests) != list(range(count)):
        raise BenchError(f"rest points found for slices {sorted(rests)}, expected {count}")
    return [rests[k] for k in range(count)]


def stage_tables(directory, header, netlist, core_schematic, currents, fixed, prefix):
    rests = parse_rest(run_ngspice(directory, f"{prefix}_rest",
                                   decks.rest_deck(header, netlist, currents, fixed), "SPARSE"),
                       len(currents))
    run_ngspice(directory, prefix, decks.stage_deck(header, netlist, core_schematic, currents,
                                                    fixed, rests, prefix), "SPARSE")
    return parse_stages(directory, currents, prefix), rests


def side_capacitance(stage):
    """Capacitance of one output to the other's opposite swing, at balance."""
    balance = stage.caps[list(decks.CAP_X).index(0.0)]
    return balance[2, 2] - balance[2, 3]


def ring_cycles(stages, wiring, temp):
    cycles = []
    initial = None
    for stage in stages:
        ring = model.Ring(stage, wiring)
        guess = 0.8 * model.closed_form_hz(stage.current, side_capacitance(stage) + wiring[0, 0], temp)
        cycle = model.limit_cycle(ring, guess, initial)
        initial = cycle.state
        cycles.append((ring, cycle))
    return cycles


def parse_noise(log, nodes, frequencies):
    """Noise current density in A^2/Hz at each node and frequency, from the node's noise
    voltage and its impedance."""
    densities, impedances = {}, {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["noise_density"] and len(fields) == 4:
            densities[(fields[1], float(fields[2]))] = float(fields[3])
        elif fields[:1] == ["noise_impedance"] and len(fields) == 4:
            impedances[(fields[1], float(fields[2]))] = float(fields[3])
    result = {}
    for node in nodes:
        for frequency in frequencies:
            key = (node, float(f"{frequency:.6g}"))
            if key not in densities or key not in impedances or impedances[key] <= 0:
                raise BenchError(f"no noise or impedance at {node}, {frequency:.6g} Hz")
            result[(node, frequency)] = (densities[key] / impedances[key]) ** 2
    return result


# WHOLE CIRCUIT

def transistor_frequencies(path):
    data = waveform.read_wrdata(path)
    time_axis = waveform.column(data, "time")
    signal = waveform.column(data, "oa")
    edges = waveform.crossings(time_axis, signal, 0.0)
    result = {}
    for code, _, start, stop in decks.SCHEDULE:
        inside = edges[(edges >= start) & (edges <= stop)]
        periods = np.diff(inside)
        if len(periods) < 8:
            raise MeasurementError(f"code {code}: only {len(periods)} periods in its window")
        half = len(periods) // 2
        first, second = np.mean(periods[:half]), np.mean(periods[half:])
        if abs(first / second - 1) > SETTLED:
            raise MeasurementError(f"code {code}: the ring had not settled, halves of the "
                                   f"window {1e-6 / first:.3f} and {1e-6 / second:.3f} MHz")
        result[code] = (len(periods)) / (inside[-1] - inside[0])
    return result


def worst_error(model_hz, transistor_hz):
    """Largest |model - transistor| / transistor in %, with the code where it occurs."""
    errors = {code: 100 * abs(model_hz[code] / transistor_hz[code] - 1) for code in transistor_hz}
    code = max(errors, key=errors.get)
    return errors[code], code


# BENCH

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip-top", action="store_true",
                        help="model only, without the whole-circuit run (design work)")
    arguments = parser.parse_args()
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model bench: missing or bad environment: {error}", file=sys.stderr)
        return 1
    try:
        with open(netlist) as handle:
            wiring = model.core_wiring(handle.read())
        with open(os.path.join(ROOT, "cells", "bp_core.spice")) as handle:
            core_schematic = handle.read()
        with np.errstate(over="raise", invalid="raise", divide="raise"):
            return bench(directory, header, netlist, temp, wiring, core_schematic,
                         arguments.skip_top)
    except (BenchError, ModelError, MeasurementError, FloatingPointError, OSError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1


def cpu_note():
    decks_text = ", ".join(f"{name} {seconds:.1f}" for name, seconds in CPU_SECONDS.items())
    note(f"CPU seconds: {decks_text}, model {time.process_time():.1f}")


def bench(directory, header, netlist, temp, wiring, core_schematic, skip_top):

    # DAC
    dac, fixed = parse_dac(run_ngspice(directory, "dac", decks.dac_deck(header, netlist), "SPARSE"))
    worst_code, worst_step = dac.worst_step()
    figure("dac_lsb_ua", dac.lsb() * 1e6)
    figure("dac_dnl_max_lsb", abs(worst_step))
    note(f"DAC: I_L at code 0 {dac.base * 1e6:.4f} uA, largest step error {worst_step:+.4f} LSB "
         f"at code {worst_code}")

    # STAGE AND RING AT THE FIVE CODES
    currents = [float(dac.current(code)) for code in CODES]
    stages, _ = stage_tables(directory, header, netlist, core_schematic, currents, fixed, "stage")
    cycles = ring_cycles(stages, wiring, temp)
    model_hz = {code: cycle.frequency for code, (_, cycle) in zip(CODES, cycles)}
    for code, stage, (_, cycle) in zip(CODES, stages, cycles):
        capacitance = side_capacitance(stage) + wiring[0, 0]
        ratio = cycle.frequency / model.closed_form_hz(stage.current, capacitance, temp)
        note(f"model code {code}: I_L {stage.current * 1e6:.3f} uA, {cycle.frequency / 1e6:.3f} MHz, "
             f"swing {cycle.amplitude * 1e3:.2f} mV, {ratio:.3f} of f0 with "
             f"{capacitance * 1e15:.0f} fF per side")
        figure(f"f0_ratio_{code}", ratio)

    # CALIBRATION CODE
    curve = model.code_curve(dac, currents, [model_hz[code] for code in CODES])
    calibrated = int(np.argmin(np.abs(curve - model.TARGET_HZ)))
    current = float(dac.current(calibrated))
    stage_cal, rests = stage_tables(directory, header, netlist, core_schematic, [current], fixed,
                                    "calibrated")
    ring, cycle = ring_cycles(stage_cal, wiring, temp)[0]
    if calibrated in CODES:
        curve = model.code_curve(dac, currents, [model_hz[code] for code in CODES])
    else:
        curve = model.code_curve(dac, currents + [current],
                                 [model_hz[code] for code in CODES] + [cycle.frequency])
    figure("calibrated_code", calibrated)
    figure("calibrated_mhz", cycle.frequency / 1e6)

    # PHASE
    spacing, _ = model.phase_spacing_error(ring, cycle)
    figure("phase_error_deg", spacing)

    # PHASE NOISE
    noise_log = run_ngspice(directory, "noise",
                            decks.noise_deck(header, netlist, current, fixed,
                                             rests[0][0],
                                             [OFFSET_HZ, cycle.frequency]), "SPARSE")
    frequencies = (OFFSET_HZ, cycle.frequency)
    noise = parse_noise(noise_log, ("out_p", "xstage.tail"), frequencies)
    _, response = model.phase_response(ring, cycle)
    at_offset, at_carrier = (np.array([noise[("out_p", frequency)]] * 6
                                      + [noise[("xstage.tail", frequency)]] * 3)
                             for frequency in frequencies)
    note(f"noise current per output {np.sqrt(at_carrier[0]) * 1e12:.3f} pA/rtHz and per tail "
         f"{np.sqrt(at_carrier[6]) * 1e12:.3f} pA/rtHz at {cycle.frequency / 1e6:.1f} MHz")
    figure("phase_noise_dbc_hz", model.phase_noise_dbc(response, at_offset, at_carrier, OFFSET_HZ))
    note("The phase noise is an estimate. ngspice has no periodic noise analysis, so each "
         "node's noise current is taken from .noise of one stage at its balance point and "
         "applied through the phase response of the model's limit cycle at the calibrated code.")

    # CALIBRATION ERROR
    short, _ = model.calibration_error(curve, model.SHORT_WINDOW_CYCLES)
    long, codes = model.calibration_error(curve, model.LONG_WINDOW_CYCLES)
    figure("short_window_error_pct", short)
    figure("long_window_error_pct", long)
    note(f"long window of {model.LONG_WINDOW_CYCLES} reference cycles settles at codes "
         f"{', '.join(str(code) for code in codes)}")
    if skip_top:
        cpu_note()
        return 0

    # FIVE CODES ON TRANSISTORS
    top = os.path.join(ROOT, "cells", "bp_top.spice")
    run_ngspice(directory, "top", decks.top_deck(header, netlist, top), "KLU")
    transistor_hz = transistor_frequencies(os.path.join(directory, "top.txt"))
    for code in CODES:
        figure(f"model_{code}_mhz", model_hz[code] / 1e6)
        figure(f"top_{code}_mhz", transistor_hz[code] / 1e6)
    error, code = worst_error(model_hz, transistor_hz)
    note(f"largest model error at code {code}")
    figure("freq_error_pct", error)
    cpu_note()
    return 0


if __name__ == "__main__":
    sys.exit(main())
