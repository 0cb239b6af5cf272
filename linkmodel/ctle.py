"""CTLE."""

import numpy as np
from scipy import optimize

from .constants import CTLE_CODES

STAGES = 2
DC_GAIN = 0.52
STAGE_POLE_HZ = 3e9
OUTPUT_POLE_HZ = 25e9
BOOST_FREQ = 6e9
BOOST_CODE0_DB = 3.5
BOOST_CODE31_DB = 13.0
DC_LOSS_PER_BOOST = 0.2

# The large-signal ratio is measured at the pattern's lines up to about 8 GHz, above which the pad holds too
# little to divide by. It fades to 1 by 10 GHz, so that the AC response stands above.
LARGE_SIGNAL_TOP_HZ = 8e9
LARGE_SIGNAL_FADE_HZ = 10e9


def stage(freq, zero_hz, pole_hz=STAGE_POLE_HZ, output_pole_hz=OUTPUT_POLE_HZ):
    # Degenerated pair: zero, degeneration pole and load pole
    s = 1j * freq
    return (1 + s / zero_hz) / ((1 + s / pole_hz) * (1 + s / output_pole_hz))


def boost_db(freq, response):
    at = np.interp(BOOST_FREQ, freq, np.abs(response))
    return 20 * np.log10(at / np.abs(response[0]))


def zero_for_boost(target_db):
    # Find the zero that gives the two stages the target boost at 6 GHz
    def error(log_zero):
        single = stage(np.array([1.0, BOOST_FREQ]), 10 ** log_zero)
        return STAGES * 20 * np.log10(abs(single[1]) / abs(single[0])) - target_db

    return 10 ** optimize.brentq(error, 7.0, np.log10(STAGE_POLE_HZ), xtol=1e-9)


def nominal_response(freq):
    # Boost in even dB steps from code 0 to code 31
    targets = np.linspace(BOOST_CODE0_DB, BOOST_CODE31_DB, CTLE_CODES)
    responses = np.empty((CTLE_CODES, freq.size), dtype=complex)
    for code, target in enumerate(targets):
        # The pole stays put while the zero moves down, so the boost is a shelf from about 1 GHz on. The DC
        # gain falls 0.2 dB a dB of boost, which makes over-equalizing a short cable cost eye height.
        dc_gain = DC_GAIN * 10 ** (-DC_LOSS_PER_BOOST * (target - BOOST_CODE0_DB) / 20)
        responses[code] = dc_gain * stage(freq, zero_for_boost(target)) ** STAGES
    return responses


def large_signal_ratio(freq, lines, ratio):
    # Hold below the first line, fade from the last line to the fade frequency
    ratio = np.asarray(ratio, dtype=complex)
    exponent = np.interp(freq, lines, np.log(np.abs(ratio))) + 1j * np.interp(freq, lines, np.unwrap(np.angle(ratio)))
    fade = np.clip((LARGE_SIGNAL_FADE_HZ - freq) / (LARGE_SIGNAL_FADE_HZ - lines[-1]), 0.0, 1.0)
    return np.exp(np.where(freq > lines[-1], fade, 1.0) * exponent)


def response(params, code, cable="14"):
    # Small-signal response times the large-signal ratio through the cable at the code
    return params.ctle[code] * large_signal_ratio(params.freq, params.ls_freq, params.ls_ratio(cable)[code])
