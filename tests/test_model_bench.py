import math
import os
import re
import stat
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(1, os.path.join(ROOT, "scripts"))

import bench  # noqa: E402
import decks  # noqa: E402
from bench import BenchError  # noqa: E402
from waveform import MeasurementError  # noqa: E402

SCRIPT = os.path.join(ROOT, "model", "bench.py")


# DAC LOG

def dac_log(skip=None, applied=None, extra=0.0):
    lines = []
    for code in decks.DAC_CODES:
        if code == skip:
            continue
        current = 64e-6 + 1e-6 * code + (extra if code == 255 else 0.0)
        lines += [f"dac_point {code} {applied if code == 128 and applied is not None else code}",
                  f"current = {current:.10e}", "fixed = 2.0000100000e-05"]
    return "\n".join(lines)


def test_dac_log_gives_base_and_bits():
    dac, fixed = bench.parse_dac(dac_log())
    assert dac.base == pytest.approx(64e-6)
    assert dac.bits == pytest.approx(1e-6 * 2.0 ** np.arange(8))
    assert fixed == pytest.approx(20.0001e-6)


@pytest.mark.parametrize("log", [dac_log(skip=32), dac_log(applied=0), dac_log(extra=1e-6),
                                 dac_log().replace("fixed = 2.0000100000e-05", "fixed = x"), ""])
def test_dac_log_missing_or_garbled_fails(log):
    with pytest.raises(BenchError):
        bench.parse_dac(log)


# STAGE TABLES

def write_stage_files(directory, currents, drop=None):
    x, u, tail_v = (decks.grid(limits) for limits in (decks.X_GRID, decks.U_GRID, decks.TAIL_GRID))
    header = "sweep " + " ".join(f"i{k}_{port}" for k in range(len(currents)) for port in decks.PORTS)
    rows = []
    for value_x in x:
        for value_u in u:
            row = [value_u]
            for current in currents:
                collector = current * 1.5 * math.exp(min(value_x, 0.05) / 0.026)
                load = current * 2.1 + 1e-3 * value_u
                # currents into the ports: bases, outputs (collector less loads), tail
                row += [collector / 500, collector / 500, collector - load, collector - load,
                        3.33 * current - 2 * collector]
            rows.append(row)
    rows = np.array(rows)
    if drop == "dc":
        rows = rows[:-3]
    np.savetxt(os.path.join(directory, "stage_dc.txt"), rows, header=header, comments="")
    loads = []
    for value in u:
        row = [value]
        for current in currents:
            load = current * 2.1 + 1e-3 * value
            row += [0, 0, -load, -load, 0]
        loads.append(row)
    np.savetxt(os.path.join(directory, "stage_load.txt"), np.array(loads), header=header,
               comments="")
    tail = [[value] + sum(([0, 0, 0, 0, 3.33 * current + 1e-5 * value] for current in currents), [])
            for value in tail_v]
    np.savetxt(os.path.join(directory, "stage_tail.txt"), np.array(tail), header=header,
               comments="")
    for index in range(len(decks.CAP_X)):
        for column, port in enumerate(decks.PORTS):
            if drop == "ac" and index == 3 and port == "tail":
                continue
            values = [decks.CAP_HZ]
            for current in currents:
                for row in range(5):
                    capacitance = 2.5e-12 if row == column else 0.0
                    values += [0.0, -2 * math.pi * decks.CAP_HZ * capacitance]
            np.savetxt(os.path.join(directory, f"stage_ac_{index}_{port}.txt"),
                       np.array([values]), header="frequency", comments="")


def test_stage_tables_follow_the_port_convention(tmp_path):
    write_stage_files(tmp_path, [64e-6, 319e-6])
    stages = bench.parse_stages(str(tmp_path), [64e-6, 319e-6])
    stage = stages[1]
    assert stage.current == 319e-6
    # loads deliver 2.1 I_L at balance, the collector carries 1.5 I_L there
    balance_x, balance_u = list(stage.x).index(0.0), list(stage.u).index(0.0)
    assert stage.load_p[balance_u] == pytest.approx(2.1 * 319e-6)
    assert stage.collector_p[balance_x, balance_u] == pytest.approx(1.5 * 319e-6, rel=1e-9)
    assert stage.base_n[balance_x, balance_u] == pytest.approx(1.5 * 319e-6 / 500)
    assert stage.tail_sink[list(stage.tail_v).index(0.0)] == pytest.approx(3.33 * 319e-6)
    assert stage.caps[0, 2, 2] == pytest.approx(2.5e-12)
    assert stage.caps[0, 2, 3] == 0
    assert bench.side_capacitance(stage) == pytest.approx(2.5e-12)


