import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPTS = os.path.join(ROOT, "scripts")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
LARGEST_PNG = 150_000


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(script, *arguments, python=sys.executable):
    return subprocess.run([python, os.path.join(SCRIPTS, script), *map(str, arguments)],
                          capture_output=True, text=True)


def assert_drawn(result, path):
    assert result.returncode == 0, result.stderr
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert len(data) < LARGEST_PNG


def assert_refused(result, path):
    assert result.returncode != 0
    assert not path.exists()


def numbers(pattern, text):
    return [float(value) for value in re.findall(pattern, text)]


# START-UP ENVELOPE
RING_FREQUENCY = 100e6
ENABLE = 52.5e-9


def ring(tau, length=700e-9, step=100e-12, amplitude=0.1):
    time = np.arange(0, length, step)
    running = np.clip(time - ENABLE, 0, None)
    envelope = amplitude * (1 - np.exp(-running / tau))
    return [time] + [envelope * np.sin(2 * np.pi * RING_FREQUENCY * running - index * 2 * np.pi / 3)
                     for index in range(3)]


def test_startup_times_follow_their_runs(tmp_path):
    # Within 10% of final after tau ln 10: 46 ns for 20 ns and 92 ns for 40 ns, to a period.
    slow, quick = tmp_path / "slow.txt", tmp_path / "quick.txt"
    write(slow, ["time", "a", "b", "c"], ring(40e-9))
    write(quick, ["time", "a", "b", "c"], ring(20e-9))
    output = tmp_path / "startup.png"
    result = run("plot_startup.py", output, f"slow={slow}", f"quick={quick}",
                 "--enable", ENABLE)
    assert_drawn(result, output)
    lines = result.stdout.splitlines()
    assert lines[0].startswith("slow:") and lines[1].startswith("quick:")
    settled = numbers(r"settled ([\d.]+) ns", result.stdout)
    assert settled[0] == pytest.approx(40 * math.log(10), abs=10)
    assert settled[1] == pytest.approx(20 * math.log(10), abs=10)
    assert numbers(r"amplitude ([\d.]+) mV", result.stdout) == pytest.approx([100, 100], abs=1)
    assert numbers(r"([\d.]+) MHz", result.stdout) == pytest.approx([100, 100], abs=0.5)


def test_startup_refuses_bad_input(tmp_path):
    output = tmp_path / "startup.png"
    assert_refused(run("plot_startup.py", output, f"tt={tmp_path / 'absent.txt'}"), output)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time a b c\n0 1 2 3\n1e-9 0.1 x 3\n2e-9 1 2 3\n")
    assert_refused(run("plot_startup.py", output, f"tt={garbled}"), output)

    two_phases = tmp_path / "two.txt"
    write(two_phases, ["time", "a", "b"], ring(20e-9)[:3])
    assert_refused(run("plot_startup.py", output, f"tt={two_phases}"), output)

    good = tmp_path / "good.txt"
    write(good, ["time", "a", "b", "c"], ring(20e-9))
    assert_refused(run("plot_startup.py", output, str(good)), output)


# CALIBRATED PHASES

def phases(length=60e-9, step=20e-12, amplitudes=(0.1, 0.08, 0.12)):
    time = np.arange(0, length, step)
    return [time] + [amplitude * np.cos(2 * np.pi * 250e6 * time + index * 2 * np.pi / 3)
                     for index, amplitude in enumerate(amplitudes)]


def test_phases_known_record(tmp_path):
    data = tmp_path / "phases.txt"
    write(data, ["time", "oa", "ob", "oc"], phases())
    output = tmp_path / "phases.png"
    result = run("plot_phases.py", data, output)
    assert_drawn(result, output)
    assert numbers(r"at ([\d.]+) MHz", result.stdout) == pytest.approx([250], abs=0.5)
    assert numbers(r"([\d.]+) mV", result.stdout) == pytest.approx([100, 80, 120], abs=0.5)


def test_phases_refuse_bad_input(tmp_path):
    output = tmp_path / "phases.png"
    assert_refused(run("plot_phases.py", tmp_path / "absent.txt", output), output)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time oa ob oc\n0 1 2 3\n1e-9 0.1 x 3\n2e-9 1 2 3\n")
    assert_refused(run("plot_phases.py", garbled, output), output)

    missing = tmp_path / "missing.txt"
    write(missing, ["time", "oa", "ob"], phases()[:3])
    assert_refused(run("plot_phases.py", missing, output), output)


# SPECTRUM

def distorted(length=200e-9, step=10e-12, levels=None):
    """oa and ob 120 degrees apart whose difference carries the given harmonic levels."""
    time = np.arange(0, length, step)
    angle = 2 * np.pi * 250e6 * time
    # In oa - ob each order's phasors differ by 120 degrees times the order: the fundamental
    # grows by sqrt(3) and a third cancels, so both phases carry the level / sqrt(3) on the
    # fundamental's scale, with orders 3 and 9 given only to oa.
    oa = np.cos(angle)
    ob = np.cos(angle - 2 * np.pi / 3)
    for order, level in (levels or {}).items():
        if order % 3 == 0:
            oa = oa + level * math.sqrt(3) * np.cos(order * angle)
        else:
            oa = oa + level * np.cos(order * angle)
            ob = ob + level * np.cos(order * (angle - 2 * np.pi / 3))
    return [time, 0.1 * oa, 0.1 * ob]


