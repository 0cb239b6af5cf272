"""Channel pulse against the inverse FFT of S21."""

import math
import os
import sys

import numpy as np

UI = 83.333e-12
PRE_UI = 10
POST_UI = 30
STEP = 0.25e-12
TOP = 40e9
CABLES = [("coax14", "s21", "pulse_error_pct"), ("coax_short", "s21_short", "pulse_short_error_pct")]


class ChannelDataError(Exception):
    """A channel data file is missing or garbled."""


def read_columns(path, names):
    """Read a `wrdata` file with one scale column and a header line into a 2-D array.

    `names` is the expected header, such as ["time", "vsrc", "vout"].
    """
    try:
        with open(path, "r", encoding="ascii", errors="replace") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ChannelDataError(f"cannot read {path}: {error}") from None
    if not lines:
        raise ChannelDataError(f"{path} is empty")

    # Check the header
    header = [token.lower() for token in lines[0]]
    if header != [name.lower() for name in names]:
        raise ChannelDataError(f"{path} header {lines[0]} is not {names}")

    # Parse the rows
    rows = []
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != len(names):
            raise ChannelDataError(f"{path} line {number} has {len(tokens)} columns, expected {len(names)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ChannelDataError(f"{path} line {number} does not parse") from None
        if not all(math.isfinite(value) for value in values):
            raise ChannelDataError(f"{path} line {number} holds a non-finite value")
        rows.append(values)
    if len(rows) < 16:
        raise ChannelDataError(f"{path} holds {len(rows)} rows, too few")
    data = np.array(rows)

    # Check the scale
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChannelDataError(f"{path} scale does not rise")
    return data


def read_s21(path, vector="s21"):
    """Read S21 written on a linear grid from 0 Hz; returns (frequency, complex S21)."""
    data = read_columns(path, ["frequency", vector, vector])
    frequency = data[:, 0]
    s21 = data[:, 1] + 1j * data[:, 2]

    # Check the grid
    spacing = frequency[1] - frequency[0]
    grid = spacing * np.arange(len(frequency))
    if frequency[0] != 0.0 or np.max(np.abs(frequency - grid)) > 1e-6 * spacing:
        raise ChannelDataError(f"{path} is not a linear grid from 0 Hz")
    if frequency[-1] < TOP * (1 - 1e-9):
        raise ChannelDataError(f"{path} stops at {frequency[-1] / 1e9:g} GHz, below {TOP / 1e9:g} GHz")
    return frequency, s21


def read_pulse(path):
    """Read the transient pulse; returns (time, source voltage, far-end voltage)."""
    data = read_columns(path, ["time", "vsrc", "vout"])
    return data[:, 0], data[:, 1], data[:, 2]


def ifft_pulse(frequency, s21, time, source, step=STEP):
    """Far-end voltage expected from S21 and the source waveform.

    The source is the open-circuit voltage behind 50 ohm, and S21 is taken between
    matched terminations, so the far end sees S21 times half the source. The source is
    sampled on a grid whose period is 1/spacing of the S21 grid, and S21 is zero above
    its last point. Returns (uniform time, voltage).
    """
    spacing = frequency[1] - frequency[0]
    count = int(round(1.0 / (spacing * step)))
    if count % 2:
        count += 1
    if time[-1] - time[0] > count * step:
        raise ChannelDataError("the transient is longer than the inverse FFT period")

    # Sample the source and take its spectrum
    grid = np.arange(count) * step
    sampled = np.interp(grid, time, source, left=source[0], right=source[-1])
    spectrum = np.fft.rfft(sampled)
    bins = np.arange(len(spectrum)) * spacing

    # Apply S21, zero above its grid
    response = np.zeros(len(spectrum), dtype=complex)
    used = bins <= frequency[-1]
    response[used] = np.interp(bins[used], frequency, s21.real) + 1j * np.interp(bins[used], frequency, s21.imag)
    expected = 0.5 * np.fft.irfft(spectrum * response, n=count)
    return grid, expected


def rms_error_pct(time, measured, grid, expected, pre=PRE_UI * UI, post=POST_UI * UI):
    """RMS of the transient's departure from the expected pulse, in percent of the expected peak.

    The window runs from `pre` before the expected peak to `post` after it, and the
    transient must cover it.
    """
    peak = int(np.argmax(np.abs(expected)))
    start, stop = grid[peak] - pre, grid[peak] + post
    if start < time[0] or stop > time[-1]:
        raise ChannelDataError("the transient does not cover the comparison window")
    window = (grid >= start) & (grid <= stop)
    difference = np.interp(grid[window], time, measured) - expected[window]
    return 100.0 * math.sqrt(np.mean(difference**2)) / abs(expected[peak])


def pulse_error(folder, cable, vector):
    """RMS error of one cable's transient pulse against the inverse FFT of its S21, in percent of the peak."""
    frequency, s21 = read_s21(os.path.join(folder, f"{cable}_s21.txt"), vector)
    time, source, measured = read_pulse(os.path.join(folder, f"{cable}_pulse.txt"))
    grid, expected = ifft_pulse(frequency, s21, time, source)
    return rms_error_pct(time, measured, grid, expected)


def main(folder):
    print(f"channel_pulse: reading S21 and pulses in {folder}")
    for cable, vector, figure in CABLES:
        # Compare the transient with the inverse FFT
        print(f"channel_pulse: {cable}, inverse FFT of its S21 against its transient")
        error = pulse_error(folder, cable, vector)
        print(f"{figure} = {error:.4f}")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_pulse: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        sys.exit(2)
    try:
        main(folder)
    except ChannelDataError as error:
        print(f"channel_pulse: {error}", file=sys.stderr)
        sys.exit(1)
