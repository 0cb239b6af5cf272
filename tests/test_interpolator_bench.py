# Interpolator bench measurements

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import interpolator as bench  # noqa: E402

VDD = 0.7
RAMP = 10e-12
PERIOD = bench.PERIOD
CODES = bench.PI_CODES
CLOCK_START = sys.modules["spice"].CLOCK_START


def linear_phases(step, start=20.0):
    # Step equally 127 times and let the last step close the lap from code 127 to 0
    return (start + step * np.arange(CODES)) % 360.0


def square_inl(step, amplitude, start=20.0):
    # Lift codes 32 to 95 by amplitude and drop the rest, so the fitted line stays the ramp itself
    bow = np.where((np.arange(CODES) >= 32) & (np.arange(CODES) < 96), amplitude, -amplitude)
    return (start + step * np.arange(CODES) + bow) % 360.0


def clock_wave(rising, t, duty_skew=None):
    # Draw a piecewise-linear clock through VDD / 2 at each rising edge, falling half a period later
    rising = np.asarray(rising)
    falling = rising + PERIOD / 2
    if duty_skew is not None:
        falling = falling + duty_skew
    times = np.concatenate([rising - RAMP / 2, rising + RAMP / 2, falling - RAMP / 2, falling + RAMP / 2])
    levels = np.concatenate([np.zeros_like(rising), np.full_like(rising, VDD),
                             np.full_like(rising, VDD), np.zeros_like(rising)])
    order = np.argsort(times)
    return np.interp(t, times[order], levels[order])


def synthetic_table(phases_data, phases_edge=None, glitches=(), duty_skew_ps=0.0):
    # Delay each slice's edge from the I clock edge by the phase of the code held at the edge itself.
    # Each glitch (slice, step index, degrees) offsets that slice's first edge after the step.
    if phases_edge is None:
        phases_edge = phases_data
    stop = bench.stop_time()
    t = np.arange(0.0, stop + PERIOD, 0.5e-12)
    references = CLOCK_START + PERIOD * np.arange(int(stop / PERIOD) + 2)
    switches = np.array([bench.switch_time(index) for index in range(bench.STEPS + 1)])
    table = {"ref": (t, np.sin(2 * np.pi * (t - CLOCK_START) / PERIOD))}
    for name, phases in (("data", phases_data), ("edge", phases_edge)):
        sequence = np.array(bench.SEQUENCES[name])
        rising = references.copy()
        for _ in range(3):
            codes = sequence[np.searchsorted(switches, rising, side="right") - 1]
            rising = references + np.asarray(phases)[codes] / 360.0 * PERIOD
        for slice_name, index, offset in glitches:
            if slice_name == name:
                first = np.nonzero(rising >= switches[index])[0][0]
                rising[first] += offset / 360.0 * PERIOD
        skew = duty_skew_ps * 1e-12 * (codes % 5)
        table[name] = (t, clock_wave(rising, t, skew))
    return table


@pytest.fixture(scope="module")
def known():
    step, amplitude = 2.75, 1.0
    print(f"building synthetic edges: step {step} degrees, INL {amplitude} degree")
    return bench.analyse(synthetic_table(square_inl(step, amplitude), duty_skew_ps=0.7), VDD)


def test_known_step_and_inl(known):
    print(f"measured step {known['step_avg_deg']:.4f}, INL {known['inl_deg']:.4f}")
    assert known["step_avg_deg"] == pytest.approx(2.75, abs=0.02)
    assert known["inl_deg"] == pytest.approx(1.0, abs=0.02)
    assert known["reversals"] == 0
    assert known["lap_deg"] == pytest.approx(360.0, abs=0.02)


def test_known_crossing_jump_is_the_closing_step(known):
    # 127 steps of 2.75 degrees leave 10.75 degrees for the step from 127 back to 0
    assert known["crossing_jump_codes"] == pytest.approx((360 - 127 * 2.75) / 2.75, abs=0.01)
    assert known["step_max_deg"] == pytest.approx(360 - 127 * 2.75, abs=0.02)


def test_edge_slice_offset_is_taken_out_at_code_64():
    step = 360 / CODES
    plain = bench.analyse(synthetic_table(linear_phases(step)), VDD)
    shifted = bench.analyse(synthetic_table(linear_phases(step), phases_edge=linear_phases(step, 25.0)), VDD)
    print(f"slice offset {shifted['slice_offset_deg']:.3f} degrees, INL {shifted['inl_deg']:.4f}")
    assert shifted["slice_offset_deg"] == pytest.approx(-5.0, abs=0.01)
    for name in ("step_avg_deg", "inl_deg", "reversals", "crossing_jump_codes", "lap_deg"):
        assert shifted[name] == pytest.approx(plain[name], abs=0.01)


def test_falling_edges_with_a_duty_skew_leave_the_figures_alone():
    # a duty cycle that moves with the code only shifts falling edges, which the bench must not read
    plain = bench.analyse(synthetic_table(linear_phases(360 / CODES)), VDD)
    skewed = bench.analyse(synthetic_table(linear_phases(360 / CODES), duty_skew_ps=1.5), VDD)
    print(f"INL {plain['inl_deg']:.4f} plain, {skewed['inl_deg']:.4f} with a duty skew")
    assert plain["inl_deg"] < 0.02
    assert skewed["inl_deg"] == pytest.approx(plain["inl_deg"], abs=0.01)
    assert plain["step_avg_deg"] == pytest.approx(360 / CODES, abs=0.01)