@pytest.mark.parametrize("drop", ["dc", "ac"])
def test_stage_tables_missing_or_short_fail(tmp_path, drop):
    write_stage_files(tmp_path, [64e-6], drop=drop)
    with pytest.raises(BenchError):
        bench.parse_stages(str(tmp_path), [64e-6])


def test_stage_tables_for_other_currents_fail(tmp_path):
    write_stage_files(tmp_path, [64e-6])
    with pytest.raises(BenchError):
        bench.parse_stages(str(tmp_path), [64e-6, 128e-6])


# NOISE LOG

def noise_run(probe, frequency, devices, total=None, printed=None):
    """One run as the noise deck prints it; devices maps a contribution name to its
    white and flicker parts in A/rtHz."""
    lines = [f"noise_run {probe} {frequency:.6g}",
             f"frequency = {printed if printed is not None else frequency:.10e}"]
    squares = 0.0
    for name, (white, flicker) in devices.items():
        lines += [f"onoise_{name} = {math.hypot(white, flicker):.10e}",
                  f"onoise_{name}_thermal = {white:.10e}",
                  f"onoise_{name}_flicker = {flicker:.10e}"]
        squares += white ** 2 + flicker ** 2
    total = math.sqrt(squares) if total is None else total
    return "\n".join(lines + [f"onoise_spectrum = {total:.10e}", "noise_end"])


STAGE_DEVICES = {"n.xstage0.xm_source_p.nsg13_hv_pmos": (3e-12, 1e-12),
                 "q.xstage0.xq_load_p.qnpn13g2": (4e-12, 0.0),
                 "r.xstage0.xq_load_p.rsub": (1e-14, 0.0),
                 "q.xstage0.xq_pair_p.qnpn13g2": (6e-12, 0.0),
                 "n.xref.xm_copy.nsg13_hv_nmos": (2e-12, 2e-12),
                 "n.xdac.x7.xm.nsg13_hv_pmos": (1e-12, 0.0),
                 "rsink": (1e-13, 0.0)}
TAIL_DEVICES = {"n.xstage0.xm_tail.nsg13_hv_nmos": (5e-12, 5e-12),
                "n.xstage0.xm_cascode.nsg13_hv_nmos": (1e-13, 0.0),
                "q.xstage0.xq_pair_p.qnpn13g2": (6e-12, 0.0),
                "q.xstage0.xq_pair_n.qnpn13g2": (6e-12, 0.0)}
RING_DEVICES = {"n.xref.xm_copy.nsg13_hv_nmos": (3.0, 4.0),
                "n.xdac.x7.xm.nsg13_hv_pmos": (12.0, 0.0),
                "q.xstage1.xq_pair_p.qnpn13g2": (100.0, 0.0)}


def noise_log(skip=None, changes=None):
    runs = ["noise_held -5e-08 9e-08"]
    for probe, devices in (("probe_out", STAGE_DEVICES), ("probe_tail", TAIL_DEVICES),
                           ("probe_ring", RING_DEVICES)):
        for frequency in (1e6, 250e6):
            if (probe, frequency) != skip:
                change = (changes or {}).get((probe, frequency), {})
                runs.append(noise_run(probe, frequency, devices, **change))
    return "\n".join(runs)


def test_noise_log_groups_devices():
    noise, held = bench.parse_noise(noise_log(), bench.NOISE_PROBES, (1e6, 250e6))
    assert held == (-5e-8, 9e-8)
    out = noise[("probe_out", 1e6)]
    assert out["devices"]["xstage0.xq_load_p"] == pytest.approx(16e-24 + 1e-28)
    assert out["devices"]["xref"] == pytest.approx(8e-24)
    assert out["flicker"]["xref"] == pytest.approx(4e-24)
    assert out["devices"]["xdac"] == pytest.approx(1e-24)
    assert out["devices"]["rsink"] == pytest.approx(1e-26)
    assert bench.noise_share(out, "xstage0.xm_source_p") == pytest.approx((10e-24, 1e-24))


@pytest.mark.parametrize("log", [
    noise_log(skip=("probe_tail", 250e6)),
    noise_log(changes={("probe_ring", 1e6): {"printed": 2e6}}),
    noise_log(changes={("probe_out", 1e6): {"total": 1e-11}}),
    noise_log().replace("noise_held -5e-08 9e-08", ""),
    noise_log().replace("xm_copy.nsg13_hv_nmos = ", "xm_copy.nsg13_hv_nmos = x"),
    "",
])
def test_noise_log_missing_or_garbled_fails(log):
    with pytest.raises((BenchError, ValueError)):
        bench.parse_noise(log, bench.NOISE_PROBES, (1e6, 250e6))


