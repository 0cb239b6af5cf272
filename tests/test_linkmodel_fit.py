# Fits from block simulations

import numpy as np
import pytest
from scipy import signal

from linkmodel import clock, fit
from linkmodel.constants import PERIOD, frequency_grid
from measure.bits import prbs7

UI = 1 / 12e9


def test_clock_delay_fit_at_known_codes():
    print("clock delay fit through measured codes")
    ideal = clock.ideal_delays()
    codes = np.arange(0, 128, 16)
    fixed = 70e-12
    delays = np.mod(fixed + ideal[codes], PERIOD)
    assert np.allclose(fit.clock_delay_fit(codes, delays), np.mod(fixed + ideal, PERIOD), atol=1e-16)

    # A residual of +4 ps at code 16 and 0 ps elsewhere: half of it at code 24, none at code 40
    bent = delays.copy()
    bent[1] = (bent[1] + 4e-12) % PERIOD
    result = fit.clock_delay_fit(codes, bent)
    assert result[16] == pytest.approx((fixed + ideal[16] + 4e-12) % PERIOD, abs=1e-16)
    assert result[24] == pytest.approx((fixed + ideal[24] + 2e-12) % PERIOD, abs=1e-16)
    assert result[40] == pytest.approx((fixed + ideal[40]) % PERIOD, abs=1e-16)


def test_clock_delay_fit_across_the_wrap():
    print("clock delay fit with measured codes that do not start at 0")
    ideal = clock.ideal_delays()
    codes = np.array([8, 40, 72, 104])
    fixed = 150e-12
    result = fit.clock_delay_fit(codes, np.mod(fixed + ideal[codes], PERIOD))
    assert np.allclose(result, np.mod(fixed + ideal, PERIOD), atol=1e-16)


@pytest.mark.parametrize("codes, delays", [([0, 16, 16], [1e-12, 2e-12, 3e-12]), ([0, 200], [1e-12, 2e-12]),
                                           ([0, 16], [1e-12, float("nan")]), ([0, 16, 32], [1e-12, 2e-12])])
def test_clock_delay_fit_rejects_garbled_input(codes, delays):
    with pytest.raises(fit.FitError):
        fit.clock_delay_fit(codes, delays)


def test_limiter_fit_single_pole():
    print("limiter gain and pole from an AC response")
    freq = frequency_grid()
    gain, pole = fit.limiter_fit(freq, 6.0 / (1 + 1j * freq / 11e9))
    assert gain == pytest.approx(6.0, rel=1e-3)
    assert pole == pytest.approx(11e9, rel=2e-3)


def test_limiter_fit_rejects_garbled_input():
    freq = frequency_grid()
    with pytest.raises(fit.FitError):
        fit.limiter_fit(freq[::-1], np.ones(freq.size))
    with pytest.raises(fit.FitError):
        fit.limiter_fit(freq, np.ones(freq.size))
    with pytest.raises(fit.FitError):
        fit.limiter_fit(freq, np.ones(10))


def peaking_filter(zero=2e9, pole=8e9):
    freq = frequency_grid()
    response = 0.6 * (1 + 1j * freq / zero) / (1 + 1j * freq / pole)
    system = signal.lti([0.6 / (2 * np.pi * zero), 0.6], [1 / (2 * np.pi * pole), 1])
    return freq, response, system


def prbs7_record(periods=3, step=0.25e-12):
    bits = np.tile(prbs7(127), periods)
    t = np.arange(0, bits.size * UI, step)
    # ramps between bit centres, smooth enough for 32 samples a UI
    pad = 0.3 * np.interp(t, (np.arange(bits.size) + 0.5) * UI, 2.0 * bits - 1)
    return t, pad


def test_period_response_recovers_a_known_filter_at_the_lines():
    print("response of a peaking filter at PRBS7's lines up to 8 GHz")
    freq, response, system = peaking_filter()
    t, pad = prbs7_record()
    _, out, _ = signal.lsim(system, pad, t)
    lines, measured = fit.period_response(t, pad, 0.8 * out, 127 * UI, 127, UI)
    assert lines[0] == pytest.approx(12e9 / 127) and lines[-1] <= fit.LINE_TOP
    expected = 0.8 * np.interp(lines, freq, response.real) + 0.8j * np.interp(lines, freq, response.imag)
    assert np.max(np.abs(measured / expected - 1)) < 0.02


