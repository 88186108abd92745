#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import bits, energy, eye, lane_deck, spice, wave  # noqa: E402

UI = lane_deck.UI
COMPARED = lane_deck.COMPARED

# Leaf cells of the lane, as signoff must list them.
LEAF_CELLS = [
    "tspc_dff", "tx_clkbuf", "sst_segment", "pad_esd", "rx_term", "rx_vref", "rx_input", "dl_stage", "tap_bias",
    "tap_cell", "through_gm", "sum_fold", "trim_dac", "level_dac", "slicer_sa", "sr_latch", "cml2cmos",
    "clk_delay", "rx_clkbuf",
]


class MeasureError(RuntimeError):
    pass


def edges(time, values, level, rising):
    """Crossings of a level in one direction."""
    times = eye.crossings(time, values, level)
    after = np.interp(times + 0.5e-12, time, values)
    return times[(after > level) == rising]


def word_stream(wave_data, vdd, start, order):
    """Received bits from the 8-bit words, sampled halfway between clk2g rising edges after start.

    Word bit d(2i) comes from the even demux and d(2i+1) from the odd one. order 0 puts the even bit of
    each pair first in time, order 1 the odd bit.
    """
    time = wave_data["time"]
    rises = edges(time, wave_data["v(clk2g)"], vdd / 2, True)
    rises = rises[rises > start]
    instants = (rises[:-1] + rises[1:]) / 2
    stream = []
    columns = [wave_data[f"v(d{b})"] for b in range(8)]
    for instant in instants:
        word = [bits.sample(time, column, [instant], vdd / 2)[0] for column in columns]
        for i in range(4):
            pair = (word[2 * i], word[2 * i + 1])
            stream += pair if order == 0 else pair[::-1]
    return stream


def sampling_instants(wave_data, vdd, start):
    """Instants at which the slicers decide: falling edges of ck_even and ck_odd after start."""
    time = wave_data["time"]
    both = np.concatenate([edges(time, wave_data["v(ck_even)"], vdd / 2, False),
                           edges(time, wave_data["v(ck_odd)"], vdd / 2, False)])
    both = np.sort(both[both > start])
    if len(both) < COMPARED:
        raise MeasureError(f"only {len(both)} sampling instants in the window")
    return both[:COMPARED]


def measure(folder, info, vdd):
    """Figures of one lane run from its waveform file."""
    names = ["v(sump)", "v(sumn)", "v(ck_even)", "v(ck_odd)", "v(clk2g)", *[f"v(d{b})" for b in range(8)],
             "v(tx_v)", "v(tx_a)", "v(tx_b)", "v(rx_a)", "v(rx_b)", "i(vtx)", "i(vrx)"]
    data = wave.read(Path(folder) / "lane.dat", names)
    time = data["time"]
    sent = info["sent"]
    start = info["timing"]["start"]
    figures = {}

    # PRBS COMPARE
    best = None
    for order in (0, 1):
        received = word_stream(data, vdd, start, order)[:COMPARED]
        if len(received) < COMPARED:
            raise MeasureError(f"only {len(received)} received bits after {start:g} s")
        result = bits.align(sent["v"], received, len(sent["v"]) - COMPARED)
        if best is None or result.errors < best.errors:
            best = result
    figures["prbs_errors"] = best.errors
    figures["prbs_bits"] = best.bits

    # EYE AT THE SAMPLING INSTANTS
    instants = sampling_instants(data, vdd, start)
    diff = data["v(sump)"] - data["v(sumn)"]
    decided = bits.sample(time, diff, instants, 0.0)
    shift = bits.align(sent["v"], decided, len(sent["v"]) - COMPARED).shift
    labels = sent["v"][shift:shift + COMPARED]
    window = (instants[0] - UI / 2, instants[-1] + UI / 2)

    # NEIGHBOURS
    level = 0.75 * vdd
    for lane in "ab":
        crossing = eye.crossings(time, data[f"v(rx_{lane})"], level)
        figures.setdefault("neighbour_edges", []).append(int(np.sum((crossing > window[0]) & (crossing < window[1]))))
    victim = eye.crossings(time, data["v(tx_v)"], level)
    victim = victim[(victim > window[0]) & (victim < window[1])]
    for lane in "ab":
        crossing = eye.crossings(time, data[f"v(tx_{lane})"], level)
        crossing = crossing[(crossing > window[0]) & (crossing < window[1])]
        near = [t for t in crossing if len(victim) and np.min(np.abs(victim - t)) < UI / 2]
        figures.setdefault("neighbour_offset_ui", []).append(eye.edge_offset(near, victim, UI))

    figures["eye_height_mv"] = 1e3 * eye.eye_height(time, diff, instants, labels)
    power = sum(energy.average_power(time, -data[f"i({source})"], vdd, *window) for source in ("vtx", "vrx"))
    figures["energy_pj_per_bit"] = 1e12 * energy.energy_per_bit(power, UI)
    figures["eye_labels"] = labels
    figures["instants"] = instants
    return figures


def run(folder, taps_on=True, standins=False, codes=lane_deck.CODES, name="lane"):
    """Write and run one lane deck, and measure it."""
    text, info = lane_deck.deck(folder, taps_on=taps_on, standins=standins, codes=codes)
    spice.run(text, folder, name)
    return measure(folder, info, spice.corner_params()["vdd"]), info


def main():
    parser = argparse.ArgumentParser(description="Plux lane at one corner on transistors")
    parser.add_argument("--taps-off", action="store_true", help="all tap codes zero")
    options = parser.parse_args()
    folder = spice.run_folder()
    try:
        figures, info = run(folder, taps_on=not options.taps_off)
    except (lane_deck.MissingBlock, spice.SimulationError, wave.WaveError, MeasureError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    if sorted(info["leaves"]) != sorted(LEAF_CELLS):
        print(f"lane: leaves {sorted(info['leaves'])} differ from LEAF_CELLS", file=sys.stderr)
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
