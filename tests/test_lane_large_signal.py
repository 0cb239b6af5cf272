# Large-signal drop at every code

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402


def test_all_gives_every_code():
    assert lane.sweep_codes(" all ") == list(range(32))


def test_codes_kept_in_the_order_given():
    assert lane.sweep_codes("31 0 7") == [31, 0, 7]


@pytest.mark.parametrize("text, words", [
    ("", "not ''"),
    ("0 x", "not '0 x'"),
    ("0 -1", "not '0 -1'"),
    ("0 3.5", "not '0 3.5'"),
    ("ALL", "not 'ALL'"),
    ("0 32", "CTLE code 32, past its range of 0 to 31"),
    ("5 0 5", "names a code twice"),
])
def test_bad_codes_name_the_value(text, words):
    with pytest.raises(SystemExit, match=words):
        lane.sweep_codes(text)


def test_worst_drop_is_the_largest():
    drops = {0: 0.26, 14: 1.48, 28: 1.48, 31: 0.71}
    assert lane.worst_drop(drops, [0, 14, 28, 31]) == (14, 1.48)
    assert lane.worst_drop(drops, [31, 0]) == (31, 0.71)


def test_worst_drop_of_negative_drops():
    assert lane.worst_drop({0: -0.36, 31: -0.85}, [0, 31]) == (0, -0.36)


@pytest.mark.parametrize("drops, codes, words", [
    ({0: 0.2}, [0, 31], "no large-signal drop at code 31"),
    ({}, [], "no CTLE code to judge"),
    ({0: 0.2, 31: float("nan")}, [0, 31], "at code 31 is nan"),
])
def test_missing_or_garbled_drop_fails(drops, codes, words):
    with pytest.raises(lane.MeasureError, match=words):
        lane.worst_drop(drops, codes)


def test_window_shift_to_the_picosecond():
    assert lane.window_shift(4.7812e-9, 1.7501e-9) == pytest.approx(3.031e-9, abs=1e-15)
    assert lane.window_shift(4.78e-9, 4.78e-9) == 0.0