def test_period_response_refuses_garbled_input():
    t, pad = prbs7_record()
    with pytest.raises(fit.FitError, match="not the period"):
        fit.period_response(t, pad, pad, 2.5 * 127 * UI, 127, UI)
    with pytest.raises(fit.FitError, match="too little to divide by"):
        fit.period_response(t, np.sin(2 * np.pi * 12e9 / 127 * t), pad, 0.0, 127, UI)
    bad = pad.copy()
    bad[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.period_response(t, bad, pad, 0.0, 127, UI)
    with pytest.raises(fit.FitError):
        fit.period_response(t[::-1], pad, pad, 0.0, 127, UI)
    with pytest.raises(fit.FitError):
        fit.period_response(t, pad, pad[:-1], 0.0, 127, UI)


def test_large_signal_ratios_run_straight_in_code_between_measured_codes():
    print("ratio of 0.9 at code 0 and 0.7 at code 31, with 0.5 at code 15")
    freq = frequency_grid()
    ctle = np.ones((32, freq.size), dtype=complex)
    lines = np.array([1e8, 1e9, 8e9])
    responses = np.array([[0.9] * 3, [0.5] * 3, [0.7] * 3], dtype=complex)
    ratios = fit.large_signal_ratios(freq, ctle, [0, 15, 31], lines, responses, 32)
    assert ratios.shape == (32, 3)
    assert np.allclose(ratios[[0, 15, 31]], responses)
    assert abs(ratios[7, 0]) == pytest.approx(np.exp(np.log(0.9) + 7 / 15 * np.log(0.5 / 0.9)))
    with pytest.raises(fit.FitError, match="must rise from 0 to 31"):
        fit.large_signal_ratios(freq, ctle, [0, 15], lines, responses[:2], 32)
    with pytest.raises(fit.FitError, match="shape"):
        fit.large_signal_ratios(freq, ctle, [0, 15, 31], lines, responses[:, :2], 32)


def test_sampler_fits():
    print("sampler offset and aperture")
    levels = np.linspace(-5e-3, 5e-3, 21)
    decisions = (levels + 1.2e-3 > 0).astype(int)
    assert fit.sampler_offset_fit(levels, decisions) == pytest.approx(1.25e-3, abs=1e-12)
    assert fit.sampler_offset_fit(levels[::-1], decisions[::-1]) == pytest.approx(1.25e-3, abs=1e-12)
    delays = np.linspace(-20e-12, 20e-12, 81)
    width = 3e-12
    thresholds = 1e-3 / np.exp(-0.5 * (delays / width) ** 2)
    assert fit.sampler_aperture_fit(delays, thresholds) == pytest.approx(width, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.sampler_offset_fit(levels, np.ones(levels.size))
    with pytest.raises(fit.FitError):
        fit.sampler_aperture_fit(delays, -thresholds)


def test_rectifier_fits():
    print("rectifier gain and time constant")
    mean_squares = np.array([0.0, 1e-3, 2e-3, 4e-3])
    assert fit.rectifier_fit(mean_squares, 0.35 + 2.5 * mean_squares) == pytest.approx(2.5)
    t = np.linspace(0, 500e-9, 5001)
    assert fit.rectifier_tau_fit(t, 0.3 + 0.02 * (1 - np.exp(-t / 60e-9))) == pytest.approx(60e-9, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.rectifier_fit(mean_squares, -mean_squares)


@pytest.mark.parametrize("values, expected", [([2e-3, -5e-3], -5e-3), ([-5e-3, 2e-3], -5e-3),
                                              ([5e-3, -2e-3], 5e-3), ([-2e-3, 5e-3], 5e-3)])
def test_worst_offset_in_both_orders(values, expected):
    assert fit.worst_offset(values) == expected


def test_worst_offset_rejects_garbled_input():
    with pytest.raises(fit.FitError):
        fit.worst_offset([])
    with pytest.raises(fit.FitError):
        fit.worst_offset([1e-3, float("nan")])
