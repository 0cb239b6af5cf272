# Lane bench pick and stimulus

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_lane():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()
UI = lane.UI


def synthetic_pulse(cursors, main_index, dt):
    # one sample a cursor at the centre of each UI, linear in between
    per_ui = int(round(UI / dt))
    t = np.arange(len(cursors) * per_ui) * dt
    centres = (np.arange(len(cursors)) + 0.5) * UI
    return t, np.interp(t, centres, cursors), centres[main_index]


def test_flat_channel_returns_the_launched_pulse():
    # a lossless, delay-free response gives back one UI of 2 * TX_EMF
    f = np.arange(1, 20001) * 10e6
    t, pulse = lane.pulse_response(f, np.ones_like(f, dtype=complex))
    middle = np.argmin(np.abs(t - UI / 2))
    assert pulse[middle] == pytest.approx(2 * lane.TX_EMF, rel=0.02)
    assert abs(pulse[np.argmin(np.abs(t - 2 * UI))]) < 0.02
    assert abs(pulse[np.argmin(np.abs(t - (100e-9 - UI)))]) < 0.02


def test_delay_moves_the_pulse_later():
    f = np.arange(1, 20001) * 10e6
    delay = 1e-9
    t, pulse = lane.pulse_response(f, np.exp(-2j * np.pi * f * delay))
    high = t[pulse > lane.TX_EMF]
    assert high[0] == pytest.approx(delay, abs=2e-12)
    assert high[-1] == pytest.approx(delay + UI, abs=2e-12)


def test_pulse_eye_subtracts_every_cursor_magnitude():
    dt = UI / 64
    cursors = [0.0, 0.0, 0.0, 0.05, 0.5, 0.1, -0.08, 0.02, 0.0, 0.0]
    t, pulse, centre = synthetic_pulse(cursors, 4, dt)
    height, when = lane.pulse_eye(t, pulse)
    assert height == pytest.approx(2 * (0.5 - 0.05 - 0.1 - 0.08 - 0.02), abs=1e-9)
    assert when == pytest.approx(centre, abs=dt)


def test_pulse_eye_closed_when_isi_exceeds_main():
    dt = UI / 64
    cursors = [0.0, 0.0, 0.0, 0.3, 0.4, 0.3, 0.0, 0.0]
    t, pulse, _ = synthetic_pulse(cursors, 4, dt)
    height, _ = lane.pulse_eye(t, pulse)
    assert height < 0


def test_pwl_starts_at_zero_and_holds_the_last_level():
    text = lane.pwl([1, 1, 0, 1], 0.4).replace("\n+ ", " ")
    values = [float(item) for item in text.split(",")]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.0 and times[0] == 0.0
    assert levels[-1] == 0.4
    assert times[-1] > lane.TX_START + 4 * UI
    assert all(b >= a for a, b in zip(times, times[1:]))
    # the first edge is centred on the first bit boundary
    assert (times[1] + times[2]) / 2 == pytest.approx(lane.TX_START, abs=1e-15)
    assert levels[2] == 0.4


def test_pwl_negative_side_mirrors_positive():
    positive = lane.pwl([1, 0, 0, 1], 0.4).replace("\n+ ", " ")
    negative = lane.pwl([1, 0, 0, 1], -0.4).replace("\n+ ", " ")
    p = [float(item) for item in positive.split(",")][1::2]
    n = [float(item) for item in negative.split(",")][1::2]
    assert p == [-value for value in n]


def test_read_complex_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(SystemExit):
        lane.read_complex(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e6 0.5 0.1\n2e6 nan 0.2\n")
    with pytest.raises(SystemExit):
        lane.read_complex(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e6 0.5\n2e6 0.4\n")
    with pytest.raises(SystemExit):
        lane.read_complex(short)


def test_read_complex_reads_real_and_imaginary(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1e6 0.5 -0.25\n2e6 0.4 0.1\n")
    f, values = lane.read_complex(good)
    assert list(f) == [1e6, 2e6]
    assert values[0] == complex(0.5, -0.25)
    assert values[1] == complex(0.4, 0.1)
