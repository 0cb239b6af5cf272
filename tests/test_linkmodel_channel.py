# Link model channel and pulse

import numpy as np
import pytest

from linkmodel import channel
from linkmodel.constants import TX_EDGE, UI, frequency_grid
from linkmodel.params import nominal_params


def reference_pulse(f, response):
    # The lane bench's first pick, written out again: 0.8 V for one UI, UI/64 steps, no DC term
    spectrum = 0.8 * UI * np.sinc(f * UI) * np.sinc(f * TX_EDGE) * np.exp(-1j * np.pi * f * UI)
    step = f[1] - f[0]
    count = int(round(32 / UI / step)) + 1
    full = np.zeros(count, dtype=complex)
    full[1:len(f) + 1] = response * spectrum
    n = 2 * (count - 1)
    return np.arange(n) / (step * n), np.fft.irfft(full, n=n) * step * n


def reference_eye(t, pulse):
    per_ui = int(round(UI / (t[1] - t[0])))
    peak = int(np.argmax(pulse))
    best = (-np.inf, t[peak])
    for shift in range(-per_ui // 2, per_ui // 2 + 1):
        centre = peak + shift
        cursors = pulse[centre - 3 * per_ui:centre + 41 * per_ui:per_ui]
        height = 2 * (pulse[centre] - (np.sum(np.abs(cursors)) - abs(pulse[centre])))
        if height > best[0]:
            best = (height, t[centre])
    return best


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


def test_pulse_and_eye_match_the_lane_bench_method():
    print("pulse response and pulse eye against the lane bench's method")
    params = nominal_params()
    response = params.pad14 * params.ctle[12]
    t, pulse = channel.pulse_response(params.freq, response, params.tx_emf)
    t_reference, pulse_reference = reference_pulse(params.freq, response)
    assert np.array_equal(t, t_reference)
    assert np.allclose(pulse, pulse_reference, rtol=0, atol=1e-12)
    assert channel.pulse_eye(t, pulse) == reference_eye(t_reference, pulse_reference)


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
