"""Fits from block simulations."""

import math

import numpy as np

from . import channel, clock
from .constants import PERIOD, PI_CODES
from .params import ParamsError

SETTLE_TIME = 3e-9
FIT_STEP = 0.5e-12
WORST_RESIDUAL = 0.3


class FitError(ParamsError):
    """Raised when simulation output cannot be fitted."""


def series(name, values, length=None, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < 2:
        raise FitError(f"{name} must be one-dimensional with at least two points, has shape {array.shape}")
    if length is not None and array.size != length:
        raise FitError(f"{name} has {array.size} points, expected {length}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a non-finite value")
    return array


def increasing(name, values):
    array = series(name, values)
    if np.any(np.diff(array) <= 0):
        raise FitError(f"{name} is not strictly increasing")
    return array


def filter_through(t, v, freq, response):
    """Linear response of a transient record v(t) to a filter sampled at freq, on a uniform grid."""
    grid = np.arange(t[0], t[-1], FIT_STEP)
    samples = np.interp(grid, t, v)
    length = 1 << int(math.ceil(math.log2(2 * samples.size)))
    harmonics = np.fft.rfftfreq(length, FIT_STEP)
    values = np.zeros(harmonics.size, dtype=complex)
    inside = (harmonics >= freq[0]) & (harmonics <= freq[-1])
    values[inside] = channel.interpolate_smooth(freq, response, harmonics[inside])
    # Hold the lowest point's magnitude down to DC, where the response is real
    values[harmonics < freq[0]] = abs(response[0])
    out = np.fft.irfft(np.fft.rfft(samples, n=length) * values, n=length)[:samples.size]
    return grid, out


def ctle_scale(t, v_pad, v_ctle, freq, ctle_response):
    """Large-signal factor of one code: least-squares ratio of the transient CTLE output to the linear one."""
    t = increasing("t", t)
    v_pad = series("v_pad", v_pad, t.size)
    v_ctle = series("v_ctle", v_ctle, t.size)
    freq = increasing("freq", freq)
    ctle_response = series("ctle_response", ctle_response, freq.size, complex)
    if freq[0] <= 0:
        raise FitError("freq must start above 0 Hz")
    if t[-1] - t[0] <= 2 * SETTLE_TIME:
        raise FitError(f"the transient spans {t[-1] - t[0]:.3g} s, too short to drop the first {SETTLE_TIME:.3g} s")

    # Predict from the pad voltage and drop the start-up
    grid, predicted = filter_through(t, v_pad, freq, ctle_response)
    measured = np.interp(grid, t, v_ctle)
    keep = grid >= t[0] + SETTLE_TIME
    predicted, measured = predicted[keep], measured[keep]

    # Least squares and its residual
    energy = float(np.dot(predicted, predicted))
    if energy <= 0:
        raise FitError("the linear prediction is zero: the pad record carries no signal")
    scale = float(np.dot(measured, predicted)) / energy
    residual = np.sqrt(np.mean((measured - scale * predicted) ** 2)) / np.sqrt(np.mean(measured ** 2))
    if scale <= 0 or residual > WORST_RESIDUAL:
        raise FitError(f"bad large-signal fit: scale {scale:.3g}, residual {residual:.1%} of the CTLE output")
    return scale


def limiter_fit(freq, gain_complex):
    """(dc_gain, pole_hz) of the limiter: its largest gain and where it first falls 3 dB below it."""
    freq = increasing("freq", freq)
    gain = np.abs(series("gain", gain_complex, freq.size, complex))
    peak = int(np.argmax(gain))
    if gain[peak] <= 0:
        raise FitError("the limiter gain is zero everywhere")
    corner = gain[peak] / math.sqrt(2)
    below = np.nonzero(gain[peak:] < corner)[0]
    if below.size == 0:
        raise FitError("the limiter gain never falls 3 dB below its peak on the grid")
    upper = peak + int(below[0])
    lower = upper - 1

    # Interpolate on log frequency and dB
    x = np.log10(freq[[lower, upper]])
    y = 20 * np.log10(gain[[lower, upper]])
    target = 20 * np.log10(corner)
    pole = 10 ** (x[0] + (target - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))
    return float(gain[peak]), float(pole)


def clock_delay_fit(codes, delays):
    """Delay at all 128 codes from a few measured codes, following the ideal interpolator phase in between."""
    codes = series("codes", codes)
    delays = series("delays", delays, codes.size)
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= PI_CODES):
        raise FitError(f"codes must be whole numbers from 0 to {PI_CODES - 1}")
    if np.any(np.diff(codes) <= 0):
        raise FitError("codes must be strictly increasing")
    codes = codes.astype(int)
    ideal = clock.ideal_delays()

    # Residual of each measurement against the ideal phase, unwrapped along the codes
    residual = (delays - ideal[codes]) % PERIOD
    residual = np.unwrap(residual, period=PERIOD)

    # Interpolate the residual round the circle, the last code running on to the first
    around = np.concatenate([codes, [codes[0] + PI_CODES]])
    residual_around = np.concatenate([residual, [residual[0] + round((residual[-1] - residual[0]) / PERIOD) * PERIOD]])
    all_codes = np.arange(PI_CODES)
    shifted = np.where(all_codes < codes[0], all_codes + PI_CODES, all_codes)
    return np.mod(ideal + np.interp(shifted, around, residual_around), PERIOD)


