"""Fits from block simulations."""

import math

import numpy as np

from . import channel, clock
from .constants import PERIOD, PI_CODES
from .params import ParamsError

LINE_TOP = 8e9
PERIOD_SAMPLES = 32
# PRBS7's lines up to 8 GHz lie within 3 dB of each other at the transmitter, and the 14 dB cable takes about 20 dB
# more at 8 GHz than at 100 MHz, so a line 60 dB under the strongest means a pad record that is not the pattern.
WEAKEST_LINE = 1e-3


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


def period_response(t, v_pad, v_ctle, start, bits, ui, top=LINE_TOP):
    """CTLE response at the lines of one whole pattern period from start: the output's Fourier series over the pad's."""
    t = increasing("t", t)
    v_pad = series("v_pad", v_pad, t.size)
    v_ctle = series("v_ctle", v_ctle, t.size)
    count = int(bits) * PERIOD_SAMPLES
    step = bits * ui / count
    stop = start + bits * ui
    if start < t[0] or stop > t[-1]:
        raise FitError(f"the record spans {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns, not the period from "
                       f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    # Fourier series of both records over the period
    grid = start + step * np.arange(count)
    pad = np.fft.rfft(np.interp(grid, t, v_pad))
    out = np.fft.rfft(np.interp(grid, t, v_ctle))
    lines = np.fft.rfftfreq(count, step)
    keep = (lines > 0) & (lines <= top)
    if not np.any(keep):
        raise FitError(f"a period of {bits} bits has no line up to {top / 1e9:g} GHz")
    weakest = np.min(np.abs(pad[keep])) / np.max(np.abs(pad[keep]))
    if weakest < WEAKEST_LINE:
        raise FitError(f"the pad's weakest line up to {top / 1e9:g} GHz is {weakest:.2g} of its strongest, too "
                       "little to divide by")
    return lines[keep], out[keep] / pad[keep]


def large_signal_ratios(freq, ctle, codes, lines, responses, all_codes):
    """Large-signal over small-signal response at every code, straight in code between the measured ones.

    The ratio's log magnitude and unwrapped phase are drawn straight between neighbouring measured codes, and
    codes 0 and 31 must be among them.
    """
    codes = np.asarray(codes, dtype=int)
    lines = increasing("lines", lines)
    responses = np.asarray(responses, dtype=complex)
    if responses.shape != (codes.size, lines.size):
        raise FitError(f"responses have shape {responses.shape}, expected ({codes.size}, {lines.size})")
    if codes.size < 2 or codes[0] != 0 or codes[-1] != all_codes - 1 or np.any(np.diff(codes) <= 0):
        raise FitError(f"the measured codes {codes.tolist()} must rise from 0 to {all_codes - 1}")
    if lines[-1] > freq[-1]:
        raise FitError("the lines run past the AC grid")

    # Ratio at each measured code
    log_magnitude = np.empty(responses.shape)
    phase = np.empty(responses.shape)
    for row, code in enumerate(codes):
        ratio = responses[row] / channel.interpolate_smooth(freq, ctle[code], lines)
        log_magnitude[row] = np.log(np.abs(ratio))
        phase[row] = np.unwrap(np.angle(ratio))

    # Every code from its two neighbours
    every = np.arange(all_codes)
    result = np.empty((all_codes, lines.size), dtype=complex)
    for column in range(lines.size):
        result[:, column] = np.exp(np.interp(every, codes, log_magnitude[:, column])
                                   + 1j * np.interp(every, codes, phase[:, column]))
    return result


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
