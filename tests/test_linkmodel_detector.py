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


# The swing as a real number

@pytest.mark.parametrize("mean, low_share", [(2.25, 0.75), (2.75, 0.25)])
def test_quarter_duty_mixes_the_two_codes(model, mean, low_share):
    print(f"mean swing {mean}: the band powers are {low_share:.2f} of code 2's and {1 - low_share:.2f} of code 3's")
    low = model.band_powers(12, 2)
    high = model.band_powers(12, 3)
    mixed = model.band_powers(12, mean)
    for at_low, at_high, power in zip(low, high, mixed):
        assert power == pytest.approx(low_share * at_low + (1 - low_share) * at_high, rel=1e-12)
    assert mixed[1] != pytest.approx(low[1], rel=1e-6)


def test_whole_code_mean_is_that_code(model):
    print("a mean on a whole code gives that code's powers, code 7 included")
    assert model.band_powers(12, 7.0) == pytest.approx(model.band_powers(12, 7), rel=1e-12)
    assert detector.swing_mix(7.0) == (6, 7, 1.0)
    assert detector.swing_mix(0.0) == (0, 1, 0.0)


@pytest.mark.parametrize("mean", [-0.25, 7.25, float("nan")])
def test_mean_outside_the_codes_fails(model, mean):
    print(f"mean swing {mean} is refused")
    with pytest.raises(ValueError, match="outside swing codes 0 to 7"):
        model.band_powers(12, mean)
    with pytest.raises(ValueError, match="outside swing codes 0 to 7"):
        model.detector(12, mean, False)


def test_balance_swing_on_quarter_codes(model):
    print("the low-pass balance is searched on quarter codes")
    code, swing = model.balance_codes(None)
    assert swing * 4 == int(swing * 4)
    assert 0.25 <= swing <= 6.75
    below, above = model.band_powers(code, swing - 0.25), model.band_powers(code, swing + 0.25)
    assert below[2] - below[3] > 0 > above[2] - above[3]
