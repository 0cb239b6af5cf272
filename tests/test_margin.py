"""Tests of crossings and timing margins."""

import numpy as np
import pytest

from measure import MeasureError
from measure.margin import capture_margin, crossings, sampler_margin

UI = 1 / 12e9


def test_sine_crossings_by_direction():
    t = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * np.pi * 3e9 * t + 0.3)
    period = 1 / 3e9
    first_rising = (2 * np.pi - 0.3) / (2 * np.pi) * period
    first_falling = (np.pi - 0.3) / (2 * np.pi) * period
    assert crossings(t, v, rising=True)[:2] == pytest.approx([first_rising, first_rising + period], abs=1e-14)
    assert crossings(t, v, rising=False)[:2] == pytest.approx([first_falling, first_falling + period], abs=1e-14)
    assert crossings(t, v).size == 6


def test_level_crossing_of_a_ramp():
    t = np.array([0.0, 10e-12, 20e-12])
    v = np.array([0.0, 0.2, 0.6])
    assert crossings(t, v, level=0.3) == pytest.approx([12.5e-12], abs=1e-20)
    assert crossings(t, v, level=0.3, rising=False).size == 0
    assert crossings(t, -v, level=-0.3, rising=False) == pytest.approx([12.5e-12], abs=1e-20)


@pytest.mark.parametrize(
    "index, shift",
    [(0, -4e-12), (-1, -4e-12), (0, 5e-12), (-1, 5e-12)],
    ids=["early_worst_first", "early_worst_last", "late_worst_first", "late_worst_last"],
)
def test_sampler_margin_early_and_late(index, shift):
    transitions = UI * np.arange(40)
    edges = transitions[:-1] + 30e-12
    edges[index] += shift
    early, late = sampler_margin(transitions, edges, UI)
    assert early == pytest.approx(30.0 + min(shift, 0) * 1e12, abs=1e-6)
    assert late == pytest.approx(UI * 1e12 - 30.0 - max(shift, 0) * 1e12, abs=1e-6)


def test_sampler_margin_ignores_crossings_beyond_one_ui():
    crossing_times = np.array([0.0, 3 * UI, 4 * UI])
    edges = np.array([0.4, 1.4, 2.4, 3.4]) * UI
    early, late = sampler_margin(crossing_times, edges, UI)
    assert early == pytest.approx(0.4 * UI * 1e12, abs=1e-6)
    assert late == pytest.approx(0.6 * UI * 1e12, abs=1e-6)


def test_sampler_margin_without_near_crossings_raises():
    with pytest.raises(MeasureError):
        sampler_margin([0.0, 10 * UI], [3 * UI, 5 * UI], UI)


@pytest.mark.parametrize(
    "index, shift",
    [(0, -15e-12), (-1, -15e-12), (0, 10e-12), (-1, 10e-12)],
    ids=["setup_worst_first", "setup_worst_last", "hold_worst_first", "hold_worst_last"],
)
def test_capture_setup_and_hold(index, shift):
    changes = 100e-12 * np.arange(20)
    edges = changes[:-1] + 70e-12
    edges[index] += shift
    setup, hold = capture_margin(changes, edges)
    assert setup == pytest.approx(70.0 + min(shift, 0) * 1e12, abs=1e-6)
    assert hold == pytest.approx(30.0 - max(shift, 0) * 1e12, abs=1e-6)


def test_capture_change_at_the_edge_counts_as_before():
    setup, hold = capture_margin([0.0, 100e-12, 200e-12], [100e-12])
    assert (setup, hold) == pytest.approx((0.0, 100.0), abs=1e-6)


@pytest.mark.parametrize(
    "changes, edges",
    [([], [1e-9]), ([2e-10, 1e-10], [1.5e-10]), ([1e-10, np.nan], [1.5e-10]), ([1e-10], [2e-10])],
    ids=["no_changes", "unsorted", "nan", "no_hold_side"],
)
def test_capture_bad_input_raises(changes, edges):
    with pytest.raises(MeasureError):
        capture_margin(changes, edges)


def test_crossings_bad_input_raises():
    with pytest.raises(MeasureError):
        crossings([0.0, 2e-12, 1e-12], [0.0, 1.0, -1.0])
    with pytest.raises(MeasureError):
        crossings([0.0, 1e-12], [0.0, np.inf])
    with pytest.raises(MeasureError):
        sampler_margin([0.0, 1e-12], [5e-13], 0.0)
