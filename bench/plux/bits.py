"""Bits from waveforms, and the comparison of received bits with sent ones."""

from dataclasses import dataclass

import numpy as np


def sample(time, values, instants, threshold):
    """Logic value of a waveform at each instant (linear interpolation), 1 above the threshold."""
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0:
        raise ValueError("no sampling instant")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("a sampling instant lies outside the waveform")
    return [int(value > threshold) for value in np.interp(instants, time, values)]


@dataclass
class Alignment:
    errors: int
    bits: int
    shift: int


def align(sent, received, max_shift):
    """Best alignment of received[i] against sent[i + shift], shift in 0..max_shift.

    Every shift compares all received bits, so sent must hold len(received) + max_shift bits.
    The shift with the fewest errors wins; ties go to the smallest shift.
    """
    sent, received = list(sent), list(received)
    if not received:
        raise ValueError("no received bit")
    if max_shift < 0:
        raise ValueError("the largest shift must not be negative")
    if len(sent) < len(received) + max_shift:
        raise ValueError(f"{len(sent)} sent bits cannot cover {len(received)} received bits at shifts up to {max_shift}")
    if any(bit not in (0, 1) for bit in sent + received):
        raise ValueError("bits must be 0 or 1")
    best = None
    for shift in range(max_shift + 1):
        errors = sum(a != b for a, b in zip(received, sent[shift:shift + len(received)]))
        if best is None or errors < best.errors:
            best = Alignment(errors, len(received), shift)
    return best