def sampler_offset_fit(levels, decisions):
    """Input-referred offset (V) from decisions at DC input levels: the level where the ones begin, negated."""
    levels = series("levels", levels)
    decisions = series("decisions", decisions, levels.size)
    if not np.all((decisions == 0) | (decisions == 1)):
        raise FitError("decisions must be 0 or 1")
    order = np.argsort(levels)
    levels, decisions = levels[order], decisions[order]
    if np.any(np.diff(decisions) < 0):
        raise FitError("decisions do not rise with the input level")
    if decisions[0] == 1 or decisions[-1] == 0:
        raise FitError("the levels do not bracket the threshold")
    first_one = int(np.argmax(decisions == 1))
    return -0.5 * float(levels[first_one - 1] + levels[first_one])


def sampler_aperture_fit(delays, thresholds):
    """RMS width (s) of the aperture from the smallest narrow pulse that flips the decision at each delay."""
    delays = increasing("delays", delays)
    thresholds = series("thresholds", thresholds, delays.size)
    if np.any(thresholds <= 0):
        raise FitError("thresholds must be positive")
    weight = 1 / thresholds
    weight = weight / weight.sum()
    mean = float(np.sum(weight * delays))
    return math.sqrt(float(np.sum(weight * (delays - mean) ** 2)))


def sampler_fit(levels, decisions, delays, thresholds):
    return sampler_offset_fit(levels, decisions), sampler_aperture_fit(delays, thresholds)


def rectifier_fit(mean_squares, outputs):
    """Rectifier gain (V/V^2): slope of the output against the mean square input, by least squares."""
    mean_squares = series("mean_squares", mean_squares)
    outputs = series("outputs", outputs, mean_squares.size)
    if np.ptp(mean_squares) <= 0:
        raise FitError("mean_squares must not all be equal")
    slope, _ = np.polyfit(mean_squares, outputs, 1)
    if slope <= 0:
        raise FitError(f"the rectifier output does not rise with its input (slope {slope:.3g})")
    return float(slope)


def rectifier_tau_fit(t, v):
    """Time constant (s) of a settling rectifier output, from the time to settle 63% of its step."""
    t = increasing("t", t)
    v = series("v", v, t.size)
    start, end = v[0], v[-1]
    if end == start:
        raise FitError("the rectifier output does not move")
    progress = (v - start) / (end - start)
    reached = np.nonzero(progress >= 1 - math.exp(-1))[0]
    index = int(reached[0])
    if index == 0:
        raise FitError("the rectifier output settles within the first sample")
    fraction = (1 - math.exp(-1) - progress[index - 1]) / (progress[index] - progress[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]) - t[0])


def worst_offset(values):
    """The signed value of largest magnitude (the first one on a tie)."""
    try:
        values = np.atleast_1d(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise FitError("values are not numeric") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("values must be a finite, non-empty list")
    return float(values[int(np.argmax(np.abs(values)))])
