# Detector block run parsing and fits

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import detector_sim  # noqa: E402

CASES = ROOT / "tests" / "cases"


# reading

def test_missing_file_fails_and_names_it(tmp_path):
    path = tmp_path / "filter_ac.txt"
    with pytest.raises(SystemExit, match="filter_ac.txt"):
        detector_sim.read_columns(path, 5)


def test_garbled_file_fails():
    with pytest.raises(SystemExit, match="detector_filter_garbled.txt"):
        detector_sim.read_columns(CASES / "detector_filter_garbled.txt", 5)


def test_non_finite_value_fails():
    with pytest.raises(SystemExit, match="garbled"):
        detector_sim.read_columns(CASES / "detector_filter_nan.txt", 5)


def test_too_few_columns_fail(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1 2\n3 4\n")
    with pytest.raises(SystemExit, match="garbled"):
        detector_sim.read_columns(path, 5)


# filter interpolation

def test_interpolation_follows_a_pole_between_sparse_points():
    corner = 600e6
    f_sim = np.logspace(6, 10, 201)
    h_sim = 1 / (1 + 1j * f_sim / corner)
    f = np.arange(1, 2001) * 5e6
    h = detector_sim.interpolate_response(f_sim, h_sim, f)
    exact = 1 / (1 + 1j * f / corner)
    assert np.max(np.abs(h - exact)) < 0.01
    assert np.angle(h[np.argmin(np.abs(f - corner))]) == pytest.approx(-np.pi / 4, abs=0.01)


def test_interpolation_passes_nothing_below_the_sweep():
    f_sim = np.logspace(3, 10, 50)
    h = detector_sim.interpolate_response(f_sim, np.ones(50, dtype=complex), np.array([0.0, 1e3, 1e6]))
    assert h[0] == 0
    assert abs(h[1]) == pytest.approx(1)


def test_interpolation_above_the_sweep_fails():
    f_sim = np.logspace(3, 10, 50)
    with pytest.raises(SystemExit, match="above"):
        detector_sim.interpolate_response(f_sim, np.ones(50, dtype=complex), np.array([2e10]))


# rectifier fits

def test_square_gain_known_answer_and_sign():
    levels = np.linspace(-0.03, 0.03, 13)
    rest = 0.265
    outputs = rest - 18.8 * levels ** 2
    assert detector_sim.fit_square_gain(levels, outputs, rest) == pytest.approx(-18.8, rel=1e-6)
    assert detector_sim.fit_square_gain(levels, rest + 9.4 * levels ** 2, rest) == pytest.approx(9.4, rel=1e-6)


def test_time_constant_known_answer():
    start = 1e-9
    t = np.arange(0, 41e-9, 0.1e-9)
    initial, final = 0.265, 0.248
    y = np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / 50e-9))
    assert detector_sim.fit_time_constant(t, y, start, initial, final) == pytest.approx(50e-9, rel=0.01)


def test_time_constant_of_a_rising_step():
    t = np.arange(0, 100e-9, 0.5e-9)
    y = 0.1 + 0.02 * (1 - np.exp(-t / 20e-9))
    assert detector_sim.fit_time_constant(t, y, 0.0, 0.1, 0.12) == pytest.approx(20e-9, rel=0.01)


def test_flat_step_fails():
    t = np.arange(0, 40e-9, 1e-9)
    with pytest.raises(SystemExit, match="no output change"):
        detector_sim.fit_time_constant(t, np.full_like(t, 0.3), 0.0, 0.3, 0.3)


def test_settle_error_known_answer():
    # 270 words at 750 MHz are five time constants of 72 ns
    assert detector_sim.settle_error(72e-9, 270) == pytest.approx(np.exp(-5), rel=1e-9)
    assert detector_sim.settle_error(50e-9, 270) < detector_sim.settle_error(72e-9, 270)


# residual offset

