import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
from strap_resistance import NetlistError, straps, value  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "strap_resistance.py")

# a_p: 1 ohm then two 2 ohm in parallel to the top plate, 0.5 ohm under the bottom plate
# a_n: 3 ohm to the top plate, and its bottom plate straight on the port
CORE = """* two stage capacitors
.subckt core vdda vss a_p a_n
X1 a_p__t1 vdda__t2 cap_cmim l=39.9u w=39.9u
X2 a_n__t1 vdda cap_cmim l=39.9u w=39.9u
Rw0 a_p a_p__t3 1.0
Rw1 a_p__t3 a_p__t1 2.0
Rw2 a_p__t3 a_p__t1 2
Rw3 vdda vdda__t2 0.5
Rw4 a_n a_n__t1
+ 3
Cw0 a_p vss 1e-15
.ends core
"""


def run(tmp_path, text, *options):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, SCRIPT, str(path), *options], capture_output=True, text=True)


def test_known_straps():
    rows = {net: (top, bottom) for net, _, top, bottom in straps(CORE)}
    assert rows["a_p"] == pytest.approx((2.0, 0.5), abs=1e-9)
    assert rows["a_n"] == pytest.approx((3.0, 0.0), abs=1e-9)


def test_values_with_suffixes():
    assert value("2.5") == 2.5
    assert value("1k") == 1000.0
    assert value("3meg") == 3e6
    assert value("20m") == pytest.approx(0.02)


def test_worst_in_either_order(tmp_path):
    swapped = CORE.replace("+ 3\n", "+ 1\n").replace("Rw0 a_p a_p__t3 1.0", "Rw0 a_p a_p__t3 3.0")
    first = run(tmp_path, CORE)
    assert first.returncode == 0
    assert "worst_ohm = 3.000" in first.stdout
    second = run(tmp_path, swapped)
    assert "worst_ohm = 4.500" in second.stdout


def test_limit_fails(tmp_path):
    assert run(tmp_path, CORE, "--max", "3.5").returncode == 0
    assert run(tmp_path, CORE, "--max", "2.9").returncode == 1


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode == 1


@pytest.mark.parametrize("broken", [
    CORE.replace("Rw1 a_p__t3 a_p__t1 2.0", "Rw1 a_p__t3 a_p__t1 two"),
    CORE.replace("Rw1 a_p__t3 a_p__t1 2.0", "Rw1 a_p__t3 a_p__t1"),
    CORE.replace("Rw0 a_p a_p__t3 1.0\n", ""),
    CORE.replace("cap_cmim", "cap_other"),
    CORE.replace("X2 a_n__t1 vdda", "X2 a_n__t1 vss"),
    CORE.replace("Rw3 vdda vdda__t2 0.5", "Rw3 vdda vdda__t2 -0.5"),
    "",
])
def test_garbled_netlist_fails(tmp_path, broken):
    with pytest.raises(NetlistError):
        straps(broken)
    assert run(tmp_path, broken).returncode == 1
