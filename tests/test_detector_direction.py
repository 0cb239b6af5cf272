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


def test_codes_are_the_stepped_ones_beside_the_landing_less_the_best():
    print("direction codes from the stepped run")
    stepped = [{"codes": blocks.stepped_codes(15)}]
    assert stepped[0]["codes"] == [0, 13, 15, 17, 31]
    assert blocks.direction_codes(stepped, 15, 15) == [13, 17]
    assert blocks.direction_codes(stepped, 15, 17) == [13]
    assert blocks.direction_codes([{"codes": blocks.stepped_codes(31)}], 31, 31) == [29]
    assert blocks.direction_codes([{"codes": blocks.stepped_codes(1)}], 1, 1) == [0, 3]
    print("a second run around a later landing adds its codes")
    again = stepped + [{"codes": [24, 26, 28]}]
    assert blocks.direction_codes(again, 26, 31) == [24, 28]


def test_each_window_holds_one_prbs7_period_after_its_settle():
    print("stepped windows: one period a code, a longer settle after code 0")
    codes = [0, 13, 15, 17, 31]
    switches, windows = blocks.stepped_windows(4.8e-9, codes)
    assert len(switches) == len(codes) - 1 and len(windows) == len(codes)
    assert windows[0][0] == pytest.approx(spice.TX_START + 4.8e-9 + blocks.STEP_LEAD_BITS * UI)
    assert windows[1][0] - switches[0] == pytest.approx(blocks.STEP_FAR_BITS * UI)
    for index, (start, stop) in enumerate(windows):
        assert stop - start == pytest.approx(blocks.PRBS7_BITS * UI)
        if index > 1:
            assert start - switches[index - 1] == pytest.approx(blocks.STEP_LEAD_BITS * UI)
        if index:
            assert switches[index - 1] == pytest.approx(windows[index - 1][1])


def test_period_power_of_a_sine_through_a_flat_filter():
    # 8 cycles in one period, amplitude 0.1: mean square 0.005
    start, stop = 1e-9, 1e-9 + blocks.PRBS7_BITS * UI
    t = np.linspace(0, 13e-9, 20001)
    wave = 0.1 * np.sin(2 * np.pi * 8 * (t - start) / (stop - start))
    freq = np.linspace(0, 80e9, 8001)
    flat = np.ones(freq.size, dtype=complex)
    assert blocks.period_power(t, wave, (start, stop), freq, flat, "run") == pytest.approx(0.005, rel=1e-3)
    half = np.full(freq.size, 0.5, dtype=complex)
    assert blocks.period_power(t, wave, (start, stop), freq, half, "run") == pytest.approx(0.00125, rel=1e-3)


def test_a_run_that_ends_before_its_window_fails():
    t = np.linspace(0, 5e-9, 101)
    freq = np.linspace(0, 80e9, 8001)
    with pytest.raises(SystemExit, match="run blocks_stepped_14 covers"):
        blocks.period_power(t, np.zeros(t.size), (1e-9, 1e-9 + blocks.PRBS7_BITS * UI), freq,
                            np.ones(freq.size, dtype=complex), "blocks_stepped_14")


def test_decisions_follow_the_power_balance_through_both_swaps():
    tau, duration = 50e-9, 270 * 16 * UI
    # more high band after the CTLE than after the limiter: step the CTLE down in both swap phases
    assert blocks.direction_decisions(5e-3, 0.0, tau, duration) == [1, 1]
    assert blocks.direction_decisions(-5e-3, 0.0, tau, duration) == [0, 0]


def test_an_offset_past_the_difference_turns_one_swap_phase():
    tau, duration = 50e-9, 270 * 16 * UI
    downs = blocks.direction_decisions(1e-3, -5e-3, tau, duration)
    assert sorted(downs) == [0, 1]
