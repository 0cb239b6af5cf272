# Spectral-balance detector

import math

import numpy as np
import pytest

from linkmodel import detector
from linkmodel.lane import LaneModel
from linkmodel.constants import frequency_grid
from linkmodel.params import nominal_params


def test_square_law_of_a_filtered_sine():
    print("rectifier output of a 2 GHz sine through a 1 GHz high-pass")
    freq = frequency_grid()
    band = (1j * freq / 1e9) / (1 + 1j * freq / 1e9)
    amplitude = 0.1
    step = 1e-12
    t = np.arange(5000) * step
    sine = amplitude * np.sin(2 * np.pi * 2e9 * t)
    power = detector.filtered_power(sine, step, freq, band)
    gain = abs(band[np.argmin(np.abs(freq - 2e9))]) ** 2
    assert power == pytest.approx(gain * amplitude ** 2 / 2, rel=1e-3)
    assert detector.rectify(power, 2.0) == pytest.approx(2.0 * 0.8 * 0.005, rel=1e-3)


def test_two_phase_sense_and_offset():
    print("two-phase decision: sign, swap and residual offset")
    long = 20.0
    assert detector.two_phase(1e-3, 0.0, long, 1.0, 0.0)[0] == 1
    assert detector.two_phase(-1e-3, 0.0, long, 1.0, 0.0)[0] == 0
    # the change is twice the difference, so an offset just under that does not flip it
    assert detector.two_phase(1e-3, 0.0, long, 1.0, -1.9e-3)[0] == 1
    assert detector.two_phase(1e-3, 0.0, long, 1.0, -2.1e-3)[0] == 0


def test_settling_error_of_a_short_phase():
    print("settling error after one time constant")
    decision, state = detector.two_phase(1.0, 0.0, 1.0, 1.0, 0.0)
    az = 1 - math.exp(-1)
    swapped = -1 + (az + 1) * math.exp(-1)
    assert state == pytest.approx(swapped)
    # a start far on the other side wins over a small difference
    assert detector.two_phase(0.01, -5.0, 1.0, 1.0, 0.0)[0] == 0


@pytest.fixture(scope="module")
def model():
    return LaneModel(nominal_params())


def test_detector_sense_against_the_code(model):
    print("high-pass decision at codes 0 and 31, both start phases")
    for _ in range(3):
        assert model.detector(31, 4, False)[0] == 1
    for _ in range(3):
        assert model.detector(0, 4, False)[0] == 0
    for _ in range(3):
        assert model.detector(31, 4, True)[0] == 0
    for _ in range(3):
        assert model.detector(0, 4, True)[0] == 1


def test_low_pass_decision_against_the_swing(model):
    print("low-pass decision at swing codes 0 and 7")
    code, swing = model.balance_codes(None)
    ctle_hp, limiter_hp, ctle_lp, limiter_lp = model.band_powers(code, 0)
    assert ctle_lp > limiter_lp
    for _ in range(3):
        assert model.detector(code, 0, False)[1] == 1
    for _ in range(3):
        assert model.detector(code, 7, False)[1] == 0
    for _ in range(3):
        assert model.detector(code, 7, True)[1] == 1


def test_dead_input_decides_on_the_offsets():
    print("dead transmitter: decisions follow the residual offsets")
    params = nominal_params()
    params.detector_offset_hp = 1e-3
    params.detector_offset_lp = -1e-3
    model = LaneModel(params, pattern="dead")
    assert model.detector(10, 3, False) == (1, 0)
    assert model.detector(10, 3, True) == (1, 0)


def test_balance_sits_near_the_best_code(model):
    print("balance against best-eye code at 14.2 dB")
    code, swing = model.balance_codes(None)
    assert abs(code - model.best_code()) <= 2
    assert 0 < swing < 7