def planned_values():
    # the difference at each clock edge of the planned ramp
    corners = np.array(detector_sim.ramp_corners())
    _, _, bottom, _ = detector_sim.ramp_points()
    slow = detector_sim.slow_decisions()
    times = bottom + np.arange(len(slow)) * detector_sim.CLOCK_PERIOD
    return np.interp(times, corners[:, 0], corners[:, 1]), slow


def ramp_decisions(trip, lag=0.0):
    values, slow = planned_values()
    turn = int(np.argmax(values))
    rising = np.arange(len(values)) <= turn
    levels = np.where(rising, values - lag, values + lag) > trip
    return values, levels, slow


def test_ramp_plan_reads_the_band_on_a_finer_grid():
    values, slow = planned_values()
    turn = int(np.argmax(values))
    assert len(values) == 26 and np.count_nonzero(slow) == 23
    assert values[0] == pytest.approx(-detector_sim.RAMP_SPAN)
    assert np.all(np.abs(values[slow]) < detector_sim.BAND_SPAN)
    assert np.all(np.abs(values[~slow]) > detector_sim.BAND_SPAN)
    # the way down falls halfway between the way up's points
    band = np.sort(values[slow])
    assert np.diff(band) == pytest.approx(np.full(len(band) - 1, 2 * detector_sim.BAND_SPAN / 23), rel=1e-6)
    assert np.all(np.diff(values[:turn + 1]) > 0) and np.all(np.diff(values[turn:]) < 0)


def test_ramp_current_follows_the_planned_difference():
    times, currents, bottom, stop = detector_sim.ramp_points()
    t = np.linspace(0, stop, 200001)
    current = np.interp(t, times, currents)
    difference = np.concatenate([[0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))])
    difference *= 2 / detector_sim.RECTIFIER_CAP
    for time, level in detector_sim.ramp_corners():
        assert np.interp(time, t, difference) == pytest.approx(level, abs=0.1e-3)
    # the clock runs past the edge that closes the last decision
    edges = len(detector_sim.slow_decisions())
    assert bottom + edges * detector_sim.CLOCK_PERIOD < stop < bottom + (edges + 0.5) * detector_sim.CLOCK_PERIOD


@pytest.mark.parametrize("trip", [1.3e-3, -2.0e-3, 0.0, 3.3e-3, -3.3e-3])
def test_trip_offset_known_answer(trip):
    values, levels, slow = ramp_decisions(trip)
    step = 2 * detector_sim.BAND_SPAN / 23
    assert detector_sim.trip_offset(values, levels, slow) == pytest.approx(trip, abs=step / 2)


def test_trip_offset_on_a_non_uniform_grid():
    values = np.array([-6, -4, -3, -2, -1, 0, 1, 2, 3, 4, 6, 3.5, 2.5, 1.5, 0.5, -0.5, -1.5, -2.5, -3.5, -5]) * 1e-3
    slow = np.abs(values) < 4.5e-3
    levels = values > 0.7e-3
    # up between 0 and 1 mV, down between 1.5 and 0.5 mV
    assert detector_sim.trip_offset(values, levels, slow) == pytest.approx(0.75e-3, abs=1e-9)


def test_trip_offset_cancels_lag():
    values, levels, slow = ramp_decisions(1.0e-3, lag=0.8e-3)
    step = 2 * detector_sim.BAND_SPAN / 23
    assert detector_sim.trip_offset(values, levels, slow) == pytest.approx(1.0e-3, abs=step)


def test_trip_offset_averages_a_wavering_decision():
    values, levels, slow = ramp_decisions(0.0)
    index = int(np.argmin(np.abs(values[:12] - 0.2e-3)))
    levels[index] = False
    levels[index + 1] = True
    step = 2 * detector_sim.BAND_SPAN / 11.5
    assert detector_sim.trip_offset(values, levels, slow) == pytest.approx(0.0, abs=step)


def test_inverted_polarity_fails():
    values, levels, slow = ramp_decisions(1.0e-3)
    with pytest.raises(SystemExit, match="polarity"):
        detector_sim.trip_offset(values, ~levels, slow)


