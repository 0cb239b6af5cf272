# Link model channel and pulse

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from linkmodel import channel
from linkmodel.params import TX_EDGE, UI, frequency_grid, nominal_params

ROOT = Path(__file__).resolve().parent.parent


def load_lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ramp_response(t, tau):
    # Single pole driven by a unit ramp starting at t = 0
    t = np.asarray(t)
    return np.where(t > 0, t - tau * (1 - np.exp(-np.maximum(t, 0) / tau)), 0.0)


def test_single_pole_pulse_matches_closed_form():
    print("single-pole channel against its closed form")
    freq = frequency_grid()
    tau = 1 / (2 * np.pi * 5e9)
    t, pulse = channel.pulse_response(freq, 1 / (1 + 2j * np.pi * freq * tau), 0.8)

    # Trapezoid of four ramps through the pole, less the level the missing DC term takes out
    edge = TX_EDGE
    expected = 0.8 / edge * (ramp_response(t + edge / 2, tau) - ramp_response(t - edge / 2, tau)
                             - ramp_response(t - UI + edge / 2, tau) + ramp_response(t - UI - edge / 2, tau))
    expected -= 0.8 * UI / (t[-1] + t[1])
    window = t < 2e-9
    assert np.max(np.abs(pulse[window] - expected[window])) < 2e-3 * 0.8
    peak = t[np.argmax(pulse)]
    assert UI - edge < peak < UI + edge


def test_pulse_and_eye_match_the_lane_bench():
    print("pulse response and pulse eye against benches/lane.py")
    lane = load_lane_bench()
    params = nominal_params()
    response = params.pad14 * params.ctle[12]
    t, pulse = channel.pulse_response(params.freq, response, params.tx_emf)
    t_bench, pulse_bench = lane.pulse_response(params.freq, response)
    assert np.array_equal(t, t_bench)
    assert np.allclose(pulse, pulse_bench, rtol=0, atol=1e-12)
    assert channel.pulse_eye(t, pulse) == lane.pulse_eye(t_bench, pulse_bench)


def test_step_is_the_running_sum_of_pulses():
    print("step response as a sum of pulses")
    freq = frequency_grid()
    response = np.exp(-2j * np.pi * freq * 1e-9)
    t, step = channel.step_response(freq, response, 0.8)
    late = np.argmin(np.abs(t - 3e-9))
    early = np.argmin(np.abs(t - 0.5e-9))
    assert step[late] - step[early] == pytest.approx(0.8, abs=0.01)


def test_coax_loss_and_delay():
    print("nominal coax loss at 6 GHz and flight time")
    freq = frequency_grid()
    for loss in (4.0, 14.2, 19.0):
        response = channel.coax(freq, loss)
        at = np.interp(6e9, freq, np.abs(response))
        assert -20 * np.log10(at) == pytest.approx(loss, abs=0.01)
    t, pulse = channel.pulse_response(freq, channel.nominal_pad(freq, 14.2), 0.8)
    assert 4.6e-9 < t[np.argmax(pulse)] < 4.9e-9
