"""Canceller tap fits on the PRBS crosstalk that a parameter file's responses superpose."""

import numpy as np

from plux import codes, prbs

BITS = 160
FIT_ITERATIONS = 400
LMS_PASSES = 60
LMS_STEP = 0.16  # weight moved over one pass of the first sweep
TAIL_LEVEL = 0.05


# WAVEFORMS

def grid_of(params):
    return params["origin_ps"] + params["grid_ps"] * np.arange(params["points"])


def pattern(order, count):
    return np.array(prbs.skipped(order, count), dtype=float)


def stream(response, grid, bits, ui, time):
    """Sum of a lone-bit response over a bit stream, bit n starting at n UI."""
    total = np.zeros_like(time)
    for n, bit in enumerate(bits):
        if bit:
            total += np.interp(time - n * ui, grid, response, left=0.0, right=0.0)
    return total


def crosstalk_basis(params, bits=BITS, responses=None):
    """Time axis, PRBS crosstalk of both neighbours at zero codes and each tap's PRBS contribution per unit weight."""
    responses = responses or params["response"]
    ui, step = params["ui_ps"], params["grid_ps"]
    grid = grid_of(params)
    time = np.arange(grid[-1], bits * ui + grid[0], step)
    words = {"a": pattern(9, bits), "b": pattern(11, bits)}
    crosstalk = sum(stream(np.array(responses[f"fext_{line}"]), grid, words[line], ui, time) for line in "ab")
    taps = np.column_stack([stream(np.array(responses[f"tap_{line}{i}"]), grid, words[line], ui, time)
                            for line in "ab" for i in range(3)])
    return time, crosstalk, taps


# FITS

def minimax(crosstalk, taps, rows=None):
    """Weights that minimise the peak of crosstalk + taps @ w over the rows, by Lawson's iteration.

    The weights of the lowest peak seen are kept, because the iteration stalls once a residual reaches zero.
    """
    rows = np.arange(len(crosstalk)) if rows is None else rows
    x, q = crosstalk[rows], taps[rows]
    u = np.full(len(rows), 1.0 / len(rows))
    best, best_peak = np.zeros(q.shape[1]), np.max(np.abs(x))
    for _ in range(FIT_ITERATIONS):
        root = np.sqrt(u)
        weights, *_ = np.linalg.lstsq(q * root[:, None], -x * root, rcond=None)
        residual = np.abs(x + q @ weights)
        if residual.max() < best_peak:
            best, best_peak = weights, residual.max()
        u = u * residual
        total = u.sum()
        if not total > 1e-300:
            break
        u /= total
    return best


def least_squares(crosstalk, taps, rows):
    weights, *_ = np.linalg.lstsq(taps[rows], -crosstalk[rows], rcond=None)
    return weights


def sign_sign(crosstalk, taps, rows, passes=LMS_PASSES):
    """Equilibrium of sign-sign LMS over the sampled rows, with a step that shrinks each pass."""
    signs = np.sign(taps[rows] - taps.mean(axis=0))
    weights = np.zeros(taps.shape[1])
    for k in range(passes):
        step = LMS_STEP / (1 + k) / len(rows)
        for row, sign in zip(rows, signs):
            error = crosstalk[row] + taps[row] @ weights
            weights -= step * np.sign(error) * sign
    return weights


def to_codes(weights, table):
    """Nearest code of each tap, on its own weight row."""
    found = []
    for tap, weight in enumerate(weights):
        row = np.array(table[tap])
        found.append(codes.TAP_CODES[int(np.argmin(np.abs(row - weight)))])
    return found


def coded(tap_codes, table):
    return np.array([table[tap][codes.tap_index(code)] for tap, code in enumerate(tap_codes)])


def peak(values):
    return float(np.max(np.abs(values)))


def db(before, after):
    return 20 * np.log10(before / after)


# PHASES

def sample_rows(time, centre, count, spacing, ui):
    """Rows of the instants n UI + each phase, the phases spaced evenly about centre."""
    phases = centre + spacing * (np.arange(count) - (count - 1) / 2)
    instants = np.concatenate([phases + n * ui for n in range(int(time[-1] // ui) + 1)])
    instants = instants[(instants >= time[0]) & (instants <= time[-1])]
    return np.unique(np.clip(np.searchsorted(time, instants), 0, len(time) - 1))


def data_phase(params):
    """The victim's pulse peak, where the eye scan centres the data phase."""
    return grid_of(params)[int(np.argmax(params["response"]["victim"]))]


# RESIDUE

def tail_cut(params):
    """Crosstalk responses with everything later than the last tap's reach set to zero."""
    grid = grid_of(params)
    responses = dict(params["response"])
    for line in "ab":
        last = np.abs(np.array(responses[f"tap_{line}2"]))
        top = int(np.argmax(last))
        beyond = np.nonzero(last[top:] < TAIL_LEVEL * last[top])[0]
        end = grid[top + beyond[0]] if len(beyond) else grid[-1]
        fext = np.array(responses[f"fext_{line}"])
        responses[f"fext_{line}"] = np.where(grid <= end, fext, 0.0)
    return responses


def path_mismatch(params):
    """Peak-time offset of tap a1 from the victim's through path in ps, and their shape difference in %."""
    grid = grid_of(params)
    victim = np.array(params["response"]["victim"])
    tap = np.array(params["response"]["tap_a1"])
    offset = grid[int(np.argmax(tap))] - grid[int(np.argmax(victim))]
    shifted = np.interp(grid, grid - offset, tap / tap.max())
    return float(offset), 100 * peak(shifted - victim / victim.max())
