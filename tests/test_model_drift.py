import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import drift  # noqa: E402
from drift import DriftError  # noqa: E402

SCRIPT = os.path.join(ROOT, "model", "drift.py")
TEMPS = (-40.0, 27.0, 85.0, 125.0)
SUPPLIES = (3.0, 3.6)


def power_law(temp, n, at_27=250.0):
    return at_27 * ((temp + 273.15) / 300.15) ** -n


# DRIFT

def test_exponent_of_a_known_power_law():
    low, high = (-40.0, power_law(-40.0, 0.9)), (85.0, power_law(85.0, 0.9))
    assert drift.exponent(low, high) == pytest.approx(0.9, rel=1e-9)
    assert drift.exponent(high, low) == pytest.approx(0.9, rel=1e-9)


def test_exponent_keeps_its_sign():
    rising = ((27.0, 250.0), (85.0, 280.0))
    assert drift.exponent(*rising) < 0
    with pytest.raises(DriftError):
        drift.span(27.0, drift.exponent(*rising), 4.0, warmer=True)


def test_span_of_a_known_power_law():
    # f ~ 1/T: 4% lower at T0 / 0.96, 4% higher at T0 / 1.04
    assert drift.span(27.0, 1.0, 4.0, warmer=True) == pytest.approx(300.15 / 0.96 - 300.15)
    assert drift.span(27.0, 1.0, 4.0, warmer=False) == pytest.approx(300.15 - 300.15 / 1.04)
    assert drift.span(27.0, 2.0, 4.0, warmer=True) == pytest.approx(
        300.15 * (0.96 ** -0.5 - 1))


def test_hold_spans_pick_the_shortest_in_either_order():
    # steeper below 27 C in one set, above it in the other
    cold_steep = [(-40.0, 330.0), (27.0, 250.0), (85.0, 215.0)]
    hot_steep = [(-40.0, 300.0), (27.0, 250.0), (85.0, 195.0)]
    for points, where in ((cold_steep, (-40.0, "warmer")), (hot_steep, (27.0, "warmer"))):
        for ordered in (points, points[::-1]):
            spans, worst = drift.hold_spans(ordered)
            assert len(spans) == 4
            assert worst[:2] == where
            assert worst[2] == min(kelvin for _, _, kelvin in spans)


def test_supply_slope_of_a_known_line():
    rising = [(3.0, 250 * (1 - 0.3 * 0.0055)), (3.3, 250.0), (3.6, 250 * (1 + 0.3 * 0.0055))]
    assert drift.supply_slope(rising) == pytest.approx(0.55, rel=1e-3)
    falling = [(vdd, 500.0 - mhz) for vdd, mhz in rising]
    assert drift.supply_slope(falling) == pytest.approx(-0.55, rel=1e-2)
    with pytest.raises(DriftError):
        drift.supply_slope([(3.3, 250.0), (3.3, 251.0)])


# RUN FOLDERS

def write_run(root, bench, temp, vdd, mhz, code=82, halves=0.01, skip=None, garble=None):
    folder = os.path.join(root, "spec", bench, f"tt_temp_{temp}_vdd_{vdd}")
    os.makedirs(folder)
    setup, log = ("run.sp", "run.log") if bench == "drift" else ("header.spice", "command.log")
    with open(os.path.join(folder, setup), "w") as handle:
        handle.write(f"* run\n.temp {temp}\n.param vdd={vdd}\n.param vddd=1.2\n")
    figures = {"code": f"{code}", "mhz": f"{mhz:.4f}", "halves_pct": f"{halves}"}
    if bench != "drift":
        figures.pop("halves_pct")
    with open(os.path.join(folder, log), "w") as handle:
        handle.write("t_first             =  6.501720e-07\n")
        for name, value in figures.items():
            if name == skip:
                continue
            handle.write(f"{name} = {garble if garble and name == 'mhz' else value}\n")


def write_runs(root, n_top=0.92, n_model=0.90, **options):
    for bench, n in (("drift", n_top), ("drift_model", n_model)):
        for temp in TEMPS:
            write_run(root, bench, temp, 3.3, power_law(temp, n), **options)
        for vdd in SUPPLIES:
            write_run(root, bench, 27.0, vdd, 250.0 * (1 + 0.0055 * (vdd - 3.3)), **options)


def run_script(root, record):
    return subprocess.run([sys.executable, SCRIPT, str(root), "--record", str(record),
                           "--code", "82", "--commit", "abc1234"],
                          capture_output=True, text=True)


def test_record_of_known_runs(tmp_path):
    write_runs(tmp_path / "runs")
    record = tmp_path / "drift.txt"
    result = run_script(tmp_path / "runs", record)
    assert result.returncode == 0, result.stderr
    text = record.read_text()
    assert "at commit abc1234" in text
    rows = [line.split() for line in text.splitlines() if line[:7].strip() in
            ("-40", "27", "85", "125")]
    assert len(rows) == 6
    cold = next(row for row in rows if row[0] == "-40")
    assert float(cold[2]) == pytest.approx(power_law(-40.0, 0.92), abs=0.01)
    assert float(cold[3]) == pytest.approx(power_law(-40.0, 0.90), abs=0.01)
    assert float(cold[4]) == pytest.approx(100 * (power_law(-40.0, 0.90)
                                                  / power_law(-40.0, 0.92) - 1), abs=0.01)
    assert float(cold[5]) > 20
    assert "T^-0.920" in text and "T^-0.900" in text
    assert "+0.55% per volt" in text


@pytest.mark.parametrize("options", [{"skip": "mhz"}, {"skip": "code"}, {"garble": "fast"},
                                     {"code": 81}, {"halves": 0.5}])
def test_missing_or_garbled_runs_fail(tmp_path, options):
    write_runs(tmp_path / "runs", **options)
    record = tmp_path / "drift.txt"
    assert run_script(tmp_path / "runs", record).returncode == 1
    assert not record.exists()


def test_missing_condition_fails(tmp_path):
    write_runs(tmp_path / "runs")
    folder = tmp_path / "runs" / "spec" / "drift_model" / "tt_temp_125.0_vdd_3.3"
    for name in os.listdir(folder):
        os.remove(folder / name)
    os.rmdir(folder)
    assert run_script(tmp_path / "runs", tmp_path / "drift.txt").returncode == 1
    assert run_script(tmp_path / "none", tmp_path / "drift.txt").returncode == 1


def test_conditions_need_temp_and_supply(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(".temp 27\n")
    with pytest.raises(DriftError):
        drift.conditions(str(path))
    path.write_text(".temp hot\n.param vdd=3.3\n")
    with pytest.raises(DriftError):
        drift.conditions(str(path))
    path.write_text(".temp 85.0\n.param vdd=3.6\n")
    assert drift.conditions(str(path)) == (85.0, 3.6)


# HELD-CODE COMMAND

@pytest.mark.parametrize("code, message", [("256", "outside 0 to 255"), ("-1", "outside 0 to 255"),
                                           ("eighty", "eighty")])
def test_held_code_outside_the_dac_or_garbled_fails(tmp_path, code, message):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CODE=code)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "sweeps.py"), "held",
                             "--code", "82"], capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert message in result.stderr


def test_held_without_a_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    environment.pop("SIGNOFF_CODE", None)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "sweeps.py"), "held",
                             "--code", "82"], capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "cells.spice" in result.stderr
