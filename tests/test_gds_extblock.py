import os
import subprocess

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "gds_extblock.py")

# Written and read back by the Python that has the klayout module.
MAKE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for index, name in enumerate(sys.argv[2:]):
    cell = layout.create_cell(name)
    if name.endswith("psd"):
        cell.shapes(layout.layer(14, 0)).insert(db.DBox(-0.68, -1.61, 0.68, 1.61))
    cell.shapes(layout.layer(5, 0)).insert(db.DBox(-0.5, -1.0, 0.5, 1.0))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(10.0 * index, 0)))
layout.write(sys.argv[1])
"""

READ = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layer = layout.find_layer(111, 0)
for cell in layout.each_cell():
    if layer is not None:
        for shape in cell.shapes(layer).each():
            print(cell.name, shape.dbox)
"""


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    assert path, "PYTHON_EXE must name a Python with the klayout module"
    return path


def make(tmp_path, *cells):
    gds = tmp_path / "cells.gds"
    subprocess.run([python_exe(), "-c", MAKE, str(gds), *cells], check=True)
    return gds


def run(gds, expect):
    return subprocess.run([python_exe(), SCRIPT, str(gds), "--expect", str(expect)],
                          capture_output=True, text=True)


def test_extblock_covers_the_resistor_psd(tmp_path):
    gds = make(tmp_path, "rppd_psd", "other_psd")
    assert run(gds, 1).returncode == 0
    shapes = subprocess.run([python_exe(), "-c", READ, str(gds)], capture_output=True, text=True,
                            check=True).stdout.split("\n")
    assert shapes[0] == "rppd_psd (-0.68,-1.61;0.68,1.61)"
    assert shapes[1:] == [""]


def test_wrong_count_fails_and_leaves_the_file(tmp_path):
    gds = make(tmp_path, "rppd_a_psd", "rppd_b_psd")
    before = gds.read_bytes()
    assert run(gds, 1).returncode != 0
    assert gds.read_bytes() == before


def test_resistor_without_psd_fails(tmp_path):
    gds = make(tmp_path, "rppd_bare")
    assert run(gds, 1).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.gds", 1).returncode != 0
