# Sampler bench measurements

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import sampler  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 1 / 6e9
FIRST_EDGE = 50e-12
CLOCK_EDGE = 10e-12
STEP = 0.1e-12


def clock_wave(t, cycles):
    # linear edges centred on FIRST_EDGE + n * PERIOD (rising) and half a period later (falling)
    points = [(0.0, 0.0)]
    for n in range(cycles):
        rise = FIRST_EDGE + n * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise - CLOCK_EDGE / 2, 0.0), (rise + CLOCK_EDGE / 2, VDD),
                   (fall - CLOCK_EDGE / 2, VDD), (fall + CLOCK_EDGE / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def ramp(t, start, duration, initial, final):
    return initial + (final - initial) * np.clip((t - start) / duration, 0.0, 1.0)


def synthetic(signs, q_timing=(15e-12, 20e-12), qb_timing=(12e-12, 30e-12), previous=-1, level=0.02):
    # One decision a cycle, each output moving linearly from its delay over its ramp time. With the
    # defaults q reaches 90% of vdd 33 ps after the edge and qb 10% after 39 ps.
    cycles = len(signs) + 1
    t = np.arange(0.0, FIRST_EDGE + cycles * PERIOD, STEP)
    clock = clock_wave(t, cycles)
    vin = np.full_like(t, previous * level)
    q = np.full_like(t, VDD if previous > 0 else 0.0)
    qb = VDD - q
    state = previous
    for n, sign in enumerate(signs):
        edge = FIRST_EDGE + n * PERIOD
        vin = np.where(t >= edge - PERIOD / 2, sign * level, vin)
        if sign != state:
            later = t >= edge
            q_to, qb_to = (VDD, 0.0) if sign > 0 else (0.0, VDD)
            q = np.where(later, ramp(t, edge + q_timing[0], q_timing[1], VDD - q_to, q_to), q)
            qb = np.where(later, ramp(t, edge + qb_timing[0], qb_timing[1], VDD - qb_to, qb_to), qb)
            state = sign
    return t, clock, vin, q, qb


def decisions(wave, count=4, level=0.02):
    t, clock, vin, q, qb = wave
    return sampler.draw_decisions(t, clock, vin, q, qb, VDD, level, FIRST_EDGE - PERIOD / 4, count)


def write_wrdata(path, wave):
    t, clock, vin, q, qb = wave
    np.savetxt(path, np.column_stack([t, clock, vin, q, qb]), fmt="%.9e")


# known answers

def test_resolve_time_is_the_later_output_entering_its_band():
    print("sampler: known answer from linear output ramps")
    found = decisions(synthetic([1, -1, -1, 1]))
    worst, wrong = sampler.summarise(found)
    assert worst == pytest.approx(39e-12, abs=0.05e-12)
    assert wrong == 0
    assert [d.decided for d in found] == [1, -1, -1, 1]
    assert found[2].delay == 0.0


def test_slower_ramp_doubles_the_delay_it_sets():
    # qb ramp of 60 ps from 12 ps reaches 10% after 66 ps, well inside the evaluate phase
    found = decisions(synthetic([1, -1, -1, 1], qb_timing=(12e-12, 60e-12)))
    assert sampler.summarise(found)[0] == pytest.approx(66e-12, abs=0.05e-12)


def test_q_alone_can_set_the_delay():
    found = decisions(synthetic([1, -1, -1, 1], q_timing=(30e-12, 20e-12), qb_timing=(5e-12, 10e-12)))
    assert sampler.summarise(found)[0] == pytest.approx(48e-12, abs=0.05e-12)


def test_decision_full_only_after_the_clock_falls_is_timed_to_its_band():
    # q reaches 90% at 40 + 90 = 130 ps, after the clock has fallen at 83 ps
    found = decisions(synthetic([1, -1, -1, 1], q_timing=(40e-12, 100e-12), qb_timing=(10e-12, 10e-12)))
    assert found[0].delay == pytest.approx(130e-12, abs=0.05e-12)
    assert found[0].decided == 1


def test_glitch_on_a_repeated_decision_counts():
    t, clock, vin, q, qb = synthetic([1, 1, -1, -1], previous=-1)
    edge = FIRST_EDGE + PERIOD
    dip = (t > edge + 10e-12) & (t < edge + 25e-12)
    q = np.where(dip, 0.5 * VDD, q)
    found = decisions((t, clock, vin, q, qb))
    assert found[1].delay == pytest.approx(25e-12, abs=0.2e-12)
    assert found[1].decided == 1


# signs

def test_swapped_outputs_are_all_wrong():
    print("sampler: q and qb swapped")
    t, clock, vin, q, qb = synthetic([1, -1, -1, 1])
    worst, wrong = sampler.summarise(decisions((t, clock, vin, qb, q)))
    assert wrong == 4


def test_swapped_input_is_all_wrong():
    t, clock, vin, q, qb = synthetic([1, -1, -1, 1])
    assert sampler.summarise(decisions((t, clock, -vin, q, qb)))[1] == 4


def test_one_wrong_decision_is_counted_once():
    # the sampler holds + where the input went -
    t, clock, vin, q, qb = synthetic([1, 1, 1, 1])
    edge = FIRST_EDGE + 2 * PERIOD
    vin = np.where((t >= edge - PERIOD / 2) & (t < edge + PERIOD / 2), -0.02, vin)
    assert sampler.summarise(decisions((t, clock, vin, q, qb)))[1] == 1


def test_unresolved_decision_is_wrong_and_takes_the_whole_cycle():
    t, clock, vin, q, qb = synthetic([1, -1, -1, 1])
    edge = FIRST_EDGE + 3 * PERIOD
    late = t >= edge
    q = np.where(late, 0.5 * VDD, q)
    qb = np.where(late, 0.5 * VDD, qb)
    found = decisions((t, clock, vin, q, qb))
    assert found[3].decided == 0
    assert found[3].delay == pytest.approx(PERIOD, abs=0.05e-12)
    assert sampler.summarise(found)[1] == 1


def test_input_that_has_not_settled_fails():
    t, clock, vin, q, qb = synthetic([1, -1, -1, 1])
    with pytest.raises(MeasureError, match="not settled"):
        decisions((t, clock, vin * 0.2, q, qb))


# worst case in both orders

def test_worst_is_taken_in_either_order():
    fast = decisions(synthetic([1, -1, -1, 1]))
    slow = decisions(synthetic([1, -1, -1, 1], qb_timing=(12e-12, 50e-12)))
    for order in (fast + slow, slow + fast):
        assert sampler.summarise(order)[0] == pytest.approx(57e-12, abs=0.05e-12)


def test_no_decisions_fails():
    with pytest.raises(MeasureError):
        sampler.summarise([])


def test_too_few_clock_edges_fail():
    with pytest.raises(MeasureError, match="rising clock edges"):
        decisions(synthetic([1, -1]), count=4)


# files

def test_file_round_trip_gives_the_known_answer(tmp_path):
    print("sampler: waveform file read back")
    path = tmp_path / "sampler_1.txt"
    wave = synthetic([1, 1, -1, -1])
    write_wrdata(path, wave)
    stop = float(wave[0][-1])
    found, (worst, wrong) = sampler.measure_draw(path, VDD, FIRST_EDGE - PERIOD / 4, stop)
    assert len(found) == len(sampler.PATTERN)
    assert worst == pytest.approx(39e-12, abs=0.05e-12)
    assert wrong == 0


def test_missing_file_fails_and_names_it(tmp_path):
    path = tmp_path / "sampler_7.txt"
    with pytest.raises(SystemExit, match="sampler_7.txt"):
        sampler.measure_draw(path, VDD, 0.0, 1e-9)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "sampler_8.txt"
    path.write_text("")
    with pytest.raises(SystemExit, match="sampler_8.txt"):
        sampler.measure_draw(path, VDD, 0.0, 1e-9)


def test_garbled_file_fails_and_names_it(tmp_path):
    path = tmp_path / "sampler_9.txt"
    write_wrdata(path, synthetic([1, -1, -1, 1]))
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-11 0.7 nonsense 0.0 0.7"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="sampler_9.txt"):
        sampler.measure_draw(path, VDD, FIRST_EDGE - PERIOD / 4, 1e-9)


def test_file_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "sampler_10.txt"
    t, clock, vin, q, qb = synthetic([1, -1, -1, 1])
    np.savetxt(path, np.column_stack([t, clock, vin, q]))
    with pytest.raises(SystemExit, match="sampler_10.txt"):
        sampler.measure_draw(path, VDD, FIRST_EDGE - PERIOD / 4, float(t[-1]))


def test_file_cut_short_fails(tmp_path):
    path = tmp_path / "sampler_11.txt"
    wave = synthetic([1, -1, -1, 1])
    write_wrdata(path, wave)
    with pytest.raises(SystemExit, match="before the end of the run"):
        sampler.measure_draw(path, VDD, FIRST_EDGE - PERIOD / 4, float(wave[0][-1]) + 100e-12)
