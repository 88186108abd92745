"""Figures of a lane run: received words, the eye at the sampling instants, neighbour edges, energy and kickback."""

from pathlib import Path

import numpy as np

from plux import bits, energy, eye, wave
from plux.txdrive import UI

COMPARED = 127


class MeasureError(RuntimeError):
    pass


PROBES = ["v(sump)", "v(sumn)", "v(ck_even)", "v(ck_odd)", "v(clk2g)", *[f"v(d{b})" for b in range(8)],
          "v(tx_v)", "v(tx_a)", "v(tx_b)", "v(rx_a)", "v(rx_b)", "i(vtx)", "i(vrx)"]


# WAVEFORM CHECKS

def trace(time, values):
    """Time and values as float arrays, refused when empty, unequal, not finite or running backwards."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"{time.shape} time points for {values.shape} values")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def column(wave_data, name):
    """One waveform of a run, checked against its time column."""
    if name not in wave_data or "time" not in wave_data:
        raise MeasureError(f"no column {name}")
    return trace(wave_data["time"], wave_data[name])[1]


def in_window(times, window):
    return times[(times > window[0]) & (times < window[1])]


# EDGES AND BITS

def edges(time, values, level, rising):
    """Crossings of a level in one direction."""
    time, values = trace(time, values)
    times = eye.crossings(time, values, level)
    after = np.interp(times + 0.5e-12, time, values)
    return times[(after > level) == rising]


def word_stream(wave_data, vdd, start):
    """Received bits from the 8-bit words, sampled half a word after each clk2g rising edge after start.

    The bits come in port order d0..d7, which rx_ctrl takes as time order. Its bit slip moves the whole stream
    and cannot reorder bits inside a word, so no other order is tried here.
    """
    time = column(wave_data, "time")
    rises = edges(time, column(wave_data, "v(clk2g)"), vdd / 2, True)
    instants = rises[rises > start] + 4 * UI
    instants = instants[instants <= time[-1]]
    if len(instants) == 0:
        raise MeasureError(f"no clk2g rising edge after {start:g} s and half a word before the end, no whole word")
    stream = []
    columns = [column(wave_data, f"v(d{b})") for b in range(8)]
    for instant in instants:
        stream += [bits.sample(time, values, [instant], vdd / 2)[0] for values in columns]
    return stream


def compare(sent, wave_data, vdd, start):
    """Fewest errors of the first COMPARED received bits after start, over every shift."""
    if len(sent) < COMPARED:
        raise ValueError(f"{len(sent)} sent bits, fewer than the {COMPARED} compared")
    received = word_stream(wave_data, vdd, start)[:COMPARED]
    if len(received) < COMPARED:
        raise MeasureError(f"only {len(received)} received bits after {start:g} s")
    return bits.align(sent, received, len(sent) - COMPARED)


def clock_falls(wave_data, vdd):
    """Falling edges of ck_even and of ck_odd."""
    time = column(wave_data, "time")
    return tuple(edges(time, column(wave_data, name), vdd / 2, False) for name in ("v(ck_even)", "v(ck_odd)"))


def sampling_instants(wave_data, vdd, start):
    """Instants at which the slicers decide: falling edges of ck_even and ck_odd after start."""
    both = np.concatenate(clock_falls(wave_data, vdd))
    both = np.sort(both[both > start])
    if len(both) < COMPARED:
        raise MeasureError(f"only {len(both)} sampling instants in the window")
    return both[:COMPARED]


def instant_parities(wave_data, vdd, instants):
    """0 for an instant on a falling edge of ck_even (the even data slicer decides), 1 for one of ck_odd."""
    even, odd = clock_falls(wave_data, vdd)
    parities = []
    for instant in instants:
        found = [parity for parity, falls in enumerate((even, odd)) if np.any(falls == instant)]
        if len(found) != 1:
            raise MeasureError(f"instant {instant:g} s lies on {len(found)} slicer clocks")
        parities.append(found[0])
    return parities


# EYE

def eye_labels(time, diff, instants, sent):
    """Sent bits lined up with the summing-node decisions at the instants."""
    time, diff = trace(time, diff)
    if len(sent) < len(instants):
        raise ValueError(f"{len(sent)} sent bits for {len(instants)} sampling instants")
    decided = bits.sample(time, diff, instants, 0.0)
    shift = bits.align(sent, decided, len(sent) - len(decided)).shift
    return list(sent[shift:shift + len(decided)])


def eye_at(time, diff, instants, sent):
    """Eye height at the instants, each sample labelled by its sent bit, and the labels."""
    labels = eye_labels(time, diff, instants, sent)
    return eye.eye_height(time, diff, instants, labels), labels


# DECISION MARGINS

def decision_margins(time, diff, instants, labels, parities, thresholds):
    """Per data slicer (0 even, 1 odd), at its own instants: the lowest sent one above the slicer's threshold, and
    the threshold above the highest sent zero. A decision on the wrong side gives a negative margin."""
    time, diff = trace(time, diff)
    instants = np.asarray(instants, dtype=float)
    if not (len(instants) == len(labels) == len(parities)):
        raise ValueError(f"{len(instants)} instants, {len(labels)} labels and {len(parities)} parities")
    if any(bit not in (0, 1) for bit in labels) or any(parity not in (0, 1) for parity in parities):
        raise ValueError("labels and parities must be 0 or 1")
    if len(thresholds) != 2 or not np.all(np.isfinite(thresholds)):
        raise ValueError(f"thresholds {thresholds} are not two numbers")
    samples = np.interp(instants, time, diff)
    labels, parities = np.asarray(labels), np.asarray(parities)
    margins = {}
    for parity, threshold in enumerate(thresholds):
        ones = samples[(parities == parity) & (labels == 1)]
        zeros = samples[(parities == parity) & (labels == 0)]
        if not len(ones) or not len(zeros):
            raise MeasureError(f"the {('even', 'odd')[parity]} data slicer sees no {'one' if not len(ones) else 'zero'}")
        margins[parity] = (float(ones.min() - threshold), float(threshold - zeros.max()))
    return margins


# NEIGHBOURS

def edge_count(time, values, level, window):
    """Crossings of a level either way inside the window."""
    return len(in_window(eye.crossings(*trace(time, values), level), window))


def neighbour_offset(time, neighbour, victim, level, window):
    """Mean offset in UI of the neighbour's edges from the victim's, over edges within half a UI of a victim edge."""
    victim_edges = in_window(eye.crossings(*trace(time, victim), level), window)
    crossing = in_window(eye.crossings(*trace(time, neighbour), level), window)
    near = [t for t in crossing if len(victim_edges) and np.min(np.abs(victim_edges - t)) < UI / 2]
    return eye.edge_offset(near, victim_edges, UI)


# ENERGY

def energy_pj_per_bit(time, currents, vdd, window):
    """Energy a bit drawn from the supplies over the window.

    ngspice gives a source's current flowing into its positive terminal, so a supply that delivers power
    shows a negative current and the sign is turned here. A supply that absorbs power on average is refused.
    """
    if not len(currents):
        raise MeasureError("no supply current")
    power = 0
    for current in currents:
        drawn = energy.average_power(*trace(time, -np.asarray(current, dtype=float)), vdd, *window)
        if not drawn > 0:
            raise MeasureError(f"a supply delivers {drawn:g} W, not a positive power")
        power += drawn
    return 1e12 * energy.energy_per_bit(power, UI)


# KICKBACK

def periodic_part(time, values, period, window, bins=125):
    """The part of a waveform periodic in `period` over the window, as the mean profile of one period.

    A straight line fitted over the window is taken out first, so that slow settling does not fold into
    the profile. Only whole periods from the start of the window are used, and at least four are needed.
    """
    time, values = trace(time, values)
    if not period > 0 or bins < 4:
        raise ValueError(f"period {period} s in {bins} bins")
    if window[0] < time[0] or window[1] > time[-1]:
        raise MeasureError(f"window {window[0]:g} to {window[1]:g} s lies outside the waveform")
    cycles = int((window[1] - window[0]) // period)
    if cycles < 4:
        raise MeasureError(f"only {cycles} whole periods in the window")
    grid = window[0] + (np.arange(cycles * bins) + 0.5) * period / bins
    samples = np.interp(grid, time, values)
    slope, offset = np.polyfit(grid, samples, 1)
    profile = (samples - slope * grid - offset).reshape(cycles, bins).mean(axis=0)
    return profile - profile.mean()


def kickback_pp(time, values, period, window, bins=125):
    """Peak-to-peak of the part of a waveform periodic in `period` over the window."""
    return float(np.ptp(periodic_part(time, values, period, window, bins)))


# LANE FIGURES

def measure(folder, info, vdd):
    """Figures of one lane run from its waveform file."""
    data = wave.read(Path(folder) / "lane.dat", PROBES)
    time = data["time"]
    sent = info["sent"]
    start = info["timing"]["start"]
    figures = {}

    # PRBS COMPARE
    best = compare(sent["v"], data, vdd, info["timing"]["word_start"])
    figures["prbs_errors"] = best.errors
    figures["prbs_bits"] = best.bits

    # EYE AT THE SAMPLING INSTANTS
    instants = sampling_instants(data, vdd, start)
    diff = data["v(sump)"] - data["v(sumn)"]
    height, labels = eye_at(time, diff, instants, sent["v"])
    window = (instants[0] - UI / 2, instants[-1] + UI / 2)

    # NEIGHBOURS
    level = 0.75 * vdd
    figures["neighbour_edges"] = [edge_count(time, data[f"v(rx_{lane})"], level, window) for lane in "ab"]
    figures["neighbour_offset_ui"] = [neighbour_offset(time, data[f"v(tx_{lane})"], data["v(tx_v)"], level, window)
                                      for lane in "ab"]

    figures["eye_height_mv"] = 1e3 * height
    figures["energy_pj_per_bit"] = energy_pj_per_bit(time, [data["i(vtx)"], data["i(vrx)"]], vdd, window)
    figures["eye_labels"] = labels
    figures["instants"] = instants
    figures["parities"] = instant_parities(data, vdd, instants)
    return figures


def slicer_margins(folder, figures, thresholds_mv):
    """Decision margins of the even and odd data slicers in mV, against thresholds in mV."""
    data = wave.read(Path(folder) / "lane.dat", ["v(sump)", "v(sumn)"])
    margins = decision_margins(data["time"], data["v(sump)"] - data["v(sumn)"], figures["instants"],
                               figures["eye_labels"], figures["parities"], [1e-3 * value for value in thresholds_mv])
    return {f"decision_margin_{name}_{side}_mv": 1e3 * margins[parity][k]
            for parity, name in enumerate(("even", "odd")) for k, side in enumerate(("one", "zero"))}


def compared_bits(folder, figures, sent):
    """Index of the first sent victim bit that the lane's eye compares, as eye_labels lines them up, and the count."""
    data = wave.read(Path(folder) / "lane.dat", ["v(sump)", "v(sumn)"])
    diff = data["v(sump)"] - data["v(sumn)"]
    decided = bits.sample(data["time"], diff, figures["instants"], 0.0)
    shift = bits.align(sent, decided, len(sent) - len(decided)).shift
    if list(sent[shift:shift + len(decided)]) != list(figures["eye_labels"]):
        raise ValueError("the lane's eye labels are not the sent bits at the shift found")
    return shift, len(decided)


def report(figures):
    """The printed lines of a lane run's figures, in the order signoff reads them."""
    lines = [f"{name} = {figures[name]}" for name in ("prbs_errors", "prbs_bits")]
    lines += [f"neighbour_edges = {count}" for count in figures["neighbour_edges"]]
    lines += [f"eye_height_mv = {figures['eye_height_mv']:.2f}",
              f"energy_pj_per_bit = {figures['energy_pj_per_bit']:.4f}"]
    return lines + [f"neighbour_offset_ui = {offset:.4f}" for offset in figures["neighbour_offset_ui"]]