def test_spectrum_known_harmonics(tmp_path):
    data = tmp_path / "hd3.txt"
    write(data, ["time", "oa", "ob"], distorted(levels={3: 0.01, 5: 0.003}))
    output = tmp_path / "spectrum.png"
    result = run("plot_spectrum.py", data, output)
    assert_drawn(result, output)
    assert numbers(r"fundamental ([\d.]+) MHz", result.stdout) == pytest.approx([250], abs=0.5)
    levels = dict(zip(numbers(r"harmonic (\d+):", result.stdout),
                      numbers(r"(-?[\d.]+) dBc", result.stdout)))
    assert levels[3] == pytest.approx(-40, abs=0.2)
    assert levels[5] == pytest.approx(20 * math.log10(0.003), abs=0.2)
    assert levels[7] < -90


def test_spectrum_refuses_bad_input(tmp_path):
    output = tmp_path / "spectrum.png"
    assert_refused(run("plot_spectrum.py", tmp_path / "absent.txt", output), output)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time oa ob\n0 1 2\n1e-9 x 3\n2e-9 1 2\n")
    assert_refused(run("plot_spectrum.py", garbled, output), output)

    short = tmp_path / "short.txt"
    write(short, ["time", "oa", "ob"], distorted(length=40e-9))
    assert_refused(run("plot_spectrum.py", short, output), output)

    flat = tmp_path / "flat.txt"
    time = np.arange(0, 200e-9, 10e-12)
    write(flat, ["time", "oa", "ob"], [time, np.zeros_like(time), np.zeros_like(time)])
    assert_refused(run("plot_spectrum.py", flat, output), output)


# CORE LAYOUT
# klayout is in the tool Python ($PYTHON_EXE), not in the project's environment.

def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so the layout plot cannot be drawn"
    return python


def test_layout_known_cell(tmp_path):
    gds = tmp_path / "box.gds"
    maker = ("import sys, klayout.db as db\n"
             "layout = db.Layout()\n"
             "cell = layout.create_cell('box')\n"
             "cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 20000, 10000))\n"
             "layout.write(sys.argv[1])\n")
    made = subprocess.run([klayout_python(), "-c", maker, str(gds)], capture_output=True,
                          text=True)
    assert made.returncode == 0, made.stderr
    output = tmp_path / "layout.png"
    assert_drawn(run("plot_layout.py", gds, output, "--width", 200, python=klayout_python()),
                 output)


def test_layout_refuses_bad_input(tmp_path):
    output = tmp_path / "layout.png"
    assert_refused(run("plot_layout.py", tmp_path / "absent.gds", output,
                       python=klayout_python()), output)

    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    assert_refused(run("plot_layout.py", garbled, output, python=klayout_python()), output)


# FREQUENCY AGAINST CODE
def write_curves(path, curves):
    with open(path, "w") as handle:
        handle.write("# curve code freq_mhz\n")
        for name, slope in curves.items():
            for code in range(256):
                handle.write(f"{name} {code} {100 + slope * code:.3f}\n")


def test_frequency_known_error(tmp_path):
    curves = tmp_path / "curves.txt"
    write_curves(curves, {"tt": 1.0, "fast": 2.0})
    tt_log = tmp_path / "tt.log"
    tt_log.write_text("top_0_mhz = 100\ntop_128_mhz = 240\n")
    fast_log = tmp_path / "fast.log"
    fast_log.write_text("top_255_mhz = 610\ntop_0_mhz = 100\n")
    output = tmp_path / "frequency.png"
    result = run("plot_frequency.py", output, curves, f"tt={tt_log}", f"fast={fast_log}")
    assert_drawn(result, output)
    # tt model 228 MHz at code 128 against 240 is 5.00%; fast 610 against 610 is 0%
    assert numbers(r"tt: 2 transistor points, largest model error ([\d.]+)%", result.stdout) == [5.0]
    assert numbers(r"fast: 2 transistor points, largest model error ([\d.]+)%", result.stdout) == [0.0]


def test_frequency_keeps_its_source(tmp_path):
    curves = tmp_path / "curves.txt"
    write_curves(curves, {"tt": 1.0})
    log = tmp_path / "tt.log"
    log.write_text("top_0_mhz = 100\n")
    output = tmp_path / "frequency.png"
    source = "make model-sweeps at commit abc1234"
    assert_drawn(run("plot_frequency.py", output, curves, f"tt={log}", "--source", source), output)
    assert b"Source\x00" + source.encode() in output.read_bytes()


def test_frequency_refuses_bad_input(tmp_path):
    curves = tmp_path / "curves.txt"
    write_curves(curves, {"tt": 1.0})
    log = tmp_path / "tt.log"
    log.write_text("top_0_mhz = 100\n")
    output = tmp_path / "frequency.png"
    assert_refused(run("plot_frequency.py", output, tmp_path / "none.txt", f"tt={log}"), output)
    assert_refused(run("plot_frequency.py", output, curves, f"tt={tmp_path / 'none.log'}"), output)
    assert_refused(run("plot_frequency.py", output, curves, f"slow={log}"), output)
    short = tmp_path / "short.txt"
    short.write_text("tt 0 100\ntt 1 101\n")
    assert_refused(run("plot_frequency.py", output, short, f"tt={log}"), output)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(curves.read_text().replace("tt 7 107.000", "tt 7 fast"))
    assert_refused(run("plot_frequency.py", output, garbled, f"tt={log}"), output)
    empty_log = tmp_path / "empty.log"
    empty_log.write_text("freq_error_pct = 1\n")
    assert_refused(run("plot_frequency.py", output, curves, f"tt={empty_log}"), output)
