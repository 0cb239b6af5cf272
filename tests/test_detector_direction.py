# Detector direction through the cable

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
import spice  # noqa: E402

UI = spice.UI


def test_codes_stay_inside_the_range_and_leave_out_the_best():
    assert blocks.direction_codes(16) == [12, 20]
    assert blocks.direction_codes(31) == [27]
    assert blocks.direction_codes(29) == [25, 31]
    assert blocks.direction_codes(0) == [4]
    assert blocks.direction_codes(2) == [0, 6]


def test_each_window_holds_one_prbs7_period_after_the_settle():
    switches, windows = blocks.direction_windows(4.8e-9, 2)
    assert len(switches) == len(windows) == 2
    for switch, (start, stop) in zip(switches, windows):
        assert start - switch == pytest.approx(blocks.DIRECTION_SETTLE_BITS * UI)
        assert stop - start == pytest.approx(blocks.PRBS7_BITS * UI)
    assert switches[1] == pytest.approx(windows[0][1])


def test_period_power_of_a_sine_through_a_flat_filter():
    # 8 cycles in one period, amplitude 0.1: mean square 0.005
    start, stop = 1e-9, 1e-9 + blocks.PRBS7_BITS * UI
    t = np.linspace(0, 13e-9, 20001)
    wave = 0.1 * np.sin(2 * np.pi * 8 * (t - start) / (stop - start))
    freq = np.linspace(0, 80e9, 8001)
    flat = np.ones(freq.size, dtype=complex)
    assert blocks.period_power(t, wave, (start, stop), freq, flat) == pytest.approx(0.005, rel=1e-3)
    half = np.full(freq.size, 0.5, dtype=complex)
    assert blocks.period_power(t, wave, (start, stop), freq, half) == pytest.approx(0.00125, rel=1e-3)


def test_a_run_that_ends_before_its_window_fails():
    t = np.linspace(0, 5e-9, 101)
    freq = np.linspace(0, 80e9, 8001)
    with pytest.raises(SystemExit, match="blocks_direction covers"):
        blocks.period_power(t, np.zeros(t.size), (1e-9, 1e-9 + blocks.PRBS7_BITS * UI), freq,
                            np.ones(freq.size, dtype=complex))


def test_decisions_follow_the_power_balance_through_both_swaps():
    tau, duration = 50e-9, 270 * 16 * UI
    # more high band after the CTLE than after the limiter: step the CTLE down in both swap phases
    assert blocks.direction_decisions(5e-3, 0.0, tau, duration) == [1, 1]
    assert blocks.direction_decisions(-5e-3, 0.0, tau, duration) == [0, 0]


def test_an_offset_past_the_difference_turns_one_swap_phase():
    tau, duration = 50e-9, 270 * 16 * UI
    downs = blocks.direction_decisions(1e-3, -5e-3, tau, duration)
    assert sorted(downs) == [0, 1]
