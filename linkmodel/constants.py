"""Link rates, code counts and frequency grid."""

import numpy as np

# Bit and word timing
BIT_RATE = 12e9
UI = 1.0 / BIT_RATE
PERIOD = 2 * UI
WORD_BITS = 16
WORD = WORD_BITS * UI

# Launch and first clock edge
TX_START = 100e-12
TX_EDGE = 20e-12
CLOCK_START = 7.5e-12

# Cables by name: the 1 m assembly (14 dB at 6 GHz), the 1.213 m one (17 dB) and the short assembly
CABLES = ("14", "17", "short")

# Code counts
CTLE_CODES = 32
SWING_CODES = 8
PI_CODES = 128
EDGE_CODE_SHIFT = 32

# Frequency grid of every response
FREQ_STEP = 10e6
FREQ_POINTS = 8000


def frequency_grid(step=FREQ_STEP, points=FREQ_POINTS):
    return step * np.arange(1, points + 1)
