#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import bits, energy, eye, lane_deck, model_file, spice, wave  # noqa: E402

UI = lane_deck.UI
COMPARED = lane_deck.COMPARED

# Leaf cells of the lane, as signoff must list them.
LEAF_CELLS = [
    "tspc_dff", "tx_inv", "tx_buf", "tx_mux2", "tx_nand3", "tx_ser_out", "tx_xor2", "tx_clkbuf", "sst_segment",
    "pad_esd", "rx_term", "rx_vref", "rx_input", "dl_stage", "tap_bias", "tap_cell", "through_gm", "sum_fold",
    "trim_dac", "level_dac", "slicer_sa", "sr_latch", "cml2cmos", "clk_delay", "rx_clkbuf", "rx_inv", "rx_inv4",
]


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
    """Received bits from the 8-bit words, sampled halfway between clk2g rising edges after start.

    The bits come in port order d0..d7, which rx_ctrl takes as time order. Its bit slip moves the whole stream
    and cannot reorder bits inside a word, so no other order is tried here.
    """
    time = column(wave_data, "time")
    rises = edges(time, column(wave_data, "v(clk2g)"), vdd / 2, True)
    rises = rises[rises > start]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} clk2g rising edges after {start:g} s, no whole word")
    instants = (rises[:-1] + rises[1:]) / 2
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


def sampling_instants(wave_data, vdd, start):
    """Instants at which the slicers decide: falling edges of ck_even and ck_odd after start."""
    time = column(wave_data, "time")
    both = np.concatenate([edges(time, column(wave_data, "v(ck_even)"), vdd / 2, False),
                           edges(time, column(wave_data, "v(ck_odd)"), vdd / 2, False)])
    both = np.sort(both[both > start])
    if len(both) < COMPARED:
        raise MeasureError(f"only {len(both)} sampling instants in the window")
    return both[:COMPARED]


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
    return figures


def run(folder, codes, taps_on=True, name="lane"):
    """Write and run one lane deck on the listed cells, and measure it."""
    text, info = lane_deck.deck(folder, codes, taps_on=taps_on, leaf_cells=LEAF_CELLS)
    spice.run(text, folder, name, start=lane_deck.START)
    return measure(folder, info, spice.corner_params()["vdd"]), info


QUIET_BITS = 48
QUIET_SETTLE = 1e-9


def kickback_run(folder, codes, victim=0):
    """Summing-node kickback in volts, peak-to-peak over 2 UI, with every lane held and the slicers clocked."""
    if victim not in (0, 1):
        raise ValueError(f"victim level {victim} is neither 0 nor 1")
    folder = Path(folder) / f"quiet_{victim}"
    folder.mkdir(parents=True, exist_ok=True)
    patterns = {"v": [victim] * QUIET_BITS, "a": [0] * QUIET_BITS, "b": [0] * QUIET_BITS}
    text, info = lane_deck.deck(folder, codes, patterns=patterns, leaf_cells=LEAF_CELLS)
    spice.run(text, folder, "lane_quiet", start=lane_deck.START)
    data = wave.read(folder / "lane.dat", PROBES)
    window = (QUIET_SETTLE, info["timing"]["stop"] - UI)
    return kickback_pp(data["time"], data["v(sump)"] - data["v(sumn)"], 2 * UI, window)


# HAND RUNS
PARAMS = spice.ROOT / "tests" / "cases" / "model_{corner}.params"


def trained_codes(folder, params_path=None):
    """Codes that the controllers train on a link-model parameter file, by default the characterised file of the
    corner in force. A file of another corner is refused, because its codes would not fit the transistors."""
    import link  # link imports this module, so it is loaded only when codes are trained

    corner = spice.corner_params()["corner"]
    params_path = Path(params_path or str(PARAMS).format(corner=corner))
    params = model_file.read(params_path)
    if params["corner"] != corner:
        raise ValueError(f"{params_path}: parameters of {params['corner']}, but the lane runs at {corner}")
    _, codes_path, _ = link.train(folder, params)
    return codes_path


def main():
    parser = argparse.ArgumentParser(description="Plux lane at one corner on transistors")
    parser.add_argument("--codes", type=Path, help="codes file to run, for example codes_trained.param of a link run")
    parser.add_argument("--params", type=Path,
                        help="link-model parameter file whose training gives the codes (default "
                             "tests/cases/model_<corner>.params)")
    parser.add_argument("--taps-off", action="store_true", help="all tap codes zero")
    parser.add_argument("--kickback", action="store_true",
                        help="only the summing-node kickback, every lane held, victim low and high")
    options = parser.parse_args()
    if options.codes and options.params:
        parser.error("give either --codes or --params")
    folder = spice.run_folder()
    try:
        codes = options.codes or trained_codes(folder, options.params)
        if options.kickback:
            for victim in (0, 1):
                print(f"kickback_mv = {1e3 * kickback_run(folder, codes, victim):.3f}")
            return 0
        figures, info = run(folder, codes, taps_on=not options.taps_off)
    except (lane_deck.MissingBlock, spice.SimulationError, wave.WaveError, MeasureError, ValueError,
            model_file.ParameterError, RuntimeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name in ("prbs_errors", "prbs_bits"):
        print(f"{name} = {figures[name]}")
    for count in figures["neighbour_edges"]:
        print(f"neighbour_edges = {count}")
    print(f"eye_height_mv = {figures['eye_height_mv']:.2f}")
    print(f"energy_pj_per_bit = {figures['energy_pj_per_bit']:.4f}")
    for offset in figures["neighbour_offset_ui"]:
        print(f"neighbour_offset_ui = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
