"""Tests of PRBS generation and bit comparison."""

import numpy as np
import pytest

from measure import MeasureError
from measure.bits import compare, prbs7


def test_prbs7_recurrence_and_start():
    bits = prbs7(400)
    assert all(bits[k] == bits[k - 7] ^ bits[k - 6] for k in range(7, bits.size))
    assert list(bits[:14]) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))
    assert all(bits[k : k + 7].any() for k in range(127))


def test_prbs7_seed_is_the_register():
    assert list(prbs7(1, seed=0b0100000)) == [1]
    assert list(prbs7(1, seed=0b1100000)) == [0]
    base = prbs7(127)
    shifted = prbs7(127, seed=0x15)
    assert any(np.array_equal(shifted, np.roll(base, -shift)) for shift in range(127))


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_prbs7_bad_seed_raises(seed):
    with pytest.raises(MeasureError):
        prbs7(10, seed=seed)


def test_planted_errors_at_lag_17():
    sent = prbs7(1000)
    received = sent[17:517].copy()
    for index in (0, 250, 499):
        received[index] ^= 1
    assert compare(sent, received, 400) == (3, 500, 17)


@pytest.mark.parametrize("lag", [0, 200])
def test_lag_at_both_ends_of_the_search(lag):
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 400)
    received = sent[lag : lag + 200].copy()
    received[-1] ^= 1
    assert compare(sent, received, 200) == (1, 200, lag)


def test_partial_overlap_compares_only_the_overlap():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, 300)
    received = np.concatenate([sent[250:], rng.integers(0, 2, 50)])
    received[10] ^= 1
    assert compare(sent, received, 40) == (1, 50, 250)


def test_inverted_stream_is_all_errors():
    sent = prbs7(1000)
    received = 1 - sent[17:517]
    assert compare(sent, received, 400) == (500, 500, 17)


def test_booleans_are_accepted():
    sent = prbs7(300).astype(bool)
    assert compare(sent, sent[5:205], 100) == (0, 200, 5)


@pytest.mark.parametrize(
    "sent_size, received_size, min_bits",
    [(300, 10, 20), (10, 300, 20), (300, 300, 0)],
    ids=["short_received", "short_sent", "zero_min_bits"],
)
def test_too_few_bits_raise(sent_size, received_size, min_bits):
    with pytest.raises(MeasureError):
        compare(prbs7(sent_size), prbs7(received_size), min_bits)


def test_non_binary_values_raise():
    received = prbs7(100).astype(float)
    received[3] = 0.5
    with pytest.raises(MeasureError):
        compare(prbs7(200), received, 50)
