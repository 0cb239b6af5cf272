"""Tests of supply energy and power."""

import numpy as np
import pytest

from measure import MeasureError
from measure.energy import average_power, energy_per_bit

UI = 1 / 12e9


def test_constant_current_over_100_bits():
    t = np.linspace(0, 20e-9, 2001)
    current = np.full(t.size, 10e-3)
    start = 1.03e-9
    result = energy_per_bit(t, current, 0.7, start, start + 100 * UI, 100)
    assert result == pytest.approx(7e-3 * UI * 1e12, rel=1e-9)
    assert result == pytest.approx(0.58333, abs=1e-5)


def test_supply_waveform_array():
    t = np.linspace(0, 10e-9, 101)
    current = np.full(t.size, 10e-3)
    supply = np.full(t.size, 0.7)
    assert energy_per_bit(t, current, supply, 0, 100 * UI, 100) == pytest.approx(0.58333, abs=1e-5)


def test_ngspice_source_current_sign_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        energy_per_bit(t, np.full(t.size, -10e-3), 0.7, 0, 100 * UI, 100)


@pytest.mark.parametrize("rising", [True, False], ids=["ramp_up", "ramp_down"])
def test_ramp_power_between_samples(rising):
    t = np.linspace(0, 10e-9, 11)
    power = 1e-3 + 1e6 * t if rising else 11e-3 - 1e6 * t
    start, stop = 2.5e-9, 7.25e-9
    middle = (start + stop) / 2
    expected = 1e-3 + 1e6 * middle if rising else 11e-3 - 1e6 * middle
    assert average_power(t, power, start, stop) == pytest.approx(expected, rel=1e-12)


def test_step_current_counts_only_the_window():
    t = np.array([0, 1e-9, 1.001e-9, 3e-9])
    current = np.array([0, 0, 20e-3, 20e-3])
    result = energy_per_bit(t, current, 0.7, 0.5e-9, 2.001e-9, 12)
    assert result == pytest.approx((14e-3 * 1e-9 + 0.5 * 14e-3 * 1e-12) / 12 * 1e12, rel=1e-9)


@pytest.mark.parametrize(
    "case",
    ["zero_bits", "fractional_bits", "window_outside", "window_reversed", "nan", "time_backwards", "zero_vdd", "short_vdd"],
)
def test_bad_input_raises(case):
    t = np.linspace(0, 10e-9, 101)
    current = np.full(t.size, 10e-3)
    supply, start, stop, bits = 0.7, 1e-9, 9e-9, 96
    if case == "zero_bits":
        bits = 0
    elif case == "fractional_bits":
        bits = 95.5
    elif case == "window_outside":
        stop = 11e-9
    elif case == "window_reversed":
        start, stop = stop, start
    elif case == "nan":
        current[40] = np.nan
    elif case == "time_backwards":
        t[40], t[41] = t[41], t[40]
    elif case == "zero_vdd":
        supply = 0.0
    elif case == "short_vdd":
        supply = np.full(10, 0.7)
    with pytest.raises(MeasureError):
        energy_per_bit(t, current, supply, start, stop, bits)
