"""Tests of the eye measurement."""

import numpy as np
import pytest
from scipy import signal

from measure import MeasureError
from measure.bits import prbs7
from measure.eye import eye_opening

UI = 1 / 12e9


def nrz(bits, amplitude, rise, delay=0.0, offset=0.0, step=0.25e-12, levels=None):
    """Return an NRZ waveform with linear edges of the given 0-100% rise time centred on the bit boundaries."""
    if levels is None:
        levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude).astype(float)
    starts = delay + UI * np.arange(levels.size)
    corners = np.column_stack([starts + rise / 2, starts + UI - rise / 2]).ravel()
    t = np.arange(delay, starts[-1] + UI, step)
    return t, np.interp(t, corners, np.repeat(levels, 2)) + offset


def rc_filtered(bits, tau, step=0.5e-12):
    """Return NRZ of +-1 V through a first-order RC, sampled exactly."""
    samples_per_ui = int(round(UI / step))
    step = UI / samples_per_ui
    drive = np.repeat(np.where(np.asarray(bits) == 1, 1.0, -1.0), samples_per_ui)
    decay = np.exp(-step / tau)
    v = signal.lfilter([1 - decay], [1, -decay], drive, zi=[-decay])[0]
    return step * np.arange(v.size), v


@pytest.mark.parametrize("delay, phase", [(0.0, 0.5 * UI), (0.25 * UI, 0.75 * UI)], ids=["crossing_at_0", "crossing_at_quarter_ui"])
def test_half_rate_sine(delay, phase):
    t = np.arange(0, 200 * UI, UI / 200)
    v = 0.2 * np.sin(np.pi * (t - delay) / UI)
    eye = eye_opening(t, v, UI, 10 * UI)
    assert eye["height"] == pytest.approx(0.4, abs=1e-4)
    assert eye["width"] == pytest.approx(1.0, abs=1e-6)
    assert eye["phase"] == pytest.approx(phase, abs=1e-15)


@pytest.mark.parametrize("delay", [1e-12, 10e-12 + UI / 2], ids=["gap_inside", "gap_wrapping"])
def test_offset_nrz_width_follows_rise_time(delay):
    t, v = nrz(prbs7(300), amplitude=0.1, rise=30e-12, delay=delay, offset=0.02)
    eye = eye_opening(t, v, UI, delay + 5 * UI)
    assert eye["width"] == pytest.approx(1 - 6e-12 / UI, abs=1e-6)
    assert eye["height"] == pytest.approx(0.2, abs=1e-9)
    assert eye["centre"] == pytest.approx((delay + UI / 2) % UI, abs=1e-15)
    assert abs(eye["phase"] - eye["centre"]) <= UI / 128


@pytest.mark.parametrize("position", [20, 280], ids=["weak_one_first", "weak_one_last"])
def test_weakest_bit_sets_the_height(position):
    bits = prbs7(300)
    levels = np.where(bits == 1, 0.1, -0.1)
    ones = np.nonzero(bits == 1)[0]
    levels[ones[np.argmin(np.abs(ones - position))]] = 0.06
    t, v = nrz(bits, amplitude=0.1, rise=20e-12, levels=levels)
    eye = eye_opening(t, v, UI, 5 * UI)
    assert eye["height"] == pytest.approx(0.16, abs=1e-9)


def test_window_limits_the_bits_used():
    t, v = nrz(prbs7(300), amplitude=0.1, rise=20e-12)
    whole = eye_opening(t, v, UI, 0.0)
    part = eye_opening(t, v, UI, 100 * UI, 200 * UI)
    assert part["bits"] == 100
    assert whole["bits"] == 299
    assert part["height"] == pytest.approx(whole["height"], abs=1e-9)


def test_open_eye_with_sent_bits_matches_sign_classes():
    bits = prbs7(400)
    t, v = rc_filtered(bits, tau=0.2 * UI)
    plain = eye_opening(t, v, UI, 20 * UI)
    checked = eye_opening(t, v, UI, 20 * UI, sent=bits)
    assert checked["decision_errors"] == 0
    assert checked["height"] == pytest.approx(plain["height"], abs=1e-12)
    assert 1.0 < plain["height"] < 2.0


def test_closed_eye_is_negative_only_with_sent_bits():
    bits = prbs7(400)
    t, v = rc_filtered(bits, tau=2 * UI)
    checked = eye_opening(t, v, UI, 20 * UI, sent=bits)
    plain = eye_opening(t, v, UI, 20 * UI)
    assert checked["decision_errors"] > 0
    assert checked["height"] < 0
    assert plain["height"] > 0


@pytest.mark.parametrize(
    "case",
    ["window_outside", "window_reversed", "no_crossing", "nan", "time_backwards", "zero_ui"],
)
def test_bad_input_raises(case):
    t, v = nrz(prbs7(100), amplitude=0.1, rise=20e-12)
    ui, start, stop = UI, 5 * UI, None
    if case == "window_outside":
        stop = t[-1] + UI
    elif case == "window_reversed":
        start, stop = 50 * UI, 40 * UI
    elif case == "no_crossing":
        v = np.abs(v) + 0.01
    elif case == "nan":
        v[500] = np.nan
    elif case == "time_backwards":
        t[500], t[501] = t[501], t[500]
    elif case == "zero_ui":
        ui = 0.0
    with pytest.raises(MeasureError):
        eye_opening(t, v, ui, start, stop)