def test_reversal_is_counted():
    phases = linear_phases(360 / CODES)
    phases[70] = phases[69] - 0.5
    stats = bench.phase_statistics(bench.steps_from_phases(phases))
    print(f"reversals {stats['reversals']}, smallest step {stats['step_min_deg']:.3f}")
    assert stats["reversals"] == 1
    assert stats["step_min_deg"] == pytest.approx(-0.5, abs=1e-9)


@pytest.mark.parametrize("code", [32, 64, 96], ids=["data_slice", "both_slices", "edge_slice"])
def test_reversal_at_a_quadrant_crossing_is_counted_in_the_run(code):
    phases = linear_phases(360 / CODES)
    phases[code] = phases[code - 1] - 1.0
    figures = bench.analyse(synthetic_table(phases), VDD)
    print(f"code {code}: reversals {figures['reversals']}, smallest step {figures['step_min_deg']:.3f}")
    assert figures["reversals"] == 1
    assert figures["step_min_deg"] == pytest.approx(-1.0, abs=0.02)


def test_reversal_on_the_closing_step_is_counted():
    # 127 steps of 2.9 degrees pass the start, so the step from 127 back to 0 runs backwards
    stats = bench.phase_statistics(bench.steps_from_phases(linear_phases(2.9)))
    assert stats["reversals"] == 1
    assert stats["step_min_deg"] == pytest.approx(360 - 127 * 2.9, abs=1e-9)


def test_wrap_from_127_to_0_through_zero_degrees():
    # code 127 sits just below 360 degrees and code 0 just above 0
    step = 360 / CODES
    figures = bench.analyse(synthetic_table(linear_phases(step, start=1.0)), VDD)
    print(f"step {figures['step_avg_deg']:.4f}, jump {figures['crossing_jump_codes']:.3f} codes")
    assert figures["reversals"] == 0
    assert figures["step_avg_deg"] == pytest.approx(step, abs=0.01)
    assert figures["inl_deg"] < 0.02
    assert figures["crossing_jump_codes"] == pytest.approx(1.0, abs=0.01)


def test_wrap_inside_a_quadrant():
    # the phase passes 360 degrees between codes 40 and 41
    step = 360 / CODES
    stats = bench.phase_statistics(bench.steps_from_phases(linear_phases(step, start=360 - 40.5 * step)))
    assert stats["reversals"] == 0
    assert stats["step_avg_deg"] == pytest.approx(step, abs=1e-9)
    assert stats["lap_deg"] == pytest.approx(360.0, abs=1e-9)


@pytest.mark.parametrize("glitches, worst", [
    ([("data", 32, 2.0), ("edge", 64, 1.0)], 2.0),
    ([("data", 32, 1.0), ("edge", 64, 2.0)], 2.0),
    ([("data", 64, 0.5), ("edge", 32, 1.5)], 1.5),
], ids=["first_crossing_worst", "last_crossing_worst", "edge_slice_worst"])
def test_crossing_glitch_is_the_largest_jump(glitches, worst):
    # a glitch of n codes forward in the first cycle after the step makes a jump of n + 1 codes
    step = 360 / CODES
    table = synthetic_table(linear_phases(step), glitches=[(name, index, codes * step)
                                                           for name, index, codes in glitches])
    figures = bench.analyse(table, VDD)
    print(f"glitches {glitches}: {figures['crossing_jump_codes']:.3f} codes")
    assert figures["crossing_jump_codes"] == pytest.approx(worst + 1.0, abs=0.02)
    assert figures["step_jump_codes"] == pytest.approx(1.0, abs=0.02)


def test_glitch_away_from_a_crossing_is_not_a_crossing_jump():
    step = 360 / CODES
    figures = bench.analyse(synthetic_table(linear_phases(step), glitches=[("data", 50, 2 * step)]), VDD)
    assert figures["crossing_jump_codes"] == pytest.approx(1.0, abs=0.02)
    assert figures["step_jump_codes"] == pytest.approx(3.0, abs=0.02)


def test_missing_record_fails(tmp_path):
    path = tmp_path / "interpolator.txt"
    with pytest.raises(bench.BenchError, match="interpolator.txt"):
        bench.read_waves(path, 1e-9)


@pytest.mark.parametrize("text", ["", "time ref data edge\n", "0 0 0 0\n1e-12 0.1 0.2 oops\n",
                                  "0 0 0 0\n1e-12 0.1 0.2\n", "0 0 0 0\n1e-12 0.1 nan 0.3\n"],
                         ids=["empty", "header_only", "text_value", "short_row", "nan"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "interpolator.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match="interpolator.txt"):
        bench.read_waves(path, 1e-12)


def test_record_that_stops_early_fails(tmp_path):
    path = tmp_path / "interpolator.txt"
    t = np.arange(0, 2e-9, 1e-12)
    np.savetxt(path, np.column_stack([t, np.sin(t * 1e10), t, t]))
    with pytest.raises(bench.BenchError, match="ends at"):
        bench.read_waves(path, 10e-9)
    assert bench.read_waves(path, 2e-9 - 1e-12)["data"][0][-1] == pytest.approx(t[-1])


def test_dead_output_fails():
    table = synthetic_table(linear_phases(360 / CODES))
    t, _ = table["data"]
    table["data"] = (t, np.zeros_like(t))
    with pytest.raises(bench.BenchError, match="no edge"):
        bench.analyse(table, VDD)
