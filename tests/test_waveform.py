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

F0 = 250e6
STEP = 1e-12 * 5


def sine(phase_deg=0.0, frequency=F0, length=200e-9, amplitude=0.1):
    time = np.arange(0, length, STEP)
    return time, amplitude * np.cos(2 * np.pi * frequency * time + math.radians(phase_deg))


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# KNOWN ANSWERS

def test_frequency_known():
    time, signal = sine()
    assert waveform.frequency(time, signal, 0, time[-1]) == pytest.approx(F0, rel=1e-4)
    time, signal = sine(frequency=F0 / 2)
    assert waveform.frequency(time, signal, 0, time[-1]) == pytest.approx(F0 / 2, rel=1e-4)


def test_phase_sign_and_value():
    time, signal = sine(phase_deg=30)
    start, stop = waveform.whole_periods(time, signal, time[-1], 20)
    # the reference is the interval's first rising crossing, so a lone phase is relative
    reference = waveform.phase_degrees(time, sine(0)[1], start, stop, 20)
    shifted = waveform.phase_degrees(time, signal, start, stop, 20)
    assert (shifted - reference) % 360 == pytest.approx(30, abs=0.05)


def test_spacing_exact_in_ring_order():
    assert waveform.spacing_error([0, 120, 240])[0] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("phases,expected", [
    ([0, 125, 242], 5.0),   # spacings 125, 117, 118: worst first
    ([0, 118, 245], 7.0),   # 118, 127, 115: worst second
    ([4, 121, 240], 4.0),   # 117, 119, 124: worst third
])
def test_spacing_picks_worst(phases, expected):
    assert waveform.spacing_error(phases)[0] == pytest.approx(expected, abs=1e-9)


def test_spacing_from_waveforms():
    time, a = sine(0)
    b = sine(120)[1]
    c = sine(246)[1]
    start, stop = waveform.whole_periods(time, a, time[-1], 20)
    phases = [waveform.phase_degrees(time, x, start, stop, 20) for x in (a, b, c)]
    assert waveform.spacing_error(phases)[0] == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("ratio,expected", [(0.01, -40.0), (0.02, -33.98), (0.001, -60.0)])
def test_third_harmonic(ratio, expected):
    time, fundamental = sine()
    third = ratio * 0.1 * np.cos(3 * 2 * np.pi * F0 * time + 0.7)
    signal = fundamental + third + 0.2
    start, stop = waveform.whole_periods(time, fundamental, time[-1], 40)
    assert waveform.harmonic_dbc(time, signal, start, stop, 40) == pytest.approx(expected,
                                                                               abs=0.1)


def test_settling_of_growing_envelope():
    tau = 20e-9
    time = np.arange(0, 1.5e-6, STEP)
    envelope = 0.1 * (1 - np.exp(-time / tau))
    signal = envelope * np.sin(2 * np.pi * F0 * time)
    settled, amplitude, period = waveform.settling_time(time, signal, 0.0)
    assert amplitude == pytest.approx(0.1, rel=1e-3)
    assert period == pytest.approx(1 / F0, rel=1e-4)
    # 90% of the envelope at tau*ln(10), within one half cycle
    assert settled == pytest.approx(tau * math.log(10), abs=2.1e-9)


def test_settling_waits_for_period():
    time = np.arange(0, 1.5e-6, STEP)
    frequency = np.where(time < 300e-9, 0.9 * F0, F0)
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    signal = 0.1 * np.sin(phase)
    settled, _, _ = waveform.settling_time(time, signal, 50e-9)
    assert settled == pytest.approx(250e-9, abs=5e-9)


def test_settling_enable_offset():
    time = np.arange(0, 1.5e-6, STEP)
    envelope = np.where(time > 100e-9, 0.1 * (1 - np.exp(-(time - 100e-9) / 20e-9)), 0)
    signal = envelope * np.sin(2 * np.pi * F0 * time)
    settled, _, _ = waveform.settling_time(time, signal, 100e-9)
    assert settled == pytest.approx(46e-9, abs=2.5e-9)


def square(time, frequency, start, supply, delay=0.0):
    running = time >= start
    level = (np.sin(2 * np.pi * frequency * (time - delay)) > 0) & running
    return supply * level.astype(float)


def test_clock_start_known():
    time = np.arange(0, 1e-6, STEP)
    ring = 0.1 * np.sin(2 * np.pi * F0 * time)
    clock = square(time, F0, 100e-9, 1.2, delay=0.3e-9)
    assert waveform.clock_start(time, clock, time, ring, 20e-9, 1.2) == pytest.approx(
        80e-9, abs=4.1e-9)


def test_clock_at_half_rate_fails():
    time = np.arange(0, 1e-6, STEP)
    ring = 0.1 * np.sin(2 * np.pi * F0 * time)
    clock = square(time, F0 / 2, 0.0, 1.2)
    with pytest.raises(MeasurementError):
        waveform.clock_start(time, clock, time, ring, 0.0, 1.2)


def test_clock_low_swing_fails():
    time = np.arange(0, 1e-6, STEP)
    ring = 0.1 * np.sin(2 * np.pi * F0 * time)
    clock = 0.3 + 0.6 * square(time, F0, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        waveform.clock_start(time, clock, time, ring, 0.0, 1.2)


# BAD INPUT

def test_flat_signal_fails():
    time = np.arange(0, 1e-6, STEP)
    with pytest.raises(MeasurementError):
        waveform.frequency(time, np.zeros_like(time), 0, 1e-6)
    with pytest.raises(MeasurementError):
        waveform.settling_time(time, np.zeros_like(time), 0.0)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        waveform.read_wrdata(str(tmp_path / "absent.txt"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time oa\n0 1\n1e-9 nan-ish\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        waveform.read_wrdata(str(path))
    path.write_text("time oa\n0 1\n1e-9\n2e-9 1\n")
    with pytest.raises(MeasurementError):
        waveform.read_wrdata(str(path))


def test_missing_column(tmp_path):
    path = tmp_path / "short.txt"
    time, signal = sine()
    write(path, ["time", "oa", "ob"], [time, signal, signal])
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "post.py"), "phase",
                             str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "spacing_error_deg" not in result.stdout


def test_post_phase_end_to_end(tmp_path):
    path = tmp_path / "phase.txt"
    time, a = sine(0)
    write(path, ["time", "oa", "ob", "oc"], [time, a, sine(120)[1], sine(243)[1]])
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "post.py"), "phase",
                             str(path)], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["spacing_error_deg"]) == pytest.approx(3.0, abs=0.05)
    assert float(figures["freq_mhz"]) == pytest.approx(250.0, rel=1e-3)
