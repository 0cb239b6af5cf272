"""Limiting amplifier."""

import numpy as np

from .constants import SWING_CODES

NOMINAL_GAIN = 8.0
NOMINAL_POLE_HZ = 12e9
NOMINAL_DELAY = 20e-12
NOMINAL_SWING_LOW = 0.200
NOMINAL_SWING_STEP = 0.014


def nominal_swing():
    return NOMINAL_SWING_LOW + NOMINAL_SWING_STEP * np.arange(SWING_CODES)


def pure_delay(params):
    # The pole already delays a zero crossing by about 1/(2*pi*fp), so only the rest is a plain delay
    return params.limiter_delay - 1 / (2 * np.pi * params.limiter_pole_hz)


def response(params, freq):
    # Small-signal gain, single pole and the plain delay
    pole = 1 / (1 + 1j * freq / params.limiter_pole_hz)
    return params.limiter_gain * pole * np.exp(-2j * np.pi * freq * pure_delay(params))


def half_swing(params, swing_code):
    return params.limiter_swing[swing_code] / 2


def limit(v, half):
    # Saturate softly at half the peak-to-peak swing; the slope at 0 V stays 1
    return half * np.tanh(v / half)
