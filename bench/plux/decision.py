"""Latch decisions read from measured output levels."""

import math


def states(values, names, vdd):
    """High (True) or low for each named level, split at VDD/2."""
    levels = [values[name] for name in names]
    if not levels:
        raise ValueError("no decision to read")
    if not all(math.isfinite(level) for level in levels):
        raise ValueError("a latch level is not a number")
    return [level > vdd / 2 for level in levels]
