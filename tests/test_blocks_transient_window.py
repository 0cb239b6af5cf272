# Stepped CTLE run of bench blocks

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
from linkmodel import channel, fit  # noqa: E402
from linkmodel.constants import UI  # noqa: E402
from linkmodel.params import nominal_params  # noqa: E402


def flight_through(length):
    params = nominal_params()
    pad = channel.nominal_pad(params.freq, 14.2 * length, length)
    return blocks.cable_flight(params.freq, pad, params.ctle[0])


def test_windows_follow_the_cable():
    print("the first code's period starts after the flight through its own cable")
    codes = blocks.stepped_codes(15)
    _, long = blocks.stepped_windows(flight_through(1.0), codes)
    _, short = blocks.stepped_windows(flight_through(0.35), codes)
    assert long[0][0] - short[0][0] == pytest.approx(0.65 * channel.DELAY_PER_METRE, rel=0.05)
    assert long[-1][1] - long[0][0] == pytest.approx(short[-1][1] - short[0][0])


def test_a_record_that_stops_inside_the_last_period_fails():
    print("a record cut short of the last code's period cannot be fitted")
    _, windows = blocks.stepped_windows(flight_through(0.35), [0, 13, 15, 17, 31])
    t = np.arange(0.0, windows[-1][1] - 10 * UI, 1e-12)
    wave = 0.1 * np.sin(2 * np.pi * 1.5e9 * t)
    with pytest.raises(fit.FitError, match=r"the record spans 0\.000 to \d+\.\d+ ns, not the period from"):
        fit.period_response(t, wave, 0.8 * wave, windows[-1][0], blocks.PRBS7_BITS, UI)


def test_a_later_landing_is_stepped_again_only_when_unmeasured():
    print("a landing that a run has stepped needs no further run; any other landing does")
    first = [{"codes": blocks.stepped_codes(20)}]
    assert not blocks.outside(20, first)
    assert not blocks.outside(18, first)
    assert not blocks.outside(31, first)
    assert blocks.outside(21, first)
    assert blocks.outside(26, first)
    assert not blocks.outside(26, first + [{"codes": [24, 26, 28]}])
    assert blocks.AGAIN_STEPPINGS >= 1