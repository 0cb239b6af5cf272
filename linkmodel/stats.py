"""Statistical eye and bathtub."""

import json
import math
from pathlib import Path

import numba
import numpy as np
from scipy import special

from .constants import PERIOD, PI_CODES, UI
from .lane import LaneModel
from .params import ParamsError

BER_TARGET = 1e-12
TRANSITION_DENSITY = 0.5
PHASES_PER_UI = 128
BINS_PER_SIGMA = 6
SMALL_CURSOR_BINS = 2
FLOOR = 1e-300


@numba.njit(cache=False)
def isi_error_rate(main, cursors, threshold, sigma, step):
    # Split the cursors: large ones on the voltage grid, the rest as one Gaussian with the noise
    large = np.empty(cursors.size)
    count = 0
    variance = sigma * sigma
    span = 0.0
    for value in cursors:
        if abs(value) >= SMALL_CURSOR_BINS * step:
            large[count] = abs(value)
            count += 1
            span += abs(value)
        else:
            variance += value * value
    large = np.sort(large[:count])
    total_sigma = math.sqrt(variance)

    # Convolve the two-point distributions, smallest first so that the occupied width grows slowly
    half = int(span / step) + count + 2
    density = np.zeros(2 * half + 1)
    scratch = np.zeros(2 * half + 1)
    density[half] = 1.0
    width = 0
    for value in large:
        shift = value / step
        low = int(math.floor(shift))
        fraction = shift - low
        reach = width + low + 1
        for i in range(half - reach, half + reach + 1):
            scratch[i] = 0.0
        for i in range(half - width, half + width + 1):
            mass = 0.5 * density[i]
            if mass == 0.0:
                continue
            scratch[i + low] += mass * (1 - fraction)
            scratch[i + low + 1] += mass * fraction
            scratch[i - low] += mass * (1 - fraction)
            scratch[i - low - 1] += mass * fraction
        width = reach
        for i in range(half - width, half + width + 1):
            density[i] = scratch[i]

    # Error of a one (below the threshold) and of a zero (above it), with the ISI symmetric
    rate = 0.0
    for i in range(half - width, half + width + 1):
        mass = density[i]
        if mass == 0.0:
            continue
        level = main + (i - half) * step
        for margin in (level - threshold, level + threshold):
            if total_sigma > 0:
                rate += 0.5 * mass * 0.5 * math.erfc(margin / (total_sigma * math.sqrt(2.0)))
            elif margin < 0:
                rate += 0.5 * mass
            elif margin == 0:
                rate += 0.25 * mass
    return min(rate, 0.5)


def static_error_rate(t, pulse, phases, threshold=0.0, sigma=0.0):
    """Bit error rate without jitter of NRZ through the pulse, sampled at each phase (s after launch).

    Every UI-spaced cursor inside the pulse record counts. threshold is the input level where the
    decision flips and sigma the input-referred Gaussian noise.
    """
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    peak = float(np.max(np.abs(pulse)))
    step = max(sigma, 2e-4 * peak) / BINS_PER_SIGMA
    rates = np.empty(len(phases))
    for index, phase in enumerate(phases):
        # Cursors of every other bit at this phase
        before = int(np.floor((phase - t[0]) / UI))
        after = int(np.floor((t[-1] - phase) / UI))
        instants = phase + UI * np.arange(-before, after + 1)
        values = np.interp(instants, t, pulse)
        main = values[before]
        others = np.delete(values, before)
        rates[index] = isi_error_rate(main, others, threshold, sigma, step)
    return rates


def smooth_over_jitter(phases, rates, points, sigma):
    """Gaussian jitter of rms sigma over a rate that is linear between phases and 0.5 outside them."""
    phases = np.asarray(phases, dtype=float)
    rates = np.asarray(rates, dtype=float)
    points = np.atleast_1d(np.asarray(points, dtype=float))
    if sigma == 0:
        return np.interp(points, phases, rates, left=0.5, right=0.5)

    # Exact integral of each linear segment against the Gaussian
    a = (phases[None, :-1] - points[:, None]) / sigma
    b = (phases[None, 1:] - points[:, None]) / sigma
    slope = np.diff(rates) / np.diff(phases)
    start = rates[:-1][None, :] + slope[None, :] * (points[:, None] - phases[None, :-1])
    mass = np.where(a > 0, special.ndtr(-a) - special.ndtr(-b), special.ndtr(b) - special.ndtr(a))
    tilt = slope[None, :] * sigma * (np.exp(-0.5 * a * a) - np.exp(-0.5 * b * b)) / math.sqrt(2 * math.pi)
    inside = np.sum(start * mass + tilt, axis=1)

    # Both tails at 0.5
    outside = 0.5 * (special.ndtr((phases[0] - points) / sigma) + special.ndtr((points - phases[-1]) / sigma))
    return np.maximum(inside + outside, 0.0)


