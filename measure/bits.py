"""PRBS generation and bit comparison."""

import numpy as np
from scipy import signal

from . import MeasureError

PRBS7_PERIOD = 127


def prbs7(n, seed=0x7F):
    """Return n bits of PRBS7 (x^7 + x^6 + 1) as a uint8 array.

    Fibonacci form: the output obeys b[k] = b[k-7] xor b[k-6]. The seed is the register
    before the first output, bit j holding b[-1-j], so bit 6 is the oldest bit. In register
    terms each step is new = s[6] xor s[5], s = (s << 1 | new) & 0x7f, and the output is new.
    Seed 0x7f starts 0 0 0 0 0 0 1 0 0 0 0 0 1 1.
    """
    try:
        count = int(n)
        state = int(seed)
    except (TypeError, ValueError):
        raise MeasureError(f"prbs7: n and seed must be integers, got {n!r}, {seed!r}") from None
    if count != n or count < 0:
        raise MeasureError(f"prbs7: n must be a non-negative integer, got {n!r}")
    if state != seed or not 1 <= state <= 0x7F:
        raise MeasureError(f"prbs7: seed must be 1 to 0x7f (all zeros locks up), got {seed!r}")

    # Run one period, then repeat it
    period = np.empty(PRBS7_PERIOD, dtype=np.uint8)
    for k in range(PRBS7_PERIOD):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        period[k] = new
    repeats = -(-count // PRBS7_PERIOD)
    return np.tile(period, repeats)[:count]


def _as_bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1:
        raise MeasureError(f"compare: {name} must be one-dimensional")
    if array.dtype == bool:
        return array.astype(np.int8)
    try:
        numeric = array.astype(float)
    except (TypeError, ValueError):
        raise MeasureError(f"compare: {name} must hold 0 and 1") from None
    if not np.all((numeric == 0) | (numeric == 1)):
        raise MeasureError(f"compare: {name} must hold only 0 and 1")
    return numeric.astype(np.int8)


def compare(sent, received, min_bits):
    """Count bit errors of `received` against `sent` at the best alignment.

    received[i] is compared with sent[i + lag]. Every lag from 0 up at which the overlap
    min(len(received), len(sent) - lag) is at least min_bits is searched, and the whole overlap
    is compared. The lag chosen is the one with the largest |matches - mismatches| (the
    smallest lag on a tie), so a longer overlap wins among equally good alignments. Errors are
    counted without inversion: an inverted stream aligns at its true lag and counts every bit
    as an error. Returns (errors, compared, lag).
    """
    sent = _as_bits(sent, "sent")
    received = _as_bits(received, "received")
    try:
        minimum = int(min_bits)
    except (TypeError, ValueError):
        raise MeasureError(f"compare: min_bits must be an integer, got {min_bits!r}") from None
    if minimum != min_bits or minimum < 1:
        raise MeasureError(f"compare: min_bits must be a positive integer, got {min_bits!r}")
    if received.size < minimum or sent.size < minimum:
        raise MeasureError(
            f"compare: too few bits, {received.size} received and {sent.size} sent against min_bits {minimum}"
        )

    # Correlate the streams as +1/-1 over every lag
    last_lag = sent.size - minimum
    sent_signs = 2.0 * sent - 1.0
    received_signs = 2.0 * received - 1.0
    padded = np.concatenate([sent_signs, np.zeros(received.size)])
    score = signal.correlate(padded, received_signs, mode="valid")[: last_lag + 1]
    score = np.rint(score).astype(np.int64)

    # Count errors at the best lag
    lag = int(np.argmax(np.abs(score)))
    compared = min(received.size, sent.size - lag)
    errors = int(np.count_nonzero(received[:compared] != sent[lag : lag + compared]))
    return errors, compared, lag
