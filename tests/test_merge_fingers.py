import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py")

FINGERS = """* two fingers of one source, the second drawn the other way round
.subckt cell vdda out g vss
X0 vdda g out vdda sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=1u
X1 out g vdda vdda sg13_hv_pmos ad=5p pd=6u as=7p ps=8u w=10u l=1u
X2 out g vss vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.5u
X3 out g vss vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=1u
X4 vdda vdda out vss npn13g2 nx=2
Cw0 out vss 1e-15
.ends cell
"""


def device(lines, name):
    found = [line for line in lines if line.split() and line.split()[0] == name]
    assert len(found) == 1, lines
    fields = found[0].split()
    return fields[1:6], dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_merge_with_their_junctions_in_order():
    lines, before, after = merge(FINGERS.splitlines(True))
    assert (before, after) == (4, 3)
    nodes, sizes = device(lines, "X0")
    assert nodes == ["vdda", "g", "out", "vdda", "sg13_hv_pmos"]
    assert sizes["w"] == "20u" and sizes["ng"] == "2" and sizes["l"] == "1u"
    # X1's source (7p) lies on vdda, the group's drain
    assert sizes["ad"] == "8p" and sizes["as"] == "8p"
    assert sizes["pd"] == "10u" and sizes["ps"] == "10u"
    assert not any(line.startswith("X1 ") for line in lines)


def test_other_length_is_another_device():
    lines, _, _ = merge(FINGERS.splitlines(True))
    assert device(lines, "X2")[1]["w"] == "5u"
    assert device(lines, "X3")[1]["l"] == "1u"


def test_npn_self_heating_off_and_capacitors_kept():
    lines, _, _ = merge(FINGERS.splitlines(True))
    assert device(lines, "X4")[1]["selft"] == "0"
    assert "Cw0 out vss 1e-15" in lines
    assert lines[-1] == ".ends cell"


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        merge(FINGERS.replace("w=5u l=0.5u", "w=5x l=0.5u").splitlines(True))


def test_missing_size_fails():
    with pytest.raises(NetlistError):
        merge(FINGERS.replace(" as=3p", "").splitlines(True))


def test_no_devices_or_no_end_fails():
    with pytest.raises(NetlistError):
        merge([".subckt cell a\n", ".ends cell\n"])
    with pytest.raises(NetlistError):
        merge(FINGERS.replace(".ends cell\n", "").splitlines(True))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


TWO_CELLS = """.subckt first out g vss
X0 out g vss vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=1u
Cw0 out vss 2e-15
.ends first
.subckt second out g vss
X0 out g vss vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=1u
X1 out g vss vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=1u
Rw0 out out__1 3.5
Cw1 g vss 3e-15
.ends second
"""


def test_each_subcircuit_keeps_its_own_devices():
    lines, before, after = merge(TWO_CELLS.splitlines(True))
    assert (before, after) == (3, 2)
    first = lines[:lines.index(".ends first") + 1]
    second = lines[lines.index(".ends first") + 1:]
    assert device(first, "X0")[1]["w"] == "5u"
    assert device(second, "X0")[1]["w"] == "10u" and device(second, "X0")[1]["ng"] == "2"
    assert "Rw0 out out__1 3.5" in second


def test_totals_count_capacitance_resistors_and_junctions():
    capacitance, resistors, junctions = merge_fingers.totals(TWO_CELLS.splitlines(True))
    assert capacitance == pytest.approx(5e-15, rel=1e-12)
    assert resistors == 1
    assert junctions == pytest.approx(6e-12, rel=1e-12)


def test_lost_capacitance_fails():
    lines = TWO_CELLS.splitlines(True)
    merged, _, _ = merge(lines)
    with pytest.raises(NetlistError):
        merge_fingers.check_totals(lines, [line for line in merged if not line.startswith("Cw1")])
    with pytest.raises(NetlistError):
        merge_fingers.check_totals(lines, [line.replace("3e-15", "1.5e-15") for line in merged])


def test_garbled_capacitor_or_nested_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge(TWO_CELLS.replace("Cw1 g vss 3e-15", "Cw1 g vss 3x").splitlines(True))
    with pytest.raises(NetlistError):
        merge(TWO_CELLS.replace("Cw1 g vss 3e-15", "Cw1 g vss").splitlines(True))
    with pytest.raises(NetlistError):
        merge(TWO_CELLS.replace(".ends first\n", "").splitlines(True))


def test_no_capacitance_fails():
    with pytest.raises(NetlistError):
        merge([line for line in TWO_CELLS.splitlines(True) if not line.startswith("Cw")])
