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


def parse_noise(log, probes, frequencies):
    """Each device's noise at each probe and frequency, as {name: density in A^2/Hz}, and
    the held currents at the operating point. A device's name is its instance path, for
    example xstage0.xq_pair_p."""
    runs, held = {}, None
    lines = log.splitlines()
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        if fields[:1] == ["noise_held"] and len(fields) == 3:
            held = (float(fields[1]), float(fields[2]))
        if fields[:1] == ["noise_run"] and len(fields) == 3:
            key = (fields[1], float(fields[2]))
            values = {}
            index += 1
            while index < len(lines) and lines[index].strip() != "noise_end":
                name, separator, value = lines[index].rpartition(" = ")
                if separator:
                    values[name.strip()] = float(value)
                index += 1
            runs[key] = values
        index += 1
    if held is None:
        raise BenchError("noise deck printed no operating point")
    result = {}
    for probe in probes:
        for frequency in frequencies:
            key = (probe, float(f"{frequency:.6g}"))
            values = runs.get(key)
            if not values or "onoise_spectrum" not in values \
                    or abs(values.get("frequency", 0) / key[1] - 1) > 1e-6:
                raise BenchError(f"no noise run for {probe} at {frequency:.6g} Hz")
            result[(probe, frequency)] = device_noise(values)
    return result, held


def device_noise(values):
    """Density of each device from ngspice's list of contributions. A device's total is
    the entry that no other entry extends; the kit's devices are subcircuits, so a share
    such as r.xstage0.xq_pair_p.rsub belongs to xstage0.xq_pair_p."""
    names = [name for name in values if name.startswith("onoise_")
             and name != "onoise_spectrum"]
    totals = [name for name in names
              if not any(other != name and name.startswith(other + "_") for other in names)]
    devices, flicker = {}, {}
    for name in totals:
        parts = name[len("onoise_"):].split(".")
        inner = parts[1:-1] or parts[-1:]
        path = ".".join(inner[:2]) if inner[0].startswith("xstage") else inner[0]
        density = values[name] ** 2
        slow = sum(values[other] ** 2 for other in names if other.startswith(name + "_")
                   and re.search(r"flicker|1overf|1/f", other))
        devices[path] = devices.get(path, 0.0) + density
        flicker[path] = flicker.get(path, 0.0) + slow
    listed = sum(devices.values())
    if listed <= 0 or abs(listed / values["onoise_spectrum"] ** 2 - 1) > 1e-3:
        raise BenchError("the device noise does not add up to the total")
    return {"devices": devices, "flicker": flicker}


def noise_share(noise, group):
    """Density and flicker part of the devices whose names start with one of the group."""
    chosen = [name for name in noise["devices"] if name.startswith(group)]
    return (sum(noise["devices"][name] for name in chosen),
            sum(noise["flicker"][name] for name in chosen))


# Stage A's devices at each probe; stages B and C are the same devices at their own nodes.
NOISE_PROBES = ("probe_out", "probe_tail", "probe_ring")
NOISE_GROUPS = {"load": ("probe_out", ("xstage0.xq_load_p", "xstage0.xm_source_p")),
                "pair": ("probe_out", ("xstage0.xq_pair_p",)),
                "tail": ("probe_tail", ("xstage0.xm_tail", "xstage0.xm_cascode"))}
NOISE_NAMES = {"load": "the load diodes and sources", "pair": "the pairs' collector noise",
               "tail": "the tail devices", "bias": "the bias chain and DAC"}
# Other stages reach a probe through the shared bias lines, a few percent at the carrier.
UNCOUNTED = 0.1


