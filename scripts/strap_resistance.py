#!/usr/bin/env python3
"""Resistance of each stage capacitor's straps in an rc-extracted netlist."""

import argparse
import re
import sys

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a value: {text}")
    number = float(match.group(1))
    return number * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read(text, cell=None):
    """Ports, resistors (node, node, ohm) and capacitors (name, top, bottom) of one subcircuit."""
    ports = None
    resistors = []
    capacitors = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is None and (cell is None or words[1] == cell):
                ports = words[2:]
            continue
        if keyword == ".ends":
            if ports is not None:
                break
            continue
        if ports is None or keyword.startswith("."):
            continue
        if keyword.startswith("r"):
            if len(words) < 4:
                raise NetlistError(f"resistor without a value: {line}")
            ohms = value(words[3])
            if ohms <= 0:
                raise NetlistError(f"resistor not positive: {line}")
            resistors.append((words[1], words[2], ohms))
        elif keyword.startswith("x") and any(word.lower() == "cap_cmim" for word in words):
            nodes = words[1:words.index(next(w for w in words if w.lower() == "cap_cmim"))]
            if len(nodes) != 2:
                raise NetlistError(f"capacitor without two terminals: {line}")
            capacitors.append((words[0], nodes[0], nodes[1]))
    if ports is None:
        raise NetlistError("no subcircuit" + (f" {cell}" if cell else ""))
    if not capacitors:
        raise NetlistError("no cap_cmim in the subcircuit")
    return ports, resistors, capacitors


def root(node, ports):
    net = node.split("__")[0]
    if net not in ports:
        raise NetlistError(f"{node} belongs to no port")
    return net


def between(resistors, start, end):
    """Effective resistance from start to end over the resistor network."""
    if start == end:
        return 0.0
    index = {}
    for a, b, _ in resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    if start not in index or end not in index:
        raise NetlistError(f"no resistor path from {start} to {end}")
    size = len(index)
    rows, cols, data = [], [], []
    for a, b, ohms in resistors:
        i, j, g = index[a], index[b], 1.0 / ohms
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        data += [g, g, -g, -g]
    laplacian = scipy.sparse.csr_matrix((data, (rows, cols)), shape=(size, size))

    # connected part only, grounded at end
    count, labels = scipy.sparse.csgraph.connected_components(laplacian, directed=False)
    if labels[index[start]] != labels[index[end]]:
        raise NetlistError(f"no resistor path from {start} to {end}")
    keep = np.flatnonzero(labels == labels[index[end]])
    keep = keep[keep != index[end]]
    reduced = laplacian[keep][:, keep].tocsc()
    current = np.zeros(len(keep))
    current[np.flatnonzero(keep == index[start])[0]] = 1.0
    voltage = scipy.sparse.linalg.spsolve(reduced, current)
    return float(voltage[np.flatnonzero(keep == index[start])[0]])


def straps(text, supply="vdda", cell=None):
    ports, resistors, capacitors = read(text, cell)
    if supply not in ports:
        raise NetlistError(f"no port {supply}")
    rows = []
    for name, top, bottom in capacitors:
        net = root(top, ports)
        if root(bottom, ports) != supply:
            raise NetlistError(f"{name}: bottom plate {bottom} is not on {supply}")
        top_ohm = between(resistors, top, net)
        bottom_ohm = between(resistors, bottom, supply)
        rows.append((net, name, top_ohm, bottom_ohm))
    return sorted(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--cell")
    parser.add_argument("--supply", default="vdda")
    parser.add_argument("--max", type=float, help="fail when a strap, top and bottom together, exceeds this")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            rows = straps(handle.read(), args.supply, args.cell)
    except (OSError, NetlistError) as error:
        print(f"strap_resistance: {error}", file=sys.stderr)
        return 1

    print("| Ring net | Device | Top plate to net | Bottom plate to vdda | Together |")
    print("|---|---|---|---|---|")
    for net, name, top_ohm, bottom_ohm in rows:
        print(f"| {net} | {name} | {top_ohm:.3f} ohm | {bottom_ohm:.3f} ohm | {top_ohm + bottom_ohm:.3f} ohm |")
    worst = max(top + bottom for _, _, top, bottom in rows)
    print(f"worst_ohm = {worst:.3f}")
    if args.max is not None and worst > args.max:
        print(f"strap_resistance: {worst:.3f} ohm over {args.max} ohm", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
