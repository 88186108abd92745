"""PRBS sequences of the bench word sources and the checker."""

# Fibonacci LFSR taps (x^order + x^tap + 1)
TAPS = {7: 6, 9: 5, 11: 9}


def prbs(order, count, state=None):
    """The first count bits of PRBS-order from an all-ones register (or the given non-zero state)."""
    if order not in TAPS:
        raise ValueError(f"no PRBS-{order}")
    mask = (1 << order) - 1
    state = mask if state is None else state & mask
    if state == 0:
        raise ValueError("an all-zero register never leaves zero")
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (TAPS[order] - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits


# NEIGHBOURS
# The neighbours start 64 bits into their sequences, past the sparse first bits of an all-ones register, so that
# every compared window holds enough neighbour edges.
NEIGHBOURS = {"a": 9, "b": 11}
SKIP = 64


def skipped(order, count):
    """count bits of PRBS-order from bit SKIP on."""
    return prbs(order, SKIP + count)[SKIP:]
