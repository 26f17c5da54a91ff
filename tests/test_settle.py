import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import settle  # noqa: E402
from waveform import MeasurementError  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "settle.py")
STEP = 5e-12
ENABLE = 300e-9
STEPS = [(500e-9, 128), (700e-9, 64), (900e-9, 96)]
FINAL_MHZ = {0: 120.0, 128: 330.0, 64: 220.0, 96: 275.0}
TOLERANCE = 0.003


def ring(taus, steps=STEPS, finals=FINAL_MHZ, length=1100e-9):
    """Differential phase whose frequency moves exponentially to each code's final value,
    with one time constant per step."""
    time = np.arange(0, length, STEP)
    frequency = np.full_like(time, finals[0] * 1e6)
    for (start, code), tau in zip(steps, taus):
        after = time >= start
        initial = frequency[np.argmax(after)]
        target = finals[code] * 1e6
        frequency[after] = target + (initial - target) * np.exp(-(time[after] - start) / tau)
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    return time, 0.2 * np.sin(phase)


def expected_settle(before, after, tau):
    """Time for the frequency to come within the tolerance of its final value, in periods."""
    return tau * math.log(abs(before / after - 1) / TOLERANCE)


def write(path, time, signal):
    with open(path, "w") as handle:
        handle.write("time oa\n")
        for row in zip(time[::4], signal[::4]):
            handle.write(f"{row[0]:.12e} {row[1]:.9e}\n")


def run_script(path):
    arguments = [sys.executable, SCRIPT, str(path), "--enable", str(ENABLE)]
    arguments += [f"--step={time}:{code}" for time, code in STEPS]
    return subprocess.run(arguments, capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# KNOWN ANSWERS

def test_exponential_settling_known():
    time, signal = ring((20e-9, 20e-9, 20e-9))
    codes, results = settle.code_settling(time, signal, ENABLE, STEPS)
    assert codes == [0, 128, 64, 96]
    path = [0, 128, 64, 96]
    for index, (settled, final) in enumerate(results[1:]):
        before, after = FINAL_MHZ[path[index]], FINAL_MHZ[path[index + 1]]
        assert 1 / final == pytest.approx(after * 1e6, rel=2e-4)
        # within one period of the exact time; twice the time constant is far outside
        assert settled == pytest.approx(expected_settle(before, after, 20e-9),
                                        abs=1 / (after * 1e6))


def test_time_constant_doubled_is_seen():
    short = settle.code_settling(*ring((15e-9,) * 3), ENABLE, STEPS)[1]
    long = settle.code_settling(*ring((30e-9,) * 3), ENABLE, STEPS)[1]
    for (fast, _), (slow, _) in zip(short[1:], long[1:]):
        assert slow / fast == pytest.approx(2, rel=0.1)


@pytest.mark.parametrize("taus,worst", [
    ((25e-9, 8e-9, 8e-9), 1),    # slowest step first
    ((8e-9, 8e-9, 25e-9), 3),    # slowest step last
])
def test_worst_step_picked(taus, worst):
    time, signal = ring(taus)
    codes, results = settle.code_settling(time, signal, ENABLE, STEPS)
    settled = [value for value, _ in results[1:]]
    assert max(settled) == results[worst][0]
    assert max(settled) == pytest.approx(
        expected_settle(FINAL_MHZ[codes[worst - 1]], FINAL_MHZ[codes[worst]], 25e-9),
        abs=1 / (FINAL_MHZ[codes[worst]] * 1e6))


def test_script_prints_worst(tmp_path):
    path = tmp_path / "settle.txt"
    write(path, *ring((8e-9, 25e-9, 8e-9)))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_ns"] == pytest.approx(expected_settle(330, 220, 25e-9) * 1e9,
                                                abs=1e3 / 220)
    assert values["freq_96_mhz"] == pytest.approx(275, rel=2e-4)


# FAILURES

def test_frequency_against_code_step_fails():
    swapped = {**FINAL_MHZ, 64: 350.0}    # 128 to 64 raises the frequency
    time, signal = ring((10e-9,) * 3, finals=swapped)
    with pytest.raises(MeasurementError, match="moved the period"):
        settle.code_settling(time, signal, ENABLE, STEPS)


def test_steps_given_in_swapped_order_fail():
    time, signal = ring((10e-9,) * 3)
    swapped = [(500e-9, 64), (700e-9, 128), (900e-9, 96)]
    with pytest.raises(MeasurementError, match="moved the period"):
        settle.code_settling(time, signal, ENABLE, swapped)


def test_unsettled_segment_fails():
    time, signal = ring((100e-9, 10e-9, 10e-9))
    with pytest.raises(MeasurementError, match="not settled"):
        settle.code_settling(time, signal, ENABLE, STEPS)


def test_flat_signal_fails():
    time = np.arange(0, 1100e-9, 1e-9)
    with pytest.raises(MeasurementError):
        settle.code_settling(time, np.zeros_like(time), ENABLE, STEPS)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "settle.txt"
    write(path, *ring((10e-9,) * 3))
    with open(path, "a") as handle:
        handle.write("1.2e-6 nan-ish\n")
    result = run_script(path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_short_file_fails(tmp_path):
    path = tmp_path / "settle.txt"
    time, signal = ring((10e-9,) * 3)
    keep = time < 800e-9
    write(path, time[keep], signal[keep])
    result = run_script(path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout
