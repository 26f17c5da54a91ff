import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "build", "logic", "bp_cal_tb.vvp")
LINEAR = os.path.join(ROOT, "build", "logic", "linear_curves.txt")


@pytest.fixture(scope="module")
def linear_lines():
    subprocess.run(["make", "-s", "-C", ROOT, "build/logic/bp_cal_tb.vvp",
                    "build/logic/linear_curves.txt"], check=True)
    with open(LINEAR) as lines:
        return lines.readlines()


def failures(path):
    run = subprocess.run(["vvp", "-n", BENCH, f"+curves={path}"], cwd=ROOT, capture_output=True,
                         text=True, timeout=300)
    found = re.findall(r"^failures = (\d+)$", run.stdout, re.M)
    assert len(found) == 1, run.stdout[-2000:]
    return int(found[0])


def write(tmp_path, lines):
    path = tmp_path / "curves.txt"
    path.write_text("".join(lines))
    return str(path)


def test_linear_curves_pass(linear_lines):
    assert failures(LINEAR) == 0


def test_missing_file_fails(linear_lines, tmp_path):
    assert failures(str(tmp_path / "none.txt")) > 0


def test_empty_file_fails(linear_lines, tmp_path):
    assert failures(write(tmp_path, ["# nothing but a comment\n"])) > 0


def data_index(lines, text):
    return next(index for index, line in enumerate(lines) if line.startswith(text))


@pytest.mark.parametrize("garbled", [
    "tt 40 250.1 extra\n",
    "tt 40 fast\n",
    "tt 40\n",
    "tt 40.5 250.1\n",
    "tt 40 250.1.2\n",
    "tt 40 -250.1\n",
    "tt; 40 250.1\n",
])
def test_garbled_line_fails(linear_lines, tmp_path, garbled):
    lines = list(linear_lines)
    lines[data_index(lines, "tt 40 ")] = garbled
    assert failures(write(tmp_path, lines)) > 0


def test_missing_code_fails(linear_lines, tmp_path):
    lines = list(linear_lines)
    del lines[data_index(lines, "fast 255 ")]
    assert failures(write(tmp_path, lines)) > 0


def test_repeated_code_fails(linear_lines, tmp_path):
    lines = list(linear_lines)
    lines[data_index(lines, "slow 7 ")] = lines[data_index(lines, "slow 6 ")]
    assert failures(write(tmp_path, lines)) > 0


def test_code_out_of_range_fails(linear_lines, tmp_path):
    lines = list(linear_lines) + ["tt 256 700.0\n"]
    assert failures(write(tmp_path, lines)) > 0


def test_missing_curve_fails(linear_lines, tmp_path):
    lines = [line for line in linear_lines if not line.startswith("worst_step ")]
    assert failures(write(tmp_path, lines)) > 0

