import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import waveform  # noqa: E402
from waveform import MeasurementError  # noqa: E402

POST = os.path.join(ROOT, "scripts", "post.py")
FREQUENCY = 100e6
STEP = 20e-12
ENABLE = 52.5e-9    # keeps every rising crossing off the 1 us log boundary
HALF_CYCLE = 0.5 / FREQUENCY


def ring(taus, length=1.1e-6, amplitude=0.4):
    """Three phases 120 degrees apart, each growing from enable with its own time constant."""
    time = np.arange(0, length, STEP)
    running = np.clip(time - ENABLE, 0, None)
    signals = []
    for index, tau in enumerate(taus):
        envelope = amplitude * (1 - np.exp(-running / tau))
        signals.append(envelope * np.sin(2 * np.pi * FREQUENCY * running - index * 2 * np.pi / 3))
    return time, signals


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(*arguments, environment=None):
    return subprocess.run([sys.executable, POST, *map(str, arguments)], capture_output=True,
                          text=True, env=environment)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def clean_environment():
    return {name: value for name, value in os.environ.items() if name != "SIGNOFF_VDDD"}


# RING SETTLING

@pytest.mark.parametrize("taus,late", [
    ((60e-9, 20e-9, 30e-9), 0),    # slowest phase first
    ((20e-9, 30e-9, 60e-9), 2),    # slowest phase last
])
def test_ring_settling_picks_latest(taus, late):
    time, signals = ring(taus)
    settled, amplitude, period, each = waveform.ring_settling_time(time, signals, ENABLE)
    # 90% of each envelope at tau*ln(10), within one half cycle
    for tau, value in zip(taus, each):
        assert value == pytest.approx(tau * math.log(10), abs=HALF_CYCLE)
    assert settled == each[late]
    assert settled == pytest.approx(60e-9 * math.log(10), abs=HALF_CYCLE)
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    assert period == pytest.approx(1 / FREQUENCY, rel=1e-4)


def test_ring_settling_smallest_amplitude():
    time, signals = ring((20e-9, 20e-9, 20e-9))
    signals[1] = 0.5 * signals[1]
    _, amplitude, _, _ = waveform.ring_settling_time(time, signals, ENABLE)
    assert amplitude == pytest.approx(0.2, rel=1e-3)


def offset_ring(tau, offset, amplitude=0.11, length=1.1e-6):
    """Three phases with a 20 ns start-up, except phase b, which starts with the given time
    constant and carries a steady differential offset."""
    time, signals = ring((20e-9, 20e-9, 20e-9), length=length, amplitude=amplitude)
    running = np.clip(time - ENABLE, 0, None)
    envelope = amplitude * (1 - np.exp(-running / tau))
    signals[1] = offset + envelope * np.sin(2 * np.pi * FREQUENCY * running - 2 * np.pi / 3)
    return time, signals


@pytest.mark.parametrize("offset", [0.013, -0.013])
def test_ring_settling_with_offset(offset):
    # Half-cycle peaks alternate between 97 and 123 mV, yet every whole cycle swings 110 mV
    # about the offset, so b settles at 90% of its envelope, tau*ln(10).
    time, signals = offset_ring(40e-9, offset)
    settled, amplitude, period, each = waveform.ring_settling_time(time, signals, ENABLE)
    assert each[1] == pytest.approx(40e-9 * math.log(10), abs=HALF_CYCLE)
    assert settled == each[1]
    assert each[0] == pytest.approx(20e-9 * math.log(10), abs=HALF_CYCLE)
    assert amplitude == pytest.approx(0.11, rel=1e-3)
    assert period == pytest.approx(1 / FREQUENCY, rel=1e-4)


def test_ring_settling_sees_a_late_dip():
    # a 30% dip from 600 to 640 ns spoils every whole cycle that holds part of it
    time, signals = ring((20e-9, 20e-9, 20e-9), amplitude=0.11)
    dip = np.where((time > 600e-9) & (time < 640e-9), 0.7, 1.0)
    signals[2] = signals[2] * dip + 0.013
    settled, _, _, each = waveform.ring_settling_time(time, signals, ENABLE)
    assert settled == each[2]
    assert settled == pytest.approx(640e-9 - ENABLE, abs=2 * HALF_CYCLE)


def test_ring_phases_at_different_periods_fail():
    time, signals = ring((20e-9, 20e-9, 20e-9))
    signals[2] = 0.4 * np.sin(2 * np.pi * 1.05 * FREQUENCY * time)
    with pytest.raises(MeasurementError):
        waveform.ring_settling_time(time, signals, ENABLE)


def test_ring_phase_that_never_starts_fails():
    time, signals = ring((20e-9, 20e-9, 20e-9))
    signals[1] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        waveform.ring_settling_time(time, signals, ENABLE)


def test_periods_between_known():
    time, signals = ring((20e-9, 20e-9, 20e-9))
    ends, periods = waveform.periods_between(time, signals[0], ENABLE, 1e-6)
    # crossings from 62.5 ns to 992.5 ns, none at enable itself where the signal is flat
    assert len(periods) == 93
    assert np.allclose(periods, 1 / FREQUENCY, rtol=1e-4)
    assert ends[-1] <= 1e-6


