# Statistical opening

import json

import numpy as np
import pytest
from scipy import special

from linkmodel import stats
from linkmodel.constants import UI
from linkmodel.params import ParamsError, nominal_params

Q_1E12 = 7.034


def clean_pulse(step=UI / 64):
    # One UI of 1 V with edges of one sample centred on the bit boundaries, no ISI
    t = np.arange(-20 * UI, 20 * UI, step)
    return t, np.interp(t, [-step / 2, step / 2, UI - step / 2, UI + step / 2], [0, 1, 1, 0], left=0, right=0)


def test_clean_eye_opening_with_1ps_jitter():
    print("clean eye, 1 ps rms jitter: 1 UI less 2 x 7.03 ps")
    t, pulse = clean_pulse()
    phases, rates = stats.bathtub(t, pulse, [0.0], [1.0], 1e-12, phases_per_ui=512)
    width = stats.opening(phases, rates)
    assert width == pytest.approx(UI - 2 * Q_1E12 * 1e-12, abs=0.15e-12)


def test_error_rate_at_a_known_q():
    print("error rate 5 sigma inside one edge")
    t, pulse = clean_pulse()
    sigma = 4e-12
    phases, rates = stats.bathtub(t, pulse, [0.0], [1.0], sigma, phases_per_ui=512)
    # Phases run from the peak. The edge is resolved to about a tenth of a phase step, which moves a rate
    # 5 sigma out by a few percent.
    peak = t[int(np.argmax(pulse))]
    at = np.argmin(np.abs(peak + phases - 5 * sigma))
    expected = special.ndtr(-(peak + phases[at]) / sigma) + special.ndtr(-(UI - peak - phases[at]) / sigma)
    assert rates[at] == pytest.approx(expected, rel=0.15)


def test_noise_closes_a_small_eye():
    print("noise against a 10 mV eye")
    t, pulse = clean_pulse()
    pulse = 0.01 * pulse
    phases, rates = stats.bathtub(t, pulse, [0.0], [1.0], 0.0, sigma=0.01 / 8)
    assert stats.opening(phases, rates) > 0.5 * UI
    phases, rates = stats.bathtub(t, pulse, [0.0], [1.0], 0.0, sigma=0.01 / 5)
    assert stats.opening(phases, rates) == 0.0


def test_isi_cursor_reduces_the_margin():
    print("one post-cursor of 0.3 V against a 1 V main cursor")
    step = 1e-3
    rate = stats.isi_error_rate(1.0, np.array([0.3]), 0.0, 0.1, step)
    # Half the bits see 0.7 V of margin, half 1.3 V
    expected = 0.5 * (special.ndtr(-7.0) + special.ndtr(-13.0))
    assert rate == pytest.approx(expected, rel=0.05)
    shifted = stats.isi_error_rate(1.0, np.array([0.3]), 0.05, 0.1, step)
    expected = 0.25 * (special.ndtr(-6.5) + special.ndtr(-7.5) + special.ndtr(-12.5) + special.ndtr(-13.5))
    assert shifted == pytest.approx(expected, rel=0.05)


def test_histogram_spread_narrows_the_opening():
    print("phase histogram of two codes against one code")
    params = nominal_params()
    one = stats.opening_1e12(params, 24, 4, {40: 1})
    spread = stats.opening_1e12(params, 24, 4, {36: 1, 44: 1})
    assert 0.25 < one < 0.95
    step = params.clock_delay[44] - params.clock_delay[36]
    assert one - spread == pytest.approx(step / UI, abs=0.03)


@pytest.mark.parametrize("openings, expected", [({300: 0.41, -300: 0.38}, (-300, 0.38)),
                                                ({-300: 0.38, 300: 0.41}, (-300, 0.38)),
                                                ({300: 0.38, -300: 0.41}, (300, 0.38))])
def test_worst_opening_in_both_orders(openings, expected):
    assert stats.worst_opening(openings) == expected


def test_histogram_file_round_trip_and_failures(tmp_path):
    print("phase histogram files")
    path = tmp_path / "histograms.json"
    stats.save_phase_histograms(path, 17, 3, {300: {40: 5, 41: 2}, -300: {39: 7}})
    assert stats.load_phase_histograms(path) == (17, 3, {300.0: {40: 5.0, 41: 2.0}, -300.0: {39: 7.0}})
    with pytest.raises(ParamsError, match="absent.json"):
        stats.load_phase_histograms(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"ctle_code": 17, "histograms": {}}))
    with pytest.raises(ParamsError, match="garbled.json"):
        stats.load_phase_histograms(garbled)
    with pytest.raises(ParamsError):
        stats.histogram_offsets(np.zeros(128), {200: 1})