def ring_noise(response, noise, frequencies):
    """Phase diffusion rate (rad^2/s^2 per Hz) of each group of noise sources, and the flicker
    part of each group's density at the offset.

    Each output's load and source, each pair device and each tail is a source of its own.
    A pair device's collector noise flows from its output into its tail, so it acts through
    the difference of the two nodes' responses. The bias chain reaches every stage at once;
    probe_ring already holds its frequency modulation, so its density is the rate."""
    offset, carrier = frequencies
    densities, shares = {}, {}
    for name, (probe, devices) in NOISE_GROUPS.items():
        slow = [noise_share(noise[(probe, offset)], device) for device in devices]
        fast = [noise_share(noise[(probe, carrier)], device) for device in devices]
        densities[name] = (sum(value for value, _ in slow), sum(value for value, _ in fast))
        if min(value for value, _ in slow + fast) <= 0:
            raise BenchError(f"no noise from {', '.join(devices)} in the noise deck")
        shares[name] = sum(part for _, part in slow) / densities[name][0]

    # Stage noise at a probe outside the groups would be left out. The pairs reach the tail
    # probe too and are counted at their outputs.
    known = tuple(device for _, group in NOISE_GROUPS.values() for device in group) \
        + ("xstage0.xq_pair",)
    for probe in ("probe_out", "probe_tail"):
        for frequency in frequencies:
            devices = noise[(probe, frequency)]["devices"]
            counted = sum(value for device, value in devices.items() if device.startswith(known))
            stray = sum(value for device, value in devices.items()
                        if device.startswith("xstage") and not device.startswith(known))
            if stray > UNCOUNTED * counted:
                raise BenchError(f"{probe} at {frequency:.6g} Hz holds {stray:.3g} A^2/Hz of stage "
                                 f"noise outside the counted devices")

    rates = {"load": 0.0, "pair": 0.0, "tail": 0.0}
    for k in range(3):
        tail = response[6 + k]
        for side in (0, 1):
            output = response[2 * k + side]
            rates["load"] += model.isf_rate(output, *densities["load"])
            rates["pair"] += model.isf_rate(output - tail, *densities["pair"])
        rates["tail"] += model.isf_rate(tail, *densities["tail"])
    ring_probe = noise[("probe_ring", offset)]
    rates["bias"] = sum(value for device, value in ring_probe["devices"].items()
                        if not device.startswith("xstage"))
    slow = sum(value for device, value in ring_probe["flicker"].items()
               if not device.startswith("xstage"))
    if rates["bias"] <= 0:
        raise BenchError("no bias noise at the ring probe")
    shares["bias"] = slow / rates["bias"]
    return rates, shares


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
    # A DAC whose bits are not binary can give the calibrated code the current of one of
    # the five codes, and the curve takes each current once.
    if min(abs(current / listed - 1) for listed in currents) > 1e-9:
        curve = model.code_curve(dac, currents + [current],
                                 [model_hz[code] for code in CODES] + [cycle.frequency])
    figure("calibrated_code", calibrated)
    figure("calibrated_mhz", cycle.frequency / 1e6)

    # PHASE
    spacing, _ = model.phase_spacing_error(ring, cycle)
    figure("phase_error_deg", spacing)

    # PHASE NOISE
    _, response = model.phase_response(ring, cycle)
    frequencies = (OFFSET_HZ, cycle.frequency)
    deck = decks.noise_deck(header, netlist, calibrated, rests[0][0], rests[0][1],
                            np.mean(response, axis=1), frequencies)
    noise, held = parse_noise(run_ngspice(directory, "noise", deck, "SPARSE"),
                              NOISE_PROBES, frequencies)
    rates, shares = ring_noise(response, noise, frequencies)
    for name, rate in rates.items():
        note(f"phase noise at 1 MHz from {NOISE_NAMES[name]}: {model.dbc_hz(rate, OFFSET_HZ):.1f} "
             f"dBc/Hz, {100 * shares[name]:.0f}% of its density at the offset is flicker")
    note(f"held currents at the rest point: output {held[0] * 1e9:.1f} nA, tail "
         f"{held[1] * 1e9:.1f} nA")
    figure("phase_noise_dbc_hz", model.dbc_hz(sum(rates.values()), OFFSET_HZ))
    note("The phase noise is an estimate. ngspice has no periodic noise analysis, so each "
         "noise current comes from .noise at the rest point and acts through the phase "
         "response of the model's limit cycle at the calibrated code.")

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