# POST SCRIPT

@pytest.mark.parametrize("taus", [(60e-9, 20e-9, 30e-9), (20e-9, 30e-9, 60e-9)])
def test_post_startup_end_to_end(tmp_path, taus):
    path = tmp_path / "startup.txt"
    time, signals = ring(taus)
    write(path, ["time", "a", "b", "c"], [time, *signals])
    result = run_post("startup", path, "--enable", ENABLE)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["t90_ns"] == pytest.approx(60 * math.log(10), abs=HALF_CYCLE * 1e9)
    assert values["amplitude_mv"] == pytest.approx(400, rel=1e-3)
    assert values["freq_mhz"] == pytest.approx(100, rel=1e-4)


def test_post_startup_with_offset(tmp_path):
    path = tmp_path / "startup.txt"
    time, signals = offset_ring(40e-9, 0.013)
    write(path, ["time", "a", "b", "c"], [time, *signals])
    result = run_post("startup", path, "--enable", ENABLE)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["t90_ns"] == pytest.approx(40 * math.log(10), abs=HALF_CYCLE * 1e9)
    assert values["amplitude_mv"] == pytest.approx(110, rel=1e-3)
    assert values["freq_mhz"] == pytest.approx(100, rel=1e-4)


def test_post_startup_period_log(tmp_path):
    path = tmp_path / "startup.txt"
    time, signals = ring((20e-9, 20e-9, 20e-9))
    write(path, ["time", "a", "b", "c"], [time, *signals])
    result = run_post("startup", path, "--enable", ENABLE)
    assert result.returncode == 0, result.stderr
    logged = [line for line in result.stdout.splitlines() if line.startswith("period ")]
    assert len(logged) == 93
    assert all("=" not in line for line in logged)
    assert logged[0].endswith(": 10.000 ns")
    assert set(figures(result.stdout)) == {"t90_ns", "amplitude_mv", "freq_mhz"}


def test_post_startup_missing_column(tmp_path):
    path = tmp_path / "startup.txt"
    time, signals = ring((20e-9, 20e-9, 20e-9))
    write(path, ["time", "a", "b"], [time, *signals[:2]])
    result = run_post("startup", path, "--enable", ENABLE)
    assert result.returncode != 0
    assert "t90_ns" not in result.stdout


def test_post_startup_garbled_file(tmp_path):
    path = tmp_path / "startup.txt"
    time, signals = ring((20e-9, 20e-9, 20e-9))
    write(path, ["time", "a", "b", "c"], [time, *signals])
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post("startup", path, "--enable", ENABLE)
    assert result.returncode != 0
    assert "t90_ns" not in result.stdout


def test_post_startup_missing_file(tmp_path):
    result = run_post("startup", tmp_path / "absent.txt", "--enable", ENABLE)
    assert result.returncode != 0
    assert "t90_ns" not in result.stdout


# CLOCK SUPPLY

def clock_file(path, swing):
    time = np.arange(0, 1e-6, STEP)
    ring_signal = 0.1 * np.sin(2 * np.pi * FREQUENCY * time)
    running = time >= 150e-9
    clock = swing * ((np.sin(2 * np.pi * FREQUENCY * (time - 0.3e-9)) > 0) & running)
    write(path, ["time", "clk", "a"], [time, clock.astype(float), ring_signal])


def test_clock_supply_from_environment(tmp_path):
    path = tmp_path / "clock.txt"
    clock_file(path, 1.08)
    environment = clean_environment() | {"SIGNOFF_VDDD": "1.08"}
    result = run_post("clock", path, "--enable", ENABLE, environment=environment)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["start_ns"] == pytest.approx(97.5, abs=HALF_CYCLE * 1e9)


def test_clock_supply_from_environment_is_used(tmp_path):
    path = tmp_path / "clock.txt"
    clock_file(path, 1.08)
    # 90% of 1.32 V is above a 1.08 V swing
    environment = clean_environment() | {"SIGNOFF_VDDD": "1.32"}
    result = run_post("clock", path, "--enable", ENABLE, environment=environment)
    assert result.returncode != 0
    assert "start_ns" not in result.stdout


def test_clock_supply_option_wins(tmp_path):
    path = tmp_path / "clock.txt"
    clock_file(path, 1.08)
    environment = clean_environment() | {"SIGNOFF_VDDD": "1.32"}
    result = run_post("clock", path, "--enable", ENABLE, "--supply", 1.08,
                      environment=environment)
    assert result.returncode == 0, result.stderr
    assert "start_ns" in figures(result.stdout)


@pytest.mark.parametrize("setting", [None, "", "1.2V"])
def test_clock_without_supply_fails(tmp_path, setting):
    path = tmp_path / "clock.txt"
    clock_file(path, 1.2)
    environment = clean_environment()
    if setting is not None:
        environment["SIGNOFF_VDDD"] = setting
    result = run_post("clock", path, "--enable", ENABLE, environment=environment)
    assert result.returncode != 0
    assert "start_ns" not in result.stdout
