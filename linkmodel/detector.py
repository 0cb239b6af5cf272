"""Spectral-balance detector."""

import math

import numpy as np

from . import channel, ctle, limiter
from .constants import CTLE_CODES, SWING_CODES, UI

NOMINAL_HP_CORNER = 1e9
NOMINAL_HP_BAND = 3e9
NOMINAL_LP_CORNER = 300e6
NOMINAL_RECTIFIER_GAIN = 2.0
NOMINAL_RECTIFIER_TAU = 50e-9
SAMPLES_PER_UI = 32


def nominal_filters(freq):
    # First-order high-pass, band-limited below 6 GHz, and first-order low-pass
    s = 1j * freq
    high = (s / NOMINAL_HP_CORNER) / (1 + s / NOMINAL_HP_CORNER) / (1 + s / NOMINAL_HP_BAND)
    low = 1 / (1 + s / NOMINAL_LP_CORNER)
    return high, low


def on_harmonics(freq, response, harmonics, dc=0.0):
    # Response at the harmonics of a periodic signal; nothing above the grid
    values = np.zeros(harmonics.size, dtype=complex)
    inside = (harmonics > 0) & (harmonics <= freq[-1])
    values[inside] = channel.interpolate_smooth(freq, response, harmonics[inside])
    values[harmonics == 0] = dc
    return values


def mean_square(spectrum, length):
    # Parseval for the rfft of a real sequence of the given length
    power = np.abs(spectrum) ** 2
    total = power[0] + 2 * np.sum(power[1:])
    if length % 2 == 0:
        total -= power[-1]
    return total / length ** 2


def filtered_power(samples, step, freq, band_filter):
    # Mean square of one period of a signal after a band filter
    samples = np.asarray(samples, dtype=float)
    harmonics = np.fft.rfftfreq(samples.size, step)
    spectrum = np.fft.rfft(samples) * on_harmonics(freq, band_filter, harmonics, dc=abs(band_filter[0]))
    return mean_square(spectrum, samples.size)


def rectify(power, gain):
    # Square law: the output moves by gain times the mean square input
    return gain * power


def periodic_signals(params, ctle_code, swing_code, symbols, cable="14"):
    # CTLE output for one period of the symbols, built from its Fourier series
    symbols = np.asarray(symbols, dtype=float)
    length = symbols.size * SAMPLES_PER_UI
    step = UI / SAMPLES_PER_UI
    harmonics = np.fft.rfftfreq(length, step)
    path = params.pad(cable) * ctle.response(params, ctle_code, cable)
    launch = channel.launch_spectrum(harmonics, 1.0)
    symbol_spectrum = np.fft.fft(symbols)[np.arange(harmonics.size) % symbols.size]
    series = on_harmonics(params.freq, path, harmonics) * launch * symbol_spectrum / (symbols.size * UI)
    ctle_out = np.fft.irfft(series * length, n=length)

    # Limiter output from the same spectrum
    linear = on_harmonics(params.freq, limiter.response(params, params.freq), harmonics, dc=params.limiter_gain)
    limiter_in = np.fft.irfft(series * linear * length, n=length)
    limiter_out = limiter.limit(limiter_in, limiter.half_swing(params, swing_code))
    return step, ctle_out, limiter_out


def code_powers(params, ctle_code, swing_code, symbols, cable="14"):
    # Mean squares after each band filter at a whole swing code: (ctle_hp, limiter_hp, ctle_lp, limiter_lp)
    step, ctle_out, limiter_out = periodic_signals(params, ctle_code, swing_code, symbols, cable)
    return tuple(filtered_power(signal, step, params.freq, band_filter)
                 for band_filter in (params.hp_filter, params.lp_filter)
                 for signal in (ctle_out, limiter_out))


def swing_mix(swing):
    """The two whole swing codes around a mean swing and the share of time at the upper one.

    The logic dithers the swing's last bit, so a window's mean lies between two codes. The rectifiers
    average power, so a band's power is the duty-weighted mean of its powers at the two codes.
    """
    swing = float(swing)
    if not (math.isfinite(swing) and 0.0 <= swing <= SWING_CODES - 1):
        raise ValueError(f"mean swing {swing} lies outside swing codes 0 to {SWING_CODES - 1}")
    low = min(int(math.floor(swing)), SWING_CODES - 2)
    return low, low + 1, swing - low


def mix_powers(low_powers, high_powers, duty):
    return tuple((1.0 - duty) * low + duty * high for low, high in zip(low_powers, high_powers))


def band_powers(params, ctle_code, swing, symbols, cable="14", powers=None):
    """Mean squares after each band filter at a mean swing: (ctle_hp, limiter_hp, ctle_lp, limiter_lp).

    powers(ctle_code, swing_code), when given, returns the powers at a whole code (a cache).
    """
    low, high, duty = swing_mix(swing)
    at_code = powers or (lambda code, whole: code_powers(params, code, whole, symbols, cable))
    if duty == 0.0:
        return tuple(at_code(ctle_code, low))
    if duty == 1.0:
        return tuple(at_code(ctle_code, high))
    return mix_powers(at_code(ctle_code, low), at_code(ctle_code, high), duty)


def settle(start, target, duration, tau):
    return target + (start - target) * math.exp(-duration / tau)


def two_phase(difference, state, duration, tau, offset):
    """One decision of a rectifier pair and its comparator.

    difference is the settled rectifier output of pair 1 less pair 2 in the az phase, and state is
    that output when the decision starts. Returns (decision, state at its end).
    """
    # Settle in the az phase, then after the swap
    az = settle(state, difference, duration, tau)
    swapped = settle(az, -difference, duration, tau)

    # Latch the sign of the change with the residual offset
    return int(az - swapped + offset > 0), swapped


SWING_SEARCH_STEP = 0.25     # the logic's swing level moves in quarter codes


def balance_codes(params, swing, symbols, cable="14", powers=None):
    """CTLE code where the high-pass decision changes sign, and mean swing where the low-pass one does.

    Noise-free and offset-free. The swing is searched on quarter codes at the CTLE balance code. With
    swing None, both are searched in turn until they stop moving. powers is as for band_powers.
    """
    if powers is None:
        cache = {}

        def powers(code, whole):
            if (code, whole) not in cache:
                cache[(code, whole)] = code_powers(params, code, whole, symbols, cable)
            return cache[(code, whole)]

    candidates = SWING_SEARCH_STEP * np.arange(int(round((SWING_CODES - 1) / SWING_SEARCH_STEP)) + 1)
    current = SWING_CODES // 2 if swing is None else float(swing)
    found = None
    for _ in range(4 if swing is None else 1):
        # High-pass balance over the CTLE codes
        high = [np.subtract(*band_powers(params, code, current, symbols, cable, powers)[:2])
                for code in range(CTLE_CODES)]
        code = crossing_code(high)

        # Low-pass balance over the quarter-code swings at that CTLE code
        low = [np.subtract(*band_powers(params, code, candidate, symbols, cable, powers)[3:1:-1])
               for candidate in candidates]
        result = (code, float(candidates[crossing_code(low)]))
        if result == found:
            break
        found = result
        if swing is None:
            current = found[1]
    return found


def crossing_code(differences):
    # Code nearest the rise through zero of a difference that grows with the code
    differences = np.asarray(differences, dtype=float)
    if differences[0] >= 0:
        return 0
    if differences[-1] <= 0:
        return differences.size - 1
    above = int(np.argmax(differences > 0))
    below = above - 1
    fraction = -differences[below] / (differences[above] - differences[below])
    return int(below + (fraction >= 0.5))