def test_trip_outside_the_ramp_fails():
    values, levels, slow = ramp_decisions(9e-3)
    with pytest.raises(SystemExit, match="does not trip"):
        detector_sim.trip_offset(values, levels, slow)


@pytest.mark.parametrize("trip", [4.5e-3, -3.7e-3])
def test_trip_outside_the_slow_band_fails(trip):
    values, levels, slow = ramp_decisions(trip)
    with pytest.raises(SystemExit, match="slow band"):
        detector_sim.trip_offset(values, levels, slow)


def test_decision_count_off_the_plan_fails():
    values, levels, slow = ramp_decisions(0.0)
    with pytest.raises(SystemExit, match="planned"):
        detector_sim.trip_offset(values[:-1], levels[:-1], slow)


def test_decisions_are_read_at_each_edge():
    vdd = 0.7
    t = np.arange(0, 3e-9, 1e-12)
    clock = np.where((t % 1e-9) > 0.5e-9, vdd, 0.0)
    delta = t * 1e-3 / 1e-9
    # the output changes after the first edge, then after the second
    out = np.where(t > 0.7e-9, vdd, 0.0)
    values, levels = detector_sim.decisions(t, delta, out, clock, vdd)
    assert values == pytest.approx([0.5e-3, 1.5e-3], abs=2e-6)
    assert list(levels) == [True, True]
    out = np.where(t > 1.7e-9, vdd, 0.0)
    _, levels = detector_sim.decisions(t, delta, out, clock, vdd)
    assert list(levels) == [False, True]


def test_worst_is_the_largest_magnitude_in_either_order():
    assert detector_sim.worst([1e-3, -3e-3, 2e-3]) == -3e-3
    assert detector_sim.worst([-1e-3, 3e-3, -2e-3]) == 3e-3
    assert detector_sim.worst([2e-3, 1e-3]) == 2e-3
    assert detector_sim.worst([1e-3, 2e-3]) == 2e-3


# mismatch draws

CELL = """.subckt demo a b vdd vss
Nbig a b vss vss nmos_slvt l=20n nfin=8 nf=2
Nsmall b a vss vss nmos_slvt l=20n nfin=2 nf=1
R1 a b 1k
.ends
"""


def test_mismatch_copy_scales_sigma_with_fins():
    shifts = {"big": [], "small": []}
    for seed in range(400):
        _, drawn = detector_sim.mismatch_copy(CELL, "demo", "demo_1", np.random.default_rng(seed))
        shifts["big"].append(drawn[0])
        shifts["small"].append(drawn[1])
    assert np.std(shifts["small"]) == pytest.approx(0.010, rel=0.12)
    assert np.std(shifts["big"]) == pytest.approx(0.010 * np.sqrt(2 / 16), rel=0.12)


def test_mismatch_copy_renames_and_is_repeatable():
    text, drawn = detector_sim.mismatch_copy(CELL, "demo", "demo_1", np.random.default_rng(5))
    again, _ = detector_sim.mismatch_copy(CELL, "demo", "demo_1", np.random.default_rng(5))
    assert text == again
    assert text.startswith(".subckt demo_1 a b vdd vss")
    assert f"delvtrand={drawn[0]:.6e}" in text
    assert "R1 a b 1k" in text and "R1 a b 1k delvtrand" not in text


def test_mismatch_copy_of_a_missing_cell_fails():
    with pytest.raises(SystemExit, match="not in the netlist"):
        detector_sim.mismatch_copy(CELL, "other", "other_1", np.random.default_rng(1))


def test_half_power_band_of_a_band_pass():
    f = np.logspace(7, 11, 4001)
    response = (1j * f / 1e9) / (1 + 1j * f / 1e9) / (1 + 1j * f / 5e9)
    # the two poles overlap, so the edges lie outside 1 and 5 GHz
    low, high = detector_sim.half_power_band(f, response)
    assert low == pytest.approx(0.742e9, rel=0.01)
    assert high == pytest.approx(6.74e9, rel=0.01)
