#!/usr/bin/env python3
"""Add the EXTBlock layer (111/0) over every rppd that Magic wrote into a GDS.

Magic's IHP output style leaves EXTBlock out, and without it the kit's LVS sees no resistor.
The block is drawn over the resistor's pSD, which already encloses the poly by 0.18 um.
"""

import argparse
import sys

import klayout.db as db


def add_extblock(layout):
    """Cells that received EXTBlock."""
    psd = layout.find_layer(14, 0)
    extblock = layout.layer(111, 0)
    done = []
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise ValueError(f"{cell.name} has no pSD to cover")
        box = db.Region(cell.shapes(psd)).bbox()
        cell.shapes(extblock).insert(box)
        done.append(cell.name)
    return done


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--expect", type=int, required=True, help="number of rppd cells")
    arguments = parser.parse_args()
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
        done = add_extblock(layout)
    except (RuntimeError, ValueError) as error:
        print(f"gds_extblock: {error}", file=sys.stderr)
        return 1
    if len(done) != arguments.expect:
        print(f"gds_extblock: {len(done)} rppd cells, expected {arguments.expect}", file=sys.stderr)
        return 1
    layout.write(arguments.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
