"""Working state of the lane's clocked blocks after a start from the supply ramp."""

import numpy as np

from plux import bits, eye

PERIOD_TOLERANCE = 0.05  # of the nominal period
WORD_BITS = 8


class PowerUpError(RuntimeError):
    pass


def rising_edges(time, values, level):
    """Rising crossings of a level, by linear interpolation."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise PowerUpError("a waveform needs matching time and value points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise PowerUpError("waveform value that is not a number")
    times = eye.crossings(time, values, level)
    after = np.interp(times + 0.5e-12, time, values)
    return times[after > level]


def settled_from(edges, period, tolerance=PERIOD_TOLERANCE):
    """The rising edge from which every later period lies within tolerance of the nominal period.

    A clock that is still off its period in its last two periods, or has too few edges to tell, is refused.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 4:
        raise PowerUpError(f"{len(edges)} rising edges, too few to judge a period of {period:g} s")
    if not (np.all(np.isfinite(edges)) and np.all(np.diff(edges) > 0)):
        raise PowerUpError("rising edges that are not finite or not in order")
    wrong = np.nonzero(np.abs(np.diff(edges) - period) > tolerance * period)[0]
    if len(wrong) == 0:
        return float(edges[0])
    if wrong[-1] >= len(edges) - 3:
        raise PowerUpError(f"the period is still off {period:g} s at {edges[wrong[-1]]:g} s, near the end of the run")
    return float(edges[wrong[-1] + 1])


def delays(lead, follow, after):
    """Each rising edge of lead after `after`, and the delay from it to the next rising edge of follow."""
    lead, follow = np.asarray(lead, dtype=float), np.asarray(follow, dtype=float)
    times, found = [], []
    for edge in lead[lead > after]:
        later = follow[follow >= edge]
        if len(later):
            times.append(edge)
            found.append(later[0] - edge)
    if len(found) < 2:
        raise PowerUpError(f"{len(found)} edge pairs after {after:g} s")
    return np.array(times), np.array(found)


def lag(lead, follow, period, after):
    """Mean and spread (largest minus smallest) of the delay from lead's rising edges to follow's, in periods.

    The quadrature clocks give 0.25 with ck90 following ck0, and 0.75 the other way round.
    """
    _, found = delays(lead, follow, after)
    found = found / period
    return float(found.mean()), float(np.ptp(found))


def settled_within(times, values, tolerance):
    """Final value (mean over the last half) and the time from which every value stays within tolerance of it."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(values) < 4 or not np.all(np.isfinite(values)):
        raise PowerUpError("too few or garbled values to judge settling")
    final = float(values[len(values) // 2:].mean())
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) and outside[-1] >= len(values) // 2:
        raise PowerUpError(f"still {values[outside[-1]] - final:+g} off its final value in the last half of the run")
    return final, float(times[outside[-1] + 1] if len(outside) else times[0])


def pad_bits(time, pad, level, sent, first_start, count, unit):
    """Errors of the pad's first `count` bits against the sent ones, sampled at bit centres from first_start."""
    if count < 1 or len(sent) < count:
        raise PowerUpError(f"{len(sent)} sent bits for {count} compared")
    instants = first_start + (np.arange(count) + 0.5) * unit
    try:
        found = bits.sample(np.asarray(time, dtype=float), np.asarray(pad, dtype=float), instants, level)
    except ValueError as error:
        raise PowerUpError(f"pad bits: {error}") from None
    return sum(a != b for a, b in zip(found, sent[:count]))


def pad_start(time, pad, level, sent, earliest, latest, count, unit, step=1e-12):
    """Start of the first sent bit at the pad: the middle of the span of starts, searched from earliest to latest,
    at which the first `count` pad bits match the sent ones. A pad that never matches is refused."""
    starts = np.arange(earliest, latest + step / 2, step)
    good = [start for start in starts if pad_bits(time, pad, level, sent, start, count, unit) == 0]
    if not good:
        raise PowerUpError(f"no start from {earliest:g} to {latest:g} s gives the first {count} sent bits at the pad")
    if good[-1] - good[0] > unit + 2 * step:
        raise PowerUpError("the first bits match at starts more than a bit apart")
    return (good[0] + good[-1]) / 2


def word_alignment(sent, received, lead_bits=WORD_BITS):
    """Best alignment of received words on the sent bits in port order.

    Up to lead_bits received bits from before the first sent bit may lead the stream, so the shift can be
    negative. The whole stream moves together, as under rx_ctrl's bit slip, and no order inside a word is tried.
    """
    received = list(received)
    best = None
    for drop in range(min(lead_bits, len(received) - 1) + 1):
        rest = received[drop:]
        if len(sent) < len(rest):
            continue
        found = bits.align(sent, rest, len(sent) - len(rest))
        found = bits.Alignment(found.errors, found.bits, found.shift - drop)
        if best is None or found.errors < best.errors:
            best = found
    if best is None:
        raise PowerUpError(f"{len(received)} received bits, more than the {len(sent)} sent")
    return best
