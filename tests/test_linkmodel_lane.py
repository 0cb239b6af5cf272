# Lane bit loop

import time
from pathlib import Path

import numpy as np
import pytest

from linkmodel import code_table
from linkmodel.lane import LaneModel, model_eye
from linkmodel.params import nominal_params
from measure.bits import compare, prbs7

SETTLE_BITS = 400


@pytest.fixture(scope="module")
def params():
    return nominal_params()


@pytest.fixture(scope="module")
def codes(params):
    model = LaneModel(params)
    best = model.best_code()
    return best, model.centre_code(best)


def errors_against_sent(model, received, skip=SETTLE_BITS):
    sent = model.sent_bits(received.size + 200)
    errors, compared, _ = compare(sent, received[skip:], received.size - skip - 100)
    return errors, compared


def test_million_bits_within_a_cpu_minute(params, codes):
    print("one million bits, CPU time")
    best, centre = codes
    model = LaneModel(params, jitter_rms=1e-12, noise_rms=1e-3)
    started = time.process_time()
    data, edge = model.run(best, 4, centre, 125_000)
    spent = time.process_time() - started
    print(f"{data.size} bits in {spent:.1f} CPU s, {data.size / spent:.3g} bits per CPU second")
    assert data.size == 1_000_000 and edge.size == 1_000_000
    assert spent < 60


def test_error_free_at_the_eye_centre(params, codes):
    print("100,000 bits at 14.2 dB, best code, eye centre")
    best, centre = codes
    model = LaneModel(params, jitter_rms=1e-12, noise_rms=1e-3)
    data, _ = model.run(best, 4, centre, 12_550)
    errors, compared = errors_against_sent(model, data)
    print(f"{errors} errors in {compared} bits")
    assert compared >= 100_000
    assert errors == 0


def test_cycle_matches_run(params, codes):
    best, centre = codes
    stepped = LaneModel(params)
    whole = LaneModel(params)
    pairs = [stepped.cycle(best, 4, centre) for _ in range(50)]
    data, edge = whole.run(best, 4, centre, 50)
    assert np.array_equal(np.concatenate([pair[0] for pair in pairs]), data)
    assert np.array_equal(np.concatenate([pair[1] for pair in pairs]), edge)


def block_lag(model, received, start):
    # Lag of sent bits behind received ones, modulo the PRBS7 period
    _, _, lag = compare(model.sent_bits(received.size + 200)[:start + 300], received[start:start + 100], 100)
    return (lag - start) % 127


@pytest.mark.parametrize("ppm, slips", [(1000.0, 2), (-1000.0, -2)])
def test_frequency_offset_direction(params, codes, ppm, slips):
    print(f"static phase at {ppm:+.0f} ppm")
    best, centre = codes
    model = LaneModel(params, ppm=ppm)
    data, _ = model.run(best, 4, centre, 400)
    # A faster transmitter gets two bits ahead of the receiver in 2,000 bits
    early, late = block_lag(model, data, 500), block_lag(model, data, 2500)
    assert (late - early) % 127 == slips % 127


def test_phase_turns_through_code_zero_smoothly(params):
    print("data code stepped through 127 to 0")
    model = LaneModel(params)
    phases = []
    for code in list(range(120, 128)) + list(range(0, 8)):
        model.cycle(10, 4, code)
        phases.append(model.data_phase)
    steps = np.diff(phases)
    assert np.all(steps > 0) and np.all(steps < 3e-12)
    model.cycle(10, 4, 6)
    assert model.data_phase - phases[-1] == pytest.approx(-(phases[-1] - phases[-2]), abs=1e-18)


def test_injected_errors_reach_the_wire(params, codes):
    print("three injected errors")
    best, centre = codes
    model = LaneModel(params)
    model.run(best, 4, centre, 100)
    first = model.inject_error(3)
    data, _ = model.run(best, 4, centre, 200)
    received = np.concatenate([np.zeros(800, dtype=np.uint8), data])
    errors, _ = errors_against_sent(model, received, skip=SETTLE_BITS + 400)
    assert errors == 0
    clean = prbs7(received.size + 200)
    assert np.count_nonzero(model.sent_bits(clean.size) != clean) == 3
    assert first > 0


def test_dead_transmitter_decides_on_offset_and_noise(params, codes):
    print("dead transmitter")
    best, centre = codes
    quiet = nominal_params()
    quiet.sampler_offset = 2e-3
    data, edge = LaneModel(quiet, pattern="dead").run(best, 4, centre, 100)
    assert data.all() and edge.all()
    data, _ = LaneModel(params, pattern="dead", noise_rms=1e-3).run(best, 4, centre, 500)
    assert 0.4 < data.mean() < 0.6


def test_nominal_cable_reach():
    print("best-eye code at 4 and 19 dB, errors at 35 dB")
    # PRBS7 still leaves a window of about 0.3 UI open at 30 dB, so the closed case is taken further out
    assert LaneModel(nominal_params(4.0)).best_code() == 0
    assert LaneModel(nominal_params(19.0)).best_code() == 31
    far = LaneModel(nominal_params(35.0))
    assert np.max(far.eye_heights()) < 0
    data, _ = far.run(31, 4, far.centre_code(31), 300)
    errors, _ = errors_against_sent(far, data)
    assert errors > 0


def test_model_eye_against_the_pulse_eye(params, codes):
    print("model eye at the CTLE output")
    best, _ = codes
    bits = prbs7(400)
    model = LaneModel(params)
    predicted = model.eye_heights()[best]
    height, width = model_eye(params, best, bits, 6e-9, 30e-9)
    print(f"height {height * 1e3:.1f} mV, width {width:.3f} UI, pulse estimate {predicted * 1e3:.1f} mV")
    assert height == pytest.approx(predicted, rel=0.2)
    assert 0.5 < width < 1.0


def test_edge_slice_on_its_own_code(params, codes):
    print("edge slice moved onto the data code")
    best, centre = codes
    model = LaneModel(params)
    for _ in range(20):
        data, edge = model.cycle(best, 4, centre)
    for _ in range(20):
        data, edge = model.cycle(best, 4, centre, edge_code=centre)
    assert np.array_equal(data, edge)


def test_model_carries_the_table_lines(params):
    model = LaneModel(params)
    assert len(model.ctle_lines) == 32
    assert sum(model.ctle_lines[12]) == 12 and model.ctle_lines[12][-1] == 1


def test_faulty_table_stops_the_model(params, monkeypatch):
    faulty = Path(__file__).resolve().parent / "cases" / "ctle_code_table_not_thermometer.sp"
    monkeypatch.setattr(code_table, "TABLE", faulty)
    with pytest.raises(SystemExit, match="ctle_code_table_not_thermometer.sp") as stop:
        LaneModel(params)
    assert "code 9" in str(stop.value) and "therm5 low" in str(stop.value)
