import math
import os
import sys

import numpy as np
import pytest
from scipy.integrate import solve_ivp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import ring_model as model  # noqa: E402
from test_model_ring import linear_frequency, linear_stage  # noqa: E402

SETTLE_PERIODS = 8


@pytest.fixture(scope="module")
def ring_and_response():
    # A cascoded tail, as in bp_stage: the fixed-step adjoint integration needs the tail's
    # time constant to stay above a fraction of its step.
    stage = linear_stage(gain=2.5, limit=0.02)
    stage.tail_sink = stage.tail_sink[10] + 1e-5 * stage.tail_v
    stage.caps[:, 4, 4] = 100e-15
    ring = model.Ring(stage, np.zeros((9, 9)))
    cycle = model.limit_cycle(ring, linear_frequency(), model.start_state(0.02))
    times, response = model.phase_response(ring, cycle)
    return ring, cycle, times, response


def last_crossing(ring, state, start, stop):
    """Time of the last rising crossing of stage A's difference before stop."""
    solution = solve_ivp(ring.derivative, (start, stop), state, method="Radau", rtol=1e-8,
                         atol=1e-12, jac=ring.jacobian, dense_output=True)
    assert solution.success
    times = np.linspace(start, stop, 4001)
    states = solution.sol(times)
    edges = model.rising_crossings(times, states[0] - states[1])
    # refine on the dense output
    edge = edges[-1]
    for _ in range(4):
        value = solution.sol(edge)
        slope = ring.derivative(edge, value)
        edge -= (value[0] - value[1]) / (slope[0] - slope[1])
    return edge


def injected_shift(ring, cycle, node, time, charge):
    """Phase shift in radians after a charge lands on one node at the given time of the
    cycle, from integrating the ring with and without it."""
    period = 1 / cycle.frequency
    solution = solve_ivp(ring.derivative, (0, time), cycle.state, method="Radau", rtol=1e-8,
                         atol=1e-12, jac=ring.jacobian) if time > 0 else None
    state = cycle.state if solution is None else solution.y[:, -1]
    kick = np.linalg.solve(ring.capacitance(state), np.eye(9)[node] * charge)
    stop = time + (SETTLE_PERIODS + 0.5) * period
    plain = last_crossing(ring, state, time, stop)
    pushed = last_crossing(ring, state + kick, time, stop)
    return 2 * math.pi * (plain - pushed) / period


# Samples where the response of a_p is about -0.49 and +0.49 of its peak, and b_n -0.79.
@pytest.mark.parametrize("node, sample", [(0, 100), (0, 400), (3, 250)])
def test_phase_response_matches_direct_injection(ring_and_response, node, sample):
    ring, cycle, times, response = ring_and_response
    peak = np.max(np.abs(response[node]))
    charge = 0.01 / peak    # at most 0.01 rad, well inside the linear range
    expected = response[node, sample] * charge
    shift = injected_shift(ring, cycle, node, times[sample], charge)
    assert abs(expected) > 0.4 * peak * charge
    assert shift == pytest.approx(expected, abs=0.01 * peak * charge)

