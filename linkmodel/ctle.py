"""CTLE."""

import numpy as np
from scipy import optimize

from .params import CTLE_CODES

STAGES = 2
DC_GAIN = 0.33
DEGENERATION = 3.0
OUTPUT_POLE_HZ = 25e9
BOOST_FREQ = 6e9
BOOST_CODE0_DB = 3.5
BOOST_CODE31_DB = 13.0


def stage(freq, zero_hz, degeneration=DEGENERATION, output_pole_hz=OUTPUT_POLE_HZ):
    # Degenerated pair: the zero of Rs*Ceff, its pole (1 + gm*Rs/2) above, and the load pole
    s = 1j * freq
    return (1 + s / zero_hz) / ((1 + s / (degeneration * zero_hz)) * (1 + s / output_pole_hz))


def boost_db(freq, response):
    at = np.interp(BOOST_FREQ, freq, np.abs(response))
    return 20 * np.log10(at / np.abs(response[0]))


def zero_for_boost(target_db):
    # Find the zero that gives the two stages the target boost at 6 GHz
    def error(log_zero):
        single = stage(np.array([1.0, BOOST_FREQ]), 10 ** log_zero)
        return STAGES * 20 * np.log10(abs(single[1]) / abs(single[0])) - target_db

    return 10 ** optimize.brentq(error, 8.0, 12.0, xtol=1e-9)


def nominal_response(freq):
    # Boost in even dB steps from code 0 to code 31
    targets = np.linspace(BOOST_CODE0_DB, BOOST_CODE31_DB, CTLE_CODES)
    responses = np.empty((CTLE_CODES, freq.size), dtype=complex)
    per_stage_gain = DC_GAIN ** (1 / STAGES)
    for code, target in enumerate(targets):
        responses[code] = (per_stage_gain * stage(freq, zero_for_boost(target))) ** STAGES
    return responses


def response(params, code):
    # Small-signal response scaled by the large-signal factor of the code
    return params.ctle[code] * params.ctle_scale[code]
