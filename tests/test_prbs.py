# ----------------------------------------------------------------------------
# test_prbs.py : PRBS generators, alignment and comparison
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nairn import prbs


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def test_prbs7_first_bits_from_all_ones():
    # a[n] = a[n-7] ^ a[n-6], worked by hand from seven ones
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs.prbs7(16).tolist() == expected


def test_prbs7_seed_bit_order():
    # seed 0x01 puts the single one just before the first output
    assert prbs.prbs7(8, seed=0x01).tolist() == [0, 0, 0, 0, 0, 1, 1, 0]


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert np.count_nonzero(bits[:127]) == 64
    assert np.count_nonzero(bits[:127] == 0) == 63

    # every non-zero 7-bit state once per period
    ring = np.concatenate((bits[:127], bits[:6]))
    states = {int("".join(map(str, ring[k:k + 7])), 2) for k in range(127)}
    assert len(states) == 127 and 0 not in states


def test_prbs_follows_recurrence():
    for order in (7, 15):
        bits = prbs.prbs(600, order, seed=0x35)
        later = np.arange(order, bits.size)
        assert np.array_equal(bits[later], bits[later - order] ^ bits[later - order + 1])


def test_prbs15_period_and_balance():
    period = 32767
    bits = prbs.prbs15(2 * period)
    assert np.array_equal(bits[:period], bits[period:])
    assert np.count_nonzero(bits[:period]) == 16384

    # 32767 = 7 * 31 * 151, so no shorter period divides it
    for divisor in (7, 31, 151):
        shorter = period // divisor
        assert not np.array_equal(bits[:period - shorter], bits[shorter:period])


def test_prbs_rejects_bad_arguments():
    with pytest.raises(ValueError):
        prbs.prbs7(16, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs(16, 15, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs7(16, seed=0x80)
    with pytest.raises(ValueError):
        prbs.prbs(16, order=9)
    with pytest.raises(ValueError):
        prbs.prbs7(-1)
    with pytest.raises(ValueError):
        prbs.prbs7(None)
    with pytest.raises(ValueError):
        prbs.prbs7(12.5)


# ----------------------------------------------------------------------------
# Alignment
# ----------------------------------------------------------------------------
FILL = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0], dtype=np.uint8)


def test_align_finds_pipeline_fill():
    sent = prbs.prbs7(127)
    found = prbs.align(sent, np.concatenate((FILL, sent)))
    assert tuple(found) == (20, 0, 127)
    assert not found.inverted


def test_align_takes_first_period():
    sent = prbs.prbs7(127)
    received = np.concatenate((FILL, prbs.prbs7(254)))
    assert tuple(prbs.align(sent, received)) == (20, 0, 127)


def test_align_counts_errors_and_short_tail():
    sent = prbs.prbs7(127)
    received = np.concatenate((FILL, sent))[:140].copy()
    received[[25, 60, 101]] ^= 1
    lag, errors, compared = prbs.align(sent, received)
    assert (lag, errors, compared) == (20, 3, 120)


def test_align_reports_inverted_polarity_as_errors():
    sent = prbs.prbs7(127)
    found = prbs.align(sent, np.concatenate((FILL, 1 - sent)))
    assert found.inverted
    assert found.lag == 20
    assert found.errors == 127 and found.compared_bits == 127


@pytest.mark.parametrize("received", [None, [], [0, 1, 2] * 20, [0.5] * 40,
                                      [0, 1, np.nan] * 20, ["x"] * 40, [0, 1] * 10])
def test_align_rejects_garbage(received):
    with pytest.raises(ValueError):
        prbs.align(prbs.prbs7(127), received)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def test_compare_skips_fill():
    sent = prbs.prbs7(147)
    received = sent.copy()
    received[[3, 10, 19]] ^= 1
    assert prbs.compare(sent, received, skip=20) == (0, 127)
    received[[20, 146]] ^= 1
    assert prbs.compare(sent, received, skip=20) == (2, 127)
    assert prbs.compare(sent, received) == (5, 147)


@pytest.mark.parametrize("received", [None, [], [0, 1] * 10, [0, 1, 2] * 7, [0, 1, np.nan] * 7,
                                      ["a"] * 21, [[0, 1]] * 21])
def test_compare_rejects_garbage(received):
    with pytest.raises(ValueError):
        prbs.compare(prbs.prbs7(21), received, skip=2)


def test_compare_rejects_bad_skip():
    bits = prbs.prbs7(21)
    for skip in (-1, 21, 2.5, None):
        with pytest.raises(ValueError):
            prbs.compare(bits, bits, skip=skip)
