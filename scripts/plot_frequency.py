#!/usr/bin/env python3
"""Plot ring frequency against code: the model's curves with the transistor points."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plotting import labelled_path, new_axes, refuse, save  # noqa: E402

CODES = 256
POINT = re.compile(r"^\s*top_(\d+)_mhz\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


def read_curves(path):
    """Curves of the model's table, each a list of 256 frequencies in code order."""
    curves = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            name, code, mhz = words[0], int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise InputError(f"{path}:{number}: expected CURVE CODE FREQ_MHZ, got {line.strip()!r}")
        if len(words) != 3 or not 0 <= code < CODES or not mhz > 0:
            raise InputError(f"{path}:{number}: bad entry {line.strip()!r}")
        curve = curves.setdefault(name, {})
        if code in curve:
            raise InputError(f"{path}:{number}: code {code} of {name} given twice")
        curve[code] = mhz
    for name, curve in curves.items():
        if len(curve) != CODES:
            raise InputError(f"{path}: curve {name} has {len(curve)} codes, not {CODES}")
    if not curves:
        raise InputError(f"{path}: no curves")
    return {name: [curve[code] for code in range(CODES)] for name, curve in curves.items()}


def read_points(path):
    """Transistor frequencies that a model run printed as top_CODE_mhz = value."""
    points = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = POINT.match(line)
                if match:
                    value = float(match.group(2))
                    if not value > 0:
                        raise InputError(f"{path}: top_{match.group(1)}_mhz is {value}")
                    points[int(match.group(1))] = value
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    except ValueError as error:
        raise InputError(f"{path}: {error}")
    if not points:
        raise InputError(f"{path}: no top_CODE_mhz figures")
    return dict(sorted(points.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("curves", help="the model's table, CURVE CODE FREQ_MHZ")
    parser.add_argument("runs", nargs="+", type=labelled_path, metavar="CORNER=PATH",
                        help="log of a model run at that corner")
    parser.add_argument("--title", default="Frequency against code")
    parser.add_argument("--source", help="the run that made the curves and points, printed "
                        "under the plot and kept in the PNG")
    arguments = parser.parse_args()

    try:
        curves = read_curves(arguments.curves)
        corners = []
        for corner, path in arguments.runs:
            if corner not in curves:
                raise InputError(f"{arguments.curves}: no curve {corner}")
            corners.append((corner, read_points(path)))
    except InputError as error:
        return refuse("plot_frequency", error)

    figure, axes = new_axes(3.5)
    for corner, points in corners:
        line, = axes.plot(range(CODES), curves[corner], label=f"{corner}, model")
        axes.plot(list(points), list(points.values()), "o", color=line.get_color(),
                  label=f"{corner}, transistors")
        worst = max(abs(curves[corner][code] - mhz) / mhz for code, mhz in points.items())
        print(f"{corner}: {len(points)} transistor points, largest model error {100 * worst:.2f}%")
    axes.axhline(250, color="0.4", linestyle="--", linewidth=1)
    axes.set_xlim(0, CODES - 1)
    save(figure, axes, arguments.output, "code", "ring frequency (MHz)", arguments.title,
         legend="upper left", columns=2, source=arguments.source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
