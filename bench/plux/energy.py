"""Supply power and energy per bit."""

import numpy as np


def average_power(time, current, volts, start, stop):
    """Mean of volts times current between start and stop (current flowing into the circuit is positive)."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")
    volts = np.broadcast_to(np.asarray(volts, dtype=float), time.shape)
    grid = np.linspace(start, stop, 20001)
    power = np.interp(grid, time, volts * current)
    return float(np.trapezoid(power, grid) / (stop - start))


def energy_per_bit(power, bit_time):
    """Joules a bit from watts and the bit time in seconds."""
    if bit_time <= 0:
        raise ValueError("bit time must be positive")
    return power * bit_time
