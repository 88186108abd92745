"""Eye opening at the sampling instants, and edge timing."""

import numpy as np


def crossings(time, values, level):
    """Times at which a waveform crosses a level, either way, by linear interpolation."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def eye_height(time, diff, instants, bits):
    """Lowest sample of a sent one minus the highest sample of a sent zero; negative when the eye is shut."""
    if len(instants) != len(bits):
        raise ValueError(f"{len(instants)} instants for {len(bits)} bits")
    samples = np.interp(np.asarray(instants, dtype=float), time, diff)
    ones = [value for value, bit in zip(samples, bits) if bit == 1]
    zeros = [value for value, bit in zip(samples, bits) if bit == 0]
    if not ones or not zeros:
        raise ValueError("an eye needs both ones and zeros")
    return min(ones) - max(zeros)


def edge_offset(edges, reference, period):
    """Mean signed offset of each edge from the nearest reference edge, in periods."""
    edges, reference = np.asarray(edges, dtype=float), np.sort(np.asarray(reference, dtype=float))
    if len(edges) == 0 or len(reference) == 0:
        raise ValueError("no edge to compare")
    offsets = []
    for edge in edges:
        nearest = reference[np.argmin(np.abs(reference - edge))]
        offsets.append((edge - nearest) / period)
    return float(np.mean(offsets))
