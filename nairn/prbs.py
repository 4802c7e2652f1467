# ----------------------------------------------------------------------------
# prbs.py : PRBS patterns, alignment and bit comparison
# ----------------------------------------------------------------------------
import numpy as np

from .measure import _array

# order -> (tap, tap) of x^order + x^tap + 1
TAPS = {
    7:  (7, 6),
    15: (15, 14),
}


class Alignment(tuple):
    """(lag, errors, compared_bits), with the polarity found as .inverted."""

    def __new__(cls, lag, errors, compared_bits, inverted=False):
        self = super().__new__(cls, (lag, errors, compared_bits))
        self.inverted = inverted
        return self

    lag = property(lambda self: self[0])
    errors = property(lambda self: self[1])
    compared_bits = property(lambda self: self[2])


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def prbs(n, order=7, seed=None):
    """n bits of x^order + x^(order-1) + 1, as uint8.

    Each new bit is the XOR of the bits sent order and order-1 places before
    it. Bit 0 of the seed is the bit sent just before the first output, bit
    order-1 the oldest. The seed itself is not sent.
    """
    if order not in TAPS:
        raise ValueError(f"PRBS order {order} is not one of {sorted(TAPS)}")
    if n is None or isinstance(n, bool) or not isinstance(n, (int, np.integer)):
        raise ValueError(f"bit count must be an integer, not {n!r}")
    if n < 0:
        raise ValueError(f"bit count {n} is negative")
    full = (1 << order) - 1
    if seed is None:
        seed = full
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, not {seed!r}")
    if seed == 0:
        raise ValueError("a zero seed locks the PRBS register at zero")
    if not 0 < seed <= full:
        raise ValueError(f"seed {seed:#x} does not fit a {order}-bit register")

    first, second = TAPS[order]
    history = [(seed >> (order - 1 - k)) & 1 for k in range(order)]
    bits = np.zeros(n, dtype=np.uint8)
    for k in range(n):
        new = history[-first] ^ history[-second]
        history.append(new)
        bits[k] = new
    return bits


def prbs7(n, seed=0x7F):
    return prbs(n, 7, seed)


def prbs15(n, seed=0x7FFF):
    return prbs(n, 15, seed)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def _bits(values, name):
    array = _array(values, f"{name} bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} bits hold values other than 0 and 1")
    return array.astype(np.uint8)


def compare(sent, received, skip=0):
    """(errors, compared_bits) of received against sent, bit for bit, after skip bits."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if sent.size != received.size:
        raise ValueError(f"sent has {sent.size} bits and received {received.size}")
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, not {skip!r}")
    if skip >= sent.size:
        raise ValueError(f"skipping {skip} of {sent.size} bits leaves nothing to compare")
    errors = int(np.count_nonzero(sent[skip:] != received[skip:]))
    return errors, sent.size - skip


def align(sent, received, min_bits=32, max_lag=None):
    """Lag at which received[lag + k] matches sent[k], with its errors.

    Every lag that leaves at least min_bits to compare is tried, and the one
    with the lowest error rate wins (the earliest on a tie). An inverted copy
    is recognised and its lag returned, but its errors are counted against
    the true polarity, so it always fails, and .inverted is set.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if isinstance(min_bits, bool) or not isinstance(min_bits, (int, np.integer)) or min_bits < 1:
        raise ValueError(f"min_bits must be a positive integer, not {min_bits!r}")
    last = received.size - min_bits
    if max_lag is not None:
        if max_lag < 0:
            raise ValueError(f"max_lag {max_lag} is negative")
        last = min(last, max_lag)
    if last < 0 or sent.size < min_bits:
        raise ValueError(f"{sent.size} sent and {received.size} received bits "
                         f"cannot overlap by {min_bits}")

    # rate, lag, errors, compared, inverted
    best = None
    for lag in range(last + 1):
        count = min(sent.size, received.size - lag)
        errors = int(np.count_nonzero(sent[:count] != received[lag:lag + count]))
        for rate, inverted in ((errors / count, False), ((count - errors) / count, True)):
            if best is None or rate < best[0]:
                best = (rate, lag, errors, count, inverted)
    _, lag, errors, count, inverted = best
    return Alignment(lag, errors, count, inverted)
