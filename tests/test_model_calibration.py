import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(1, os.path.join(ROOT, "scripts"))

import ring_model as model  # noqa: E402
from ring_model import ModelError  # noqa: E402

LSB = 1e-6


def dac(bit_errors=None):
    bits = LSB * 2.0 ** np.arange(8)
    for bit, error in (bit_errors or {}).items():
        bits[bit] += error * LSB
    return model.Dac(64 * LSB, bits)


# DAC

def test_ideal_dac_currents():
    ideal = dac()
    assert ideal.current(0) == pytest.approx(64e-6)
    assert ideal.current(115) == pytest.approx(179e-6)
    assert ideal.lsb() == pytest.approx(LSB)
    assert np.max(np.abs(ideal.step_errors())) < 1e-9


def test_short_msb_gives_a_known_step_error():
    # bit 7 one LSB short: the 127 to 128 step is zero
    short = dac({7: -1.0})
    code, error = short.worst_step()
    assert code == 128
    assert error == pytest.approx(0 / (254 / 255) - 1, abs=1e-9)


@pytest.mark.parametrize("errors, worst_code, worst_error", [
    ({7: 2.0}, 128, 3 / (257 / 255) - 1),
    ({7: -2.0}, 128, -1 / (253 / 255) - 1),
    # bit 4 long: the steps into 16 are 2.5 LSB, but those into 32, 64, 96 ... fall 0.5 LSB
    ({4: 1.5}, {32, 64, 96, 128, 160, 192, 224}, -0.5 / (256.5 / 255) - 1),
])
def test_worst_step_is_the_largest_of_either_sign(errors, worst_code, worst_error):
    code, error = dac(errors).worst_step()
    assert code in (worst_code if isinstance(worst_code, set) else {worst_code})
    assert error == pytest.approx(worst_error, abs=1e-9)


def test_code_outside_the_dac_fails():
    with pytest.raises(ModelError):
        dac().current(256)


# COUNTER AND SEARCH

def test_count_of_a_known_frequency():
    assert model.count(250e6, 16, 0.0) == 80
    assert model.count(250e6, 16, 0.99) == 80
    # 251.25 MHz holds 80.4 periods in the window
    assert model.count(251.25e6, 16, 0.5) == 80
    assert model.count(251.25e6, 16, 0.7) == 81
    assert model.count(125e6, 16, 0.0) == 40


def linear_curve():
    return 100e6 + 1e6 * np.arange(256)


def test_search_on_a_linear_curve():
    # code 150 gives exactly 250 MHz and 80 counts; up to 253.1 MHz can still count 80
    assert model.search_outcomes(linear_curve(), 16) == [150, 151, 152, 153]
    error, codes = model.calibration_error(linear_curve(), 16)
    assert error == pytest.approx(100 * 3 / 250)
    assert model.search_outcomes(linear_curve(), 256) == [150]
    assert model.calibration_error(linear_curve(), 256)[0] == pytest.approx(0, abs=1e-12)


def test_search_follows_a_slower_ring():
    curve = 0.5 * linear_curve()    # 250 MHz at code 400, out of range
    assert model.search_outcomes(curve, 256) == [255]


def test_calibration_needs_every_code():
    with pytest.raises(ModelError):
        model.calibration_error(linear_curve()[:200], 16)


# CODE CURVE

def test_code_curve_through_a_power_law():
    ideal = dac()
    currents = np.array([64, 128, 192, 256, 319]) * LSB
    frequencies = 2e12 * currents ** 0.9
    curve = model.code_curve(ideal, currents, frequencies)
    expected = 2e12 * ideal.current(np.arange(256)) ** 0.9
    assert np.max(np.abs(curve / expected - 1)) < 1e-9


def test_code_curve_refuses_codes_outside_the_currents():
    currents = np.array([70, 128, 192, 256, 319]) * LSB
    with pytest.raises(ModelError):
        model.code_curve(dac(), currents, currents * 1e12)


def test_code_curve_refuses_a_current_given_twice():
    currents = np.array([64, 128, 128, 192, 256, 319]) * LSB
    with pytest.raises(ModelError, match="equal"):
        model.code_curve(dac(), currents, currents * 1e12)
