#!/usr/bin/env python3
"""Merge the finger-by-finger MOS devices of Magic's extracted bp_core into multi-finger devices.

Magic lists every finger of a drawn MOS as its own device. Fingers that share gate, bulk,
length and the pair of diffusion nets are one device of the schematic, and simulating them
as one (w summed, ng counted, junctions summed) gives the same currents and charges at a
third of the cost. Every npn13G2 also gets selft=0, as in the schematic. Capacitors and
resistors pass unchanged, and the capacitance and junction totals must come out as they went in.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def parameters(fields, line_number):
    result = {}
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"line {line_number}: {field!r} is not a parameter")
        name, text = field.split("=", 1)
        result[name.lower()] = text
    return result


def totals(lines):
    """Capacitance (F), resistor count and MOS junction area (m2) of netlist lines."""
    capacitance, resistors, junctions = 0.0, 0, 0.0
    for line_number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].lower()
        if kind == "c":
            if len(fields) < 4:
                raise NetlistError(f"line {line_number}: capacitor {fields[0]} has no value")
            capacitance += value(fields[3])
        elif kind == "r":
            resistors += 1
        elif kind == "x" and len(fields) > 5 and fields[5].lower() in MOS_MODELS:
            sizes = parameters(fields[6:], line_number)
            junctions += value(sizes.get("ad", "0")) + value(sizes.get("as", "0"))
    return capacitance, resistors, junctions


def merge(lines):
    """Lines of the merged netlist, and the number of MOS devices before and after."""
    output, groups, order = [], {}, []
    in_subckt = False
    mos_count = 0
    merged_count = 0
    for line_number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            output.append(line.rstrip("\n"))
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if in_subckt:
                raise NetlistError(f"line {line_number}: .subckt inside a .subckt")
            in_subckt = True
            groups, order = {}, []
        elif keyword == ".ends":
            if not in_subckt:
                raise NetlistError(f"line {line_number}: .ends without .subckt")
            output.extend(device_line(groups[key]) for key in order)
            merged_count += len(order)
            in_subckt = False
        elif keyword.startswith("+"):
            raise NetlistError(f"line {line_number}: continuation lines are not handled")
        elif keyword.startswith("x") and len(fields) > 5 and fields[5].lower() in MOS_MODELS:
            if not in_subckt:
                raise NetlistError(f"line {line_number}: {fields[0]} outside a .subckt")
            mos_count += 1
            drain, gate, source, bulk, model = fields[1:6]
            sizes = parameters(fields[6:], line_number)
            for name in ("w", "l", "ad", "as", "pd", "ps"):
                if name not in sizes:
                    raise NetlistError(f"line {line_number}: no {name} on {fields[0]}")
            key = (model.lower(), gate, bulk, sizes["l"], frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"name": fields[0], "nodes": [drain, gate, source, bulk],
                               "model": model, "l": sizes["l"], "ng": 0, "w": 0.0,
                               "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
            group = groups[key]
            # A finger drawn the other way round brings its drain junction to the group's source.
            swapped = drain != group["nodes"][0]
            group["ng"] += int(value(sizes.get("ng", "1")))
            group["w"] += value(sizes["w"])
            group["ad"] += value(sizes["as" if swapped else "ad"])
            group["as"] += value(sizes["ad" if swapped else "as"])
            group["pd"] += value(sizes["ps" if swapped else "pd"])
            group["ps"] += value(sizes["pd" if swapped else "ps"])
            continue
        elif keyword.startswith("x") and any(field.lower() == "npn13g2" for field in fields):
            if not any(field.lower().startswith("selft=") for field in fields):
                line = line.rstrip("\n") + " selft=0"
        output.append(line.rstrip("\n"))
    if in_subckt:
        raise NetlistError("no .ends")
    if mos_count == 0:
        raise NetlistError("no MOS devices found")
    check_totals(lines, output)
    return output, mos_count, merged_count


def check_totals(lines, output):
    before = totals(lines)
    after = totals(output)
    names = ("capacitance", "resistor count", "junction area")
    for name, old, new in zip(names, before, after):
        if abs(new - old) > 1e-9 * max(abs(old), abs(new)):
            raise NetlistError(f"{name} changed from {old:.6g} to {new:.6g}")
    if before[0] <= 0:
        raise NetlistError("no capacitance found")


def device_line(group):
    drain, gate, source, bulk = group["nodes"]
    return (f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} "
            f"w={group['w'] * 1e6:.6g}u l={group['l']} ng={group['ng']} "
            f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
            f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as handle:
            lines = handle.readlines()
        output, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as handle:
        handle.write(f"* generated by scripts/merge_fingers.py from {arguments.source}\n")
        handle.write("\n".join(output) + "\n")
    print(f"merge_fingers: {before} MOS fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
