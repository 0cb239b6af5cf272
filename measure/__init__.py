"""Lane measurements."""

import math

import numpy as np


class MeasureError(ValueError):
    """Raised when a measurement cannot be made from the data given."""


def as_series(t, y, name="signal"):
    """Return t and y as float arrays after checking that they form a usable waveform.

    Time must be strictly increasing, and every value finite.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1:
        raise MeasureError(f"{name}: time and values must be one-dimensional")
    if t.size != y.size:
        raise MeasureError(f"{name}: {t.size} time points but {y.size} values")
    if t.size < 2:
        raise MeasureError(f"{name}: needs at least two samples, has {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: non-finite time or value")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{name}: time is not strictly increasing at sample {index} (t = {t[index]:.6g})")
    return t, y


def positive_number(value, name):
    """Return value as a float after checking that it is finite and above zero."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be finite and positive, got {value!r}")
    return value


def finite_number(value, name):
    """Return value as a float after checking that it is finite."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value!r}")
    return value
