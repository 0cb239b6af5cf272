"""Interpolator and clock path."""

import numpy as np

from pi.encode import ideal_phase_deg

from .constants import EDGE_CODE_SHIFT, PERIOD, PI_CODES

NOMINAL_FIXED_DELAY = 67e-12


def ideal_delay(code):
    return ideal_phase_deg(int(code) % PI_CODES) / 360.0 * PERIOD


def ideal_delays():
    return np.array([ideal_delay(code) for code in range(PI_CODES)])


def nominal_delay(fixed=NOMINAL_FIXED_DELAY):
    return np.mod(fixed + ideal_delays(), PERIOD)


def edge_code(code):
    return (int(code) + EDGE_CODE_SHIFT) % PI_CODES


def phase_move(delays, old_code, new_code):
    # Take the shorter way round, as the interpolator does when it steps
    move = delays[int(new_code) % PI_CODES] - delays[int(old_code) % PI_CODES]
    return (move + PERIOD / 2) % PERIOD - PERIOD / 2


def edge_lag(delays, code):
    # Edge clock behind the data clock, between 0 and one PERIOD
    return (delays[edge_code(code)] - delays[int(code) % PI_CODES]) % PERIOD
