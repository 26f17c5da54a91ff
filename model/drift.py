#!/usr/bin/env python3
"""Record of the ring's frequency at a held code over temperature and supply, bp_top and model."""

import argparse
import glob
import math
import os
import re
import sys
import textwrap

ZERO_CELSIUS = 273.15
WINDOW_PCT = 4.0
BUDGETS_PCT = (3.0, 2.0)
REFERENCE = (27.0, 3.3)    # the calibration's temperature and supply
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class DriftError(Exception):
    pass


# RUN FOLDERS

def read_figures(path, names):
    """Figures printed as NAME = VALUE. Every name must be printed, with one value."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match and match.group(1) in names:
                    try:
                        value = float(match.group(2))
                    except ValueError:
                        raise DriftError(f"{path}: {line.strip()!r} is not a number")
                    if not math.isfinite(value):
                        raise DriftError(f"{path}: {line.strip()!r} is not finite")
                    if found.get(match.group(1), value) != value:
                        raise DriftError(f"{path}: {match.group(1)} printed twice")
                    found[match.group(1)] = value
    except OSError as error:
        raise DriftError(f"{path}: {error.strerror}")
    missing = [name for name in names if name not in found]
    if missing:
        raise DriftError(f"{path}: no {', '.join(missing)}")
    return found


def conditions(path):
    """Temperature and supply of a run, from the deck or header that signoff wrote."""
    temp = vdd = None
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if words[:1] == [".temp"] and len(words) == 2:
                    temp = float(words[1])
                match = re.match(r"\s*\.param\s+vdd\s*=\s*(\S+)\s*$", line)
                if match:
                    vdd = float(match.group(1))
    except OSError as error:
        raise DriftError(f"{path}: {error.strerror}")
    except ValueError:
        raise DriftError(f"{path}: garbled .temp or vdd")
    if temp is None or vdd is None:
        raise DriftError(f"{path}: no .temp or no vdd")
    return temp, vdd


def collect_runs(roots, bench_name, log_name, setup_name, names):
    """Figures of every run of one bench under the given output folders, by (temp, vdd)."""
    runs = {}
    for root in roots:
        for folder in sorted(glob.glob(os.path.join(root, "**", "spec", bench_name, "*"),
                                       recursive=True)):
            key = conditions(os.path.join(folder, setup_name))
            if key in runs:
                raise DriftError(f"{folder}: a second run at {key[0]:g} C, {key[1]:g} V")
            runs[key] = read_figures(os.path.join(folder, log_name), names)
    if not runs:
        raise DriftError(f"no {bench_name} runs under {', '.join(roots)}")
    return runs


# DRIFT

def exponent(low, high):
    """n of f ~ T^-n between two (temp C, MHz) points, T absolute."""
    (temp_low, mhz_low), (temp_high, mhz_high) = low, high
    if temp_low == temp_high or mhz_low <= 0 or mhz_high <= 0:
        raise DriftError("an exponent needs two temperatures and positive frequencies")
    return -math.log(mhz_high / mhz_low) / math.log((temp_high + ZERO_CELSIUS)
                                                   / (temp_low + ZERO_CELSIUS))


def span(temp, n, window_pct, warmer):
    """Temperature change from temp after which f ~ T^-n has moved by window_pct."""
    if n <= 0:
        raise DriftError(f"the frequency does not fall with temperature (n = {n:.3f})")
    absolute = temp + ZERO_CELSIUS
    ratio = 1 - window_pct / 100 if warmer else 1 + window_pct / 100
    return abs(absolute * (ratio ** (-1 / n) - 1))


def hold_spans(points, window_pct=WINDOW_PCT):
    """For a calibration at each measured temperature, the change in either direction that
    keeps the window, with the exponent of the neighbouring pair of points. Returns a list of
    (temp, direction, kelvin) and the shortest of them."""
    points = sorted(points)
    if len(points) < 2:
        raise DriftError("the drift needs at least two temperatures")
    spans = []
    for index, (temp, _) in enumerate(points):
        if index > 0:
            n = exponent(points[index - 1], points[index])
            spans.append((temp, "cooler", span(temp, n, window_pct, warmer=False)))
        if index < len(points) - 1:
            n = exponent(points[index], points[index + 1])
            spans.append((temp, "warmer", span(temp, n, window_pct, warmer=True)))
    return spans, min(spans, key=lambda item: item[2])


def supply_slope(points):
    """Least-squares slope of frequency against supply, in % per volt of the mean."""
    if len({vdd for vdd, _ in points}) < 2:
        raise DriftError("the supply slope needs at least two supplies")
    mean_v = sum(vdd for vdd, _ in points) / len(points)
    mean_f = sum(mhz for _, mhz in points) / len(points)
    slope = sum((vdd - mean_v) * (mhz - mean_f) for vdd, mhz in points) \
        / sum((vdd - mean_v) ** 2 for vdd, _ in points)
    return 100 * slope / mean_f


def percent(value, reference):
    return 100 * (value / reference - 1)


# RECORD

def write_record(path, top, held_model, code, commit, command):
    if REFERENCE not in top or REFERENCE not in held_model:
        raise DriftError(f"no run at {REFERENCE[0]:g} C, {REFERENCE[1]:g} V")
    if set(top) != set(held_model):
        raise DriftError("bp_top and the model ran at different conditions")
    codes = {int(run["code"]) for run in list(top.values()) + list(held_model.values())}
    if codes != {code}:
        raise DriftError(f"runs held codes {sorted(codes)}, expected {code}")
    temps = sorted(key for key in top if key[1] == REFERENCE[1])
    supplies = sorted(key for key in top if key[0] == REFERENCE[0])
    if len(temps) < 3 or len(supplies) < 3 or len(set(temps) | set(supplies)) != len(top):
        raise DriftError("expected a temperature sweep at 3.3 V and a supply sweep at 27 C")
    unsettled = [key for key, run in top.items() if run["halves_pct"] > 0.3]
    if unsettled:
        raise DriftError(f"bp_top had not settled at {unsettled}")

    reference_top = top[REFERENCE]["mhz"]
    reference_model = held_model[REFERENCE]["mhz"]
    lines = [
        f"Generated by {command} (model/drift.py) at commit {commit}; do not edit.",
        "",
        *textwrap.wrap(
            f"The ring at code {code} held from power-up, tt process, vddd 1.2 V. bp_top with the "
            "extracted core (benches/drift.sp, 40 periods from 650 ns, maximum step 50 ps) and "
            "the model from its own block decks at the same temperature and supply "
            "(model/sweeps.py held), both through signoff sim signoff/outside_ci/drift.toml.",
            100),
        "",
        f"{'temp C':>7}{'vdd V':>7}{'bp_top MHz':>12}{'model MHz':>11}{'model-top %':>13}"
        f"{'top drift %':>13}{'model drift %':>15}",
    ]
    for key in temps + [key for key in supplies if key not in temps]:
        measured, predicted = top[key]["mhz"], held_model[key]["mhz"]
        lines.append(f"{key[0]:7g}{key[1]:7.2f}{measured:12.2f}{predicted:11.2f}"
                     f"{percent(predicted, measured):+13.2f}"
                     f"{percent(measured, reference_top):+13.2f}"
                     f"{percent(predicted, reference_model):+15.2f}")
    lines += ["", "Drift is against the same source's frequency at 27 C and 3.3 V.", ""]

    for name, runs in (("bp_top", top), ("model", held_model)):
        points = [(key[0], runs[key]["mhz"]) for key in temps]
        spans, worst = hold_spans(points)
        around = [(direction, kelvin) for temp, direction, kelvin in spans if temp == REFERENCE[0]]
        cooler = [point for point in points if point[0] <= REFERENCE[0]][-2:]
        warmer = [point for point in points if point[0] >= REFERENCE[0]][:2]
        local = -100 * (exponent(*cooler) + exponent(*warmer)) / 2 \
            / (REFERENCE[0] + ZERO_CELSIUS)
        supply = [(key[1], runs[key]["mhz"]) for key in supplies]
        lines += [
            f"{name}: f goes as T^-{exponent(points[0], points[-1]):.3f} from {temps[0][0]:g} "
            f"to {temps[-1][0]:g} C, {local:+.3f}% per kelvin at 27 C. It moves "
            f"{percent(supply[-1][1], supply[0][1]):+.2f}% from {supply[0][0]:.1f} to "
            f"{supply[-1][0]:.1f} V ({supply_slope(supply):+.2f}% per volt).",
            f"  The {WINDOW_PCT:g}% window holds for "
            + " and ".join(f"{kelvin:.1f} K {direction}" for direction, kelvin in around)
            + f" from 27 C, and for {worst[2]:.1f} K at worst ({worst[1]} from {worst[0]:g} C).",
            "  Where the calibration's own error takes part of the window, "
            + " and ".join(f"{budget:g}% hold for {hold_spans(points, budget)[1][2]:.1f} K"
                           for budget in BUDGETS_PCT) + " at worst.",
        ]
    lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="output folders of signoff sim")
    parser.add_argument("--record", required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", default="make drift")
    arguments = parser.parse_args()
    try:
        top = collect_runs(arguments.runs, "drift", "run.log", "run.sp",
                           ("mhz", "halves_pct", "code"))
        held_model = collect_runs(arguments.runs, "drift_model", "command.log", "header.spice",
                                  ("mhz", "code"))
        write_record(arguments.record, top, held_model, arguments.code, arguments.commit,
                     arguments.command)
    except DriftError as error:
        print(f"drift record failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