def histogram_offsets(clock_delay, phase_histogram):
    """Sampling-time offsets (s) about the mean phase, and their weights, from counts per data code."""
    counts = np.zeros(PI_CODES)
    if isinstance(phase_histogram, dict):
        for code, count in phase_histogram.items():
            code = int(code)
            if not 0 <= code < PI_CODES:
                raise ParamsError(f"phase histogram: code {code} is out of range")
            counts[code] += float(count)
    else:
        values = np.asarray(phase_histogram, dtype=float)
        if values.shape != (PI_CODES,):
            raise ParamsError(f"phase histogram: expected {PI_CODES} counts, got shape {values.shape}")
        counts = values.copy()
    if not np.all(np.isfinite(counts)) or np.any(counts < 0) or counts.sum() <= 0:
        raise ParamsError("phase histogram: counts must be finite, not negative, and not all zero")

    # Unwrap about the most visited code, then centre on the mean
    codes = np.nonzero(counts)[0]
    weights = counts[codes] / counts.sum()
    reference = clock_delay[int(np.argmax(counts))]
    offsets = (clock_delay[codes] - reference + PERIOD / 2) % PERIOD - PERIOD / 2
    return offsets - np.sum(weights * offsets), weights


def bathtub(t, pulse, phase_offsets, weights, jitter_rms, threshold=0.0, sigma=0.0, phases_per_ui=PHASES_PER_UI):
    """Error rate per data transition against phase (s from the pulse peak) over two UI."""
    peak = t[int(np.argmax(pulse))]
    relative = np.arange(-phases_per_ui, phases_per_ui + 1) * (UI / phases_per_ui)
    static = static_error_rate(t, pulse, peak + relative, threshold, sigma)
    total = np.zeros(relative.size)
    for offset, weight in zip(phase_offsets, weights):
        total += weight * smooth_over_jitter(relative, static, relative + offset, jitter_rms)
    return relative, total / TRANSITION_DENSITY


def opening(phases, rates, target=BER_TARGET):
    """Width (s) of the region around the lowest rate where the rate stays below the target."""
    rates = np.maximum(np.asarray(rates, dtype=float), FLOOR)
    best = int(np.argmin(rates))
    if rates[best] >= target:
        return 0.0
    log_rates = np.log10(rates)
    log_target = math.log10(target)

    def edge(direction):
        index = best
        while 0 <= index + direction < rates.size and rates[index + direction] < target:
            index += direction
        if not 0 <= index + direction < rates.size:
            return phases[index]
        outer = index + direction
        fraction = (log_target - log_rates[index]) / (log_rates[outer] - log_rates[index])
        return phases[index] + fraction * (phases[outer] - phases[index])

    return edge(1) - edge(-1)


def input_threshold(params, swing_code, noise_rms):
    # Refer the sampler offset and noise back through the limiter's tanh
    half = params.limiter_swing[swing_code] / 2
    ratio = -params.sampler_offset / half
    if abs(ratio) >= 1:
        raise ParamsError("sampler offset is beyond the limiter swing")
    slope = 1 - ratio ** 2
    return half * math.atanh(ratio), noise_rms / slope


def ber_curve(params, ctle_code, swing_code, phase_histogram, jitter_rms=1e-12, noise_rms=1e-3, cable="14"):
    """Phases (s from the pulse peak) and error rate per data transition at the sampler."""
    _, _, _, t, pulse = LaneModel(params, cable=cable).sampler_pulse(int(ctle_code))
    offsets, weights = histogram_offsets(params.clock_delay, phase_histogram)
    threshold, sigma = input_threshold(params, int(swing_code), noise_rms)
    return bathtub(t, pulse, offsets, weights, jitter_rms, threshold, sigma)


def opening_1e12(params, ctle_code, swing_code, phase_histogram, jitter_rms=1e-12, noise_rms=1e-3, cable="14"):
    """Horizontal opening in UI at an error rate of 1e-12 per data transition."""
    phases, rates = ber_curve(params, ctle_code, swing_code, phase_histogram, jitter_rms, noise_rms, cable)
    return opening(phases, rates) / UI


def worst_opening(openings):
    """The smallest opening of a {label: opening} mapping, as (label, opening); the first label on a tie."""
    if not openings:
        raise ValueError("worst_opening: no openings given")
    label = min(openings, key=lambda key: openings[key])
    return label, openings[label]


def save_phase_histograms(path, ctle_code, swing_code, histograms):
    """Write {ppm: {code: count}} with the codes that the logic found."""
    data = {"ctle_code": int(ctle_code), "swing_code": int(swing_code),
            "histograms": {str(ppm): {str(code): int(count) for code, count in counts.items() if count}
                           for ppm, counts in histograms.items()}}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load_phase_histograms(path):
    """Read a phase histogram file: (ctle_code, swing_code, {ppm: {code: count}})."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: phase histogram file is missing")
    try:
        data = json.loads(path.read_text())
        ctle_code = int(data["ctle_code"])
        swing_code = int(data["swing_code"])
        histograms = {float(ppm): {int(code): float(count) for code, count in counts.items()}
                      for ppm, counts in data["histograms"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ParamsError(f"{path}: garbled phase histogram file ({error})") from None
    if not histograms:
        raise ParamsError(f"{path}: phase histogram file holds no histogram")
    return ctle_code, swing_code, histograms
