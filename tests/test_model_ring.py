import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(1, os.path.join(ROOT, "scripts"))

import ring_model as model  # noqa: E402
from ring_model import ModelError  # noqa: E402

CONDUCTANCE = 1e-3      # 1 kOhm loads
CAPACITANCE = 1e-12
TAIL_CAPACITANCE = 20e-15
BALANCE = 100e-6


def linear_stage(gain=2.0, capacitance=CAPACITANCE, sign=1.0, limit=None):
    """A stage whose pair is a linear transconductor of gain times the load conductance,
    with a stiff tail sink, so that each stage is gain / (1 + s R C). With a limit in V the
    transconductor saturates as limit * tanh(x / limit)."""
    x = np.round(np.arange(-0.30, 0.0801, 0.01), 6)
    u = np.round(np.arange(-0.10, 0.0801, 0.005), 6)
    tail_v = np.round(np.arange(-0.10, 0.1001, 0.01), 6)
    transconductance = sign * gain * CONDUCTANCE
    drive = x if limit is None else limit * np.tanh(x / limit)
    collector = BALANCE + transconductance * drive[:, None] + 0 * u[None, :]
    load = BALANCE + CONDUCTANCE * u
    caps = np.zeros((3, 5, 5))
    caps[:, 2, 2] = capacitance
    caps[:, 3, 3] = capacitance
    caps[:, 4, 4] = TAIL_CAPACITANCE
    return model.Stage(current=BALANCE, x=x, u=u, load_p=load, load_n=load.copy(),
                       collector_p=collector, collector_n=collector.copy(),
                       base_p=np.zeros_like(collector), base_n=np.zeros_like(collector),
                       tail_v=tail_v, tail_sink=2 * BALANCE + 0.1 * tail_v,
                       cap_x=np.array([-0.30, 0.0, 0.08]), caps=caps)


def linear_frequency(capacitance=CAPACITANCE):
    return math.sqrt(3) * CONDUCTANCE / (2 * math.pi * capacitance)


# RING FREQUENCY

def test_linear_ring_at_gain_two_runs_at_closed_form():
    ring = model.Ring(linear_stage(), np.zeros((9, 9)))
    cycle = model.limit_cycle(ring, 0.8 * linear_frequency(), model.start_state(0.02))
    assert cycle.frequency == pytest.approx(linear_frequency(), rel=2e-4)
    assert cycle.amplitude == pytest.approx(0.04, rel=0.05)


def test_doubled_capacitance_halves_the_frequency():
    ring = model.Ring(linear_stage(capacitance=2 * CAPACITANCE), np.zeros((9, 9)))
    cycle = model.limit_cycle(ring, linear_frequency(), model.start_state(0.02))
    assert cycle.frequency == pytest.approx(linear_frequency() / 2, rel=2e-4)


def test_wiring_to_ground_adds_to_the_stage_capacitance():
    wiring = np.zeros((9, 9))
    for node in range(6):
        wiring[node, node] = CAPACITANCE
    ring = model.Ring(linear_stage(), wiring)
    cycle = model.limit_cycle(ring, linear_frequency(), model.start_state(0.02))
    assert cycle.frequency == pytest.approx(linear_frequency() / 2, rel=2e-4)


def test_gain_below_two_dies_away():
    ring = model.Ring(linear_stage(gain=1.6), np.zeros((9, 9)))
    with pytest.raises(ModelError, match="does not oscillate"):
        model.limit_cycle(ring, linear_frequency(), model.start_state(0.02))


def test_non_inverting_stages_latch():
    ring = model.Ring(linear_stage(sign=-1.0), np.zeros((9, 9)))
    with pytest.raises(ModelError):
        model.limit_cycle(ring, linear_frequency(), model.start_state(0.02))


def test_symmetric_ring_has_no_phase_error():
    ring = model.Ring(linear_stage(), np.zeros((9, 9)))
    cycle = model.limit_cycle(ring, linear_frequency(), model.start_state(0.02))
    error, spacings = model.phase_spacing_error(ring, cycle)
    assert error < 1e-3
    assert spacings == pytest.approx([120, 120, 120], abs=1e-3)


def test_extra_capacitance_on_one_phase_moves_the_spacing():
    wiring = np.zeros((9, 9))
    wiring[4, 4] = wiring[5, 5] = 0.05 * CAPACITANCE
    ring = model.Ring(linear_stage(gain=2.5, limit=0.02), wiring)
    cycle = model.limit_cycle(ring, linear_frequency(), model.start_state(0.02))
    error, _ = model.phase_spacing_error(ring, cycle)
    assert 0.3 < error < 3


def test_state_outside_the_tables_fails():
    ring = model.Ring(linear_stage(), np.zeros((9, 9)))
    with pytest.raises(ModelError, match="left the"):
        model.limit_cycle(ring, linear_frequency(), model.start_state(0.2))


# CLOSED FORM AND WIRING

def test_closed_form_known_value():
    # sqrt(3) * 100 uA / (4 pi * 25.865 mV * 1 pF)
    assert model.closed_form_hz(100e-6, 1e-12, 27) == pytest.approx(532.9e6, rel=1e-3)


NETLIST = """* test core
.subckt bp_core vdda vss idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n
X1 a_p vdda cap_cmim l=39.9u w=39.9u
Cw0 a_p a_n 20f
Cw1 a_p vdda 1e-13
Cw2 c_n xstage_a_tail 5f
Cw3 xstage_b_tail vss 70f
.ends bp_core
"""


def test_core_wiring_known_matrix():
    wiring = model.core_wiring(NETLIST)
    assert wiring[0, 0] == pytest.approx(120e-15)
    assert wiring[1, 1] == pytest.approx(20e-15)
    assert wiring[0, 1] == wiring[1, 0] == pytest.approx(-20e-15)
    assert wiring[5, 6] == pytest.approx(-5e-15)
    assert wiring[7, 7] == pytest.approx(70e-15)
    assert wiring[2, 2] == 0


def test_core_wiring_without_the_core_fails():
    with pytest.raises(ModelError):
        model.core_wiring(NETLIST.replace("bp_core", "bp_other"))
    with pytest.raises(ModelError):
        model.core_wiring(NETLIST.replace(".ends bp_core", ""))
    with pytest.raises(ValueError):
        model.core_wiring(NETLIST.replace("20f", "twenty"))


# PHASE NOISE

def test_phase_noise_of_a_known_response():
    # a response of 1e12 rad/C peak, sinusoidal, with 1e-23 A^2/Hz
    response = 1e12 * np.sin(2 * np.pi * np.arange(256) / 256)
    expected = 10 * math.log10(0.5e24 * 1e-23 / (2 * (2 * math.pi * 1e6) ** 2))
    rate = model.isf_rate(response, 0, 1e-23)
    assert model.dbc_hz(rate, 1e6) == pytest.approx(expected, abs=1e-6)
    # noise near the offset acts only through the mean of the response
    rate = model.isf_rate(response + 1e12, 1e-23, 0)
    assert model.dbc_hz(rate, 1e6) == \
        pytest.approx(10 * math.log10(1e24 * 1e-23 / (2 * (2 * math.pi * 1e6) ** 2)), abs=1e-6)
    assert model.isf_rate(response + 1e12, 1e-23, 2e-23) == \
        pytest.approx(1e24 * 1e-23 + 0.5e24 * 2e-23)
