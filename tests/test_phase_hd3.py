import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "scripts", "post.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import waveform  # noqa: E402
from waveform import MeasurementError  # noqa: E402

F0 = 250e6
PERIOD = 1 / F0
TIME = np.arange(0, 120e-9, 5e-12)


def ring_phase(shift, third=0.0, third_shift=0.0, amplitude=0.1, time=TIME):
    """One buffered phase, time-shifted by a share of a period (positive is a lead)."""
    angle = 2 * np.pi * F0 * (time + shift * PERIOD)
    return amplitude * (np.cos(angle) + third * np.cos(3 * angle + third_shift))


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(command, path, *extra):
    return subprocess.run([sys.executable, POST, command, str(path), *extra],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# PHASE SIGN AND ROTATION

def test_lead_reads_positive():
    # ob crosses zero a third of a period before oa, so it leads by 120 degrees
    a = ring_phase(0)
    b = ring_phase(1 / 3)
    start, stop = waveform.whole_periods(TIME, a, TIME[-1], 20)
    phases = [waveform.phase_degrees(TIME, x, start, stop, 20) for x in (a, b)]
    assert waveform.relative_phases(phases)[1] == pytest.approx(120, abs=0.05)


def test_expected_rotation(tmp_path):
    path = tmp_path / "phase.txt"
    write(path, ["time", "oa", "ob", "oc"],
          [TIME, ring_phase(0), ring_phase(1 / 3), ring_phase(-1 / 3)])
    result = figures(run_post("phase", path))
    assert result["phase_a_deg"] == pytest.approx(0, abs=1e-9)
    assert result["phase_b_deg"] == pytest.approx(120, abs=0.05)
    assert result["phase_c_deg"] == pytest.approx(-120, abs=0.05)
    assert result["spacing_error_deg"] == pytest.approx(0, abs=0.05)
    assert result["freq_mhz"] == pytest.approx(250, rel=1e-3)


def test_reversed_rotation_fails_the_spacing(tmp_path):
    path = tmp_path / "phase.txt"
    write(path, ["time", "oa", "ob", "oc"],
          [TIME, ring_phase(0), ring_phase(-1 / 3), ring_phase(1 / 3)])
    result = figures(run_post("phase", path))
    assert result["phase_b_deg"] == pytest.approx(-120, abs=0.05)
    assert result["spacing_error_deg"] == pytest.approx(120, abs=0.05)


def test_sixty_degree_ring_fails_the_spacing():
    # non-inverting stages put b 60 degrees behind a and c 60 behind b
    error, spacings = waveform.spacing_error([0, -60, -120])
    assert error == pytest.approx(180, abs=1e-9)
    assert list(spacings) == pytest.approx([300, 300, 120], abs=1e-9)


# WORST SPACING

@pytest.mark.parametrize("phases,expected", [
    ([0, 124, 242], 4.0),    # spacings 124, 118, 118: worst first
    ([0, 119, 242], 3.0),    # 119, 123, 118: worst second
    ([0, 116, 238], 4.0),    # 116, 122, 122: worst first, other sign
    ([0, 119, 237.5], 2.5),  # 119, 118.5, 122.5: worst last
])
def test_spacing_picks_worst(phases, expected):
    assert waveform.spacing_error(phases)[0] == pytest.approx(expected, abs=1e-9)


def test_spacing_from_waveforms(tmp_path):
    path = tmp_path / "phase.txt"
    write(path, ["time", "oa", "ob", "oc"],
          [TIME, ring_phase(0), ring_phase(1 / 3 + 1.5 / 360), ring_phase(-1 / 3)])
    result = figures(run_post("phase", path))
    assert result["spacing_ab_deg"] == pytest.approx(121.5, abs=0.05)
    assert result["spacing_bc_deg"] == pytest.approx(118.5, abs=0.05)
    assert result["spacing_error_deg"] == pytest.approx(1.5, abs=0.05)


# THIRD HARMONIC

def test_three_phase_thirds(tmp_path):
    # Third harmonics at 0, +360 and -360 degrees are in phase. Unequal amounts leave
    # 0.02 in oa - ob against a fundamental of sqrt(3), and 0.04 in oa + ob against 1.
    path = tmp_path / "hd3.txt"
    write(path, ["time", "oa", "ob"],
          [TIME, ring_phase(0, third=0.03, third_shift=0.4),
           ring_phase(1 / 3, third=0.01, third_shift=0.4)])
    result = figures(run_post("hd3", path))
    assert result["hd3_dbc"] == pytest.approx(20 * math.log10(0.02 / math.sqrt(3)), abs=0.1)
    assert result["sum_hd3_dbc"] == pytest.approx(20 * math.log10(0.04), abs=0.1)
    assert result["freq_mhz"] == pytest.approx(250, rel=1e-3)


def test_sixty_degree_thirds_add_in_the_difference(tmp_path):
    path = tmp_path / "hd3.txt"
    write(path, ["time", "oa", "ob"],
          [TIME, ring_phase(0, third=0.01), ring_phase(-1 / 6, third=0.01)])
    result = figures(run_post("hd3", path))
    assert result["hd3_dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.1)
    assert result["sum_hd3_dbc"] < -100


def test_offset_and_half_rate_record(tmp_path):
    # a common offset drops out, and a record at half the rate reads 125 MHz
    time = np.arange(0, 240e-9, 5e-12)
    path = tmp_path / "hd3.txt"
    slow_a = 0.1 * np.cos(np.pi * F0 * time) + 0.003 * np.cos(3 * np.pi * F0 * time) + 0.05
    slow_b = 0.1 * np.cos(np.pi * F0 * time + 2 * np.pi / 3) + 0.05
    write(path, ["time", "oa", "ob"], [time, slow_a, slow_b])
    result = figures(run_post("hd3", path))
    assert result["freq_mhz"] == pytest.approx(125, rel=1e-3)
    assert result["hd3_dbc"] == pytest.approx(20 * math.log10(0.003 / (0.1 * math.sqrt(3))),
                                              abs=0.1)


# FIFTH HARMONIC AND THD

def distorted_phase(shift, levels, time=TIME):
    """A 100 mV phase with harmonics at the given fractions of the fundamental, by order."""
    angle = 2 * np.pi * F0 * (time + shift * PERIOD)
    signal = np.cos(angle)
    for order, level in levels.items():
        signal = signal + level * np.cos(order * angle + 0.3 * order)
    return 0.1 * signal


def test_fifth_and_total(tmp_path):
    # In oa - ob the fundamental and the 2nd, 5th and 7th grow by sqrt(3), while the thirds
    # subtract in phase and leave 0.02.
    path = tmp_path / "hd3.txt"
    write(path, ["time", "oa", "ob"],
          [TIME, distorted_phase(0, {2: 0.004, 3: 0.03, 5: 0.01, 7: 0.002}),
           distorted_phase(1 / 3, {2: 0.004, 3: 0.01, 5: 0.01, 7: 0.002})])
    result = figures(run_post("hd3", path))
    third = 0.02 / math.sqrt(3)
    assert result["hd3_dbc"] == pytest.approx(20 * math.log10(third), abs=0.1)
    assert result["hd5_dbc"] == pytest.approx(-40, abs=0.1)
    total = math.sqrt(0.004 ** 2 + third ** 2 + 0.01 ** 2 + 0.002 ** 2)
    assert result["thd_dbc"] == pytest.approx(20 * math.log10(total), abs=0.1)


def test_fifth_alone_sets_the_total(tmp_path):
    # a 5th of 0.02 and nothing else: thd equals hd5, and neither reads the 11th
    path = tmp_path / "hd3.txt"
    write(path, ["time", "oa", "ob"],
          [TIME, distorted_phase(0, {5: 0.02, 11: 0.05}),
           distorted_phase(1 / 3, {5: 0.02, 11: 0.05})])
    result = figures(run_post("hd3", path))
    assert result["hd5_dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.1)
    assert result["thd_dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.1)
    assert result["hd3_dbc"] < -100


def test_total_counts_the_ninth(tmp_path):
    # ob leads by 60 degrees and has no ninth, so oa - ob keeps a fundamental of 1 and 0.03
    path = tmp_path / "hd3.txt"
    write(path, ["time", "oa", "ob"],
          [TIME, distorted_phase(0, {9: 0.03}), distorted_phase(1 / 6, {})])
    result = figures(run_post("hd3", path))
    assert result["thd_dbc"] == pytest.approx(20 * math.log10(0.03), abs=0.1)


def test_distortion_without_fundamental_fails():
    with pytest.raises(MeasurementError):
        waveform.distortion_dbc({1: 0, 3: 1e-3}, [3])
    with pytest.raises(MeasurementError):
        waveform.level_dbc({1: 0, 5: 1e-3}, 5)


# BAD INPUT

@pytest.mark.parametrize("command", ["phase", "hd3"])
def test_missing_file(tmp_path, command):
    result = run_post(command, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("command,names", [
    ("phase", ["time", "oa", "ob"]),
    ("hd3", ["time", "oa", "oc"]),
])
def test_missing_column(tmp_path, command, names):
    path = tmp_path / "short.txt"
    write(path, names, [TIME] + [ring_phase(0)] * (len(names) - 1))
    result = run_post(command, path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("command", ["phase", "hd3"])
def test_garbled_file(tmp_path, command):
    path = tmp_path / "garbled.txt"
    path.write_text("time oa ob oc\n0 1 2 3\n1e-9 0.1 x 3\n2e-9 1 2 3\n")
    result = run_post(command, path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("command", ["phase", "hd3"])
def test_short_record_fails(tmp_path, command):
    # 15 periods cannot give the 20 whole periods asked for
    time = np.arange(0, 60e-9, 5e-12)
    path = tmp_path / "short.txt"
    write(path, ["time", "oa", "ob", "oc"],
          [time] + [ring_phase(shift, time=time) for shift in (0, 1 / 3, -1 / 3)])
    result = run_post(command, path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_flat_outputs_fail(tmp_path):
    path = tmp_path / "flat.txt"
    flat = np.zeros_like(TIME)
    write(path, ["time", "oa", "ob", "oc"], [TIME, flat, flat, flat])
    for command in ("phase", "hd3"):
        result = run_post(command, path)
        assert result.returncode != 0
        assert result.stdout == ""


def test_direct_calls_reject_bad_input():
    with pytest.raises(MeasurementError):
        waveform.spacing_error([0, 120])
    a = ring_phase(0)
    with pytest.raises(MeasurementError):
        waveform.harmonic_dbc(TIME, a, 10e-9, 10e-9, 20)
