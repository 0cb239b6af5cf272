"""Data and edge samplers."""

import numpy as np


def aperture(freq, width):
    # Gaussian sampling window of rms width in seconds
    return np.exp(-0.5 * (2 * np.pi * freq * width) ** 2)


def decide(v, offset):
    # The offset adds to the input, so an input of -offset is the threshold
    return (np.asarray(v) + offset > 0).astype(np.uint8)