def test_ring_noise_counts_each_source_once():
    noise, _ = bench.parse_noise(noise_log(), bench.NOISE_PROBES, (1e6, 250e6))
    # outputs and tails with steady responses of unequal size
    response = np.zeros((9, 64))
    response[:6] = 2e12
    response[6:] = -3e12
    rates, shares = bench.ring_noise(response, noise, (1e6, 250e6))
    load = 16e-24 + 1e-28 + 10e-24
    assert rates["load"] == pytest.approx(6 * 4e24 * load)
    # the pair's collector noise acts through output less tail, 5e12 rad/C
    assert rates["pair"] == pytest.approx(6 * 25e24 * 36e-24)
    assert rates["tail"] == pytest.approx(3 * 9e24 * (50e-24 + 1e-26))
    # the bias chain arrives coherent at the ring probe; stage devices there are left out
    assert rates["bias"] == pytest.approx(25.0 + 144.0)
    assert shares["bias"] == pytest.approx(16.0 / 169.0)
    assert shares["tail"] == pytest.approx(25e-24 / (50e-24 + 1e-26))


def test_ring_noise_uses_the_carrier_density_for_the_varying_part():
    noise, _ = bench.parse_noise(noise_log(), bench.NOISE_PROBES,
                                 (1e6, 250e6))
    response = np.zeros((9, 64))
    response[0] = 1e12 * np.sin(2 * np.pi * np.arange(64) / 64)
    rates, _ = bench.ring_noise(response, noise, (1e6, 250e6))
    # only a_p varies: half its square times the density near the carrier, once for the
    # load and once for the pair device, whose tail response is zero here
    assert rates["load"] == pytest.approx(0.5e24 * (16e-24 + 1e-28 + 10e-24))
    assert rates["pair"] == pytest.approx(0.5e24 * 36e-24)


def test_noise_from_a_missing_device_fails():
    devices = {name: value for name, value in STAGE_DEVICES.items() if "xq_load_p" not in name}
    log = noise_log().replace(noise_run("probe_out", 1e6, STAGE_DEVICES),
                              noise_run("probe_out", 1e6, devices))
    noise, _ = bench.parse_noise(log, bench.NOISE_PROBES, (1e6, 250e6))
    with pytest.raises(BenchError):
        bench.ring_noise(np.ones((9, 64)), noise, (1e6, 250e6))


# WHOLE-CIRCUIT RECORD

def write_record(path, frequencies, ramp=0.0, stop=None):
    step = 5e-12
    end = decks.SCHEDULE[-1][3] if stop is None else stop
    time = np.arange(0, end, step)
    rate = np.full_like(time, frequencies[0])
    for (code, start, _, _), frequency in zip(decks.SCHEDULE, frequencies):
        rate[time >= start] = frequency
    window = (time >= decks.SCHEDULE[2][2]) & (time <= decks.SCHEDULE[2][3])
    rate[window] *= 1 + ramp * (time[window] - decks.SCHEDULE[2][2]) / 60e-9
    phase = 2 * np.pi * np.cumsum(rate) * step
    with open(path, "w") as handle:
        handle.write("time oa\n")
        for t, value in zip(time[::2], 0.1 * np.sin(phase[::2])):
            handle.write(f"{t:.12e} {value:.9e}\n")


FREQUENCIES = (110e6, 215e6, 320e6, 415e6, 505e6)


def test_transistor_frequencies_known(tmp_path):
    path = tmp_path / "top.txt"
    write_record(path, FREQUENCIES)
    result = bench.transistor_frequencies(str(path))
    for code, expected in zip(bench.CODES, FREQUENCIES):
        assert result[code] == pytest.approx(expected, rel=2e-4)


def test_unsettled_window_fails(tmp_path):
    path = tmp_path / "top.txt"
    write_record(path, FREQUENCIES, ramp=0.02)
    with pytest.raises(MeasurementError, match="not settled"):
        bench.transistor_frequencies(str(path))


def test_short_record_fails(tmp_path):
    path = tmp_path / "top.txt"
    write_record(path, FREQUENCIES, stop=1.0e-6)
    with pytest.raises(MeasurementError):
        bench.transistor_frequencies(str(path))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "top.txt"
    path.write_text("time oa\n0 0.1\n1e-9 x\n")
    with pytest.raises(MeasurementError):
        bench.transistor_frequencies(str(path))


@pytest.mark.parametrize("model_hz, worst_code", [
    ({0: 103e6, 255: 500e6}, 0),
    ({0: 100e6, 255: 490e6}, 255),
])
def test_worst_error_in_either_order(model_hz, worst_code):
    error, code = bench.worst_error(model_hz, {0: 100e6, 255: 500e6})
    assert code == worst_code
    assert error == pytest.approx(3.0 if worst_code == 0 else 2.0)


# DECKS

CORE = """.subckt bp_core vdda vss idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n
xref vdda vss idac icas nbias pbias kbias bp_ref
xstage_a vdda vss nbias icas pbias c_p c_n a_p a_n bp_stage
xc_a_p a_p vdda cap_cmim w=39.9u l=39.9u    ; stage capacitor
xm_hold a_p en_hv a_n vdda sg13_hv_pmos w=20u l=0.45u ng=4
xm_kick a_p kick_hv kick_a_p vss sg13_hv_nmos w=5u l=0.45u ng=1
xm_mirror kick_a_p kbias vss vss sg13_hv_nmos w=20u l=1u ng=2
xm_hold_b b_p vdda b_n vdda sg13_hv_pmos w=20u l=0.45u ng=4
.ends bp_core
"""


def test_phase_a_devices_renamed_for_a_slice():
    lines = decks.phase_a_devices(CORE, 3).splitlines()
    assert lines == [
        "xc_a_p_s3 out_p3 vdda cap_cmim w=39.9u l=39.9u",
        "xm_hold_s3 out_p3 vdda out_n3 vdda sg13_hv_pmos w=20u l=0.45u ng=4",
        "xm_kick_s3 out_p3 vss kick_a_p3 vss sg13_hv_nmos w=5u l=0.45u ng=1",
        "xm_mirror_s3 kick_a_p3 kbias3 vss vss sg13_hv_nmos w=20u l=1u ng=2",
    ]


def test_noise_deck_weighs_each_held_port_with_its_node():
    weights = [10.0 * (node + 1) for node in range(9)]
    deck = decks.noise_deck("header.spice", "cells.spice", 74, 2.5, 1.8, weights, (1e6, 250e6))
    ring = re.search(r"^bprobe_ring probe_ring 0 v=(.*)$", deck, re.MULTILINE).group(1)
    terms = dict((probe, float(weight)) for weight, probe in
                 re.findall(r"\(([-0-9.e+]+)\)\*i\((\w+)\)", ring))
    assert terms == {"vout_p0": 10, "vout_n0": 20, "vout_p1": 30, "vout_n1": 40, "vout_p2": 50,
                     "vout_n2": 60, "vtail0": 70, "vtail1": 80, "vtail2": 90}
    # code 74 on the DAC's pins, bits 6, 3 and 1
    levels = {int(bit): level for bit, level in re.findall(r"^vc(\d) code\d vss (\S+)$", deck,
                                                            re.MULTILINE)}
    assert [bit for bit, level in levels.items() if level == "{vddd}"] == [6, 3, 1]
    assert "vtail2 xstage2.tail 0 1.8" in deck
    with pytest.raises(ValueError):
        decks.noise_deck("header.spice", "cells.spice", 74, 2.5, 1.8, weights[:6], (1e6, 250e6))


def test_code_bits_follow_the_schedule():
    deck = decks.top_deck("header.spice", "cells.spice", "bp_top.spice")
    for code, _, start, _ in decks.SCHEDULE:
        applied = 0
        for bit in range(8):
            points = re.search(rf"vcode{bit} \S+ 0 pwl\(([^)]*)\)", deck).group(1).split()
            times = [float(value) for value in points[0::2]]
            levels = [0 if value == "0" else 1 for value in points[1::2]]
            applied += levels[max(i for i, t in enumerate(times) if t <= start)] << bit
        assert applied == code


# NGSPICE RUNS

def fake_ngspice(directory, text):
    path = directory / "ngspice"
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("output, status", [
    ("echo 'Using KLU as Direct Linear Solver'; echo 'Error: no such vector'", 0),
    ("echo 'Using KLU as Direct Linear Solver'", 1),
    ("echo 'Using SPARSE 1.3 as Direct Linear Solver'", 0),
    ("echo 'doAnalyses: TRAN:  Timestep too small'", 0),
])
def test_failed_or_wrong_solver_run_fails(tmp_path, monkeypatch, output, status):
    fake_ngspice(tmp_path, f"{output}\nexit {status}\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(BenchError):
        bench.run_ngspice(str(tmp_path), "deck", "* deck\n.end\n", "KLU")


def test_clean_run_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'Using SPARSE 1.3 as Direct Linear Solver'\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    assert "SPARSE" in bench.run_ngspice(str(tmp_path), "deck", "* deck\n.end\n", "SPARSE")


def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
