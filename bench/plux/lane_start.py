from pathlib import Path

import numpy as np

from plux import lane_deck, lane_measure, parts, power_up, prbs, spice, txdrive, wave
from plux.txdrive import UI

RX_CLOCK = 2 * UI
TX_CLOCK = 4 * UI
DIVIDED = 8 * UI
SHORT_WORDS = 6
PAD_BITS = 16  # the two words of the lead-in
LAG_TOLERANCE = 2e-12
PROBES = lane_measure.PROBES + lane_deck.START_PROBES


def figures(data, sent, vdd, lead_in, words_from):
    """Start-up figures of one lane run: where each clock settles, the phase order of the clock pairs, the
    first bits at the victim's pad and the received words."""
    time = data["time"]
    half = vdd / 2
    edges = {name: power_up.rising_edges(time, data[f"v({name})"], half)
             for name in ("ck_even", "ck_odd", "xrx.clk4g", "clk2g", "ck0_v", "ck90_v", "clk2g_v")}
    result = {}
    for name, period in (("ck_even", RX_CLOCK), ("ck_odd", RX_CLOCK), ("xrx.clk4g", TX_CLOCK), ("clk2g", DIVIDED),
                         ("ck0_v", TX_CLOCK), ("ck90_v", TX_CLOCK), ("clk2g_v", DIVIDED)):
        result[f"{name.replace('xrx.', '')}_settled_ps"] = 1e12 * power_up.settled_from(edges[name], period)
    times, found = power_up.delays(edges["ck_even"], edges["ck_odd"], 0.0)
    final, settled = power_up.settled_within(times, found, LAG_TOLERANCE)
    result["ck_odd_lag_first_ps"] = 1e12 * found[0]
    result["ck_odd_lag_final_ps"] = 1e12 * final
    result["ck_odd_lag_settled_ps"] = 1e12 * settled
    result["ck90_lag_periods"], result["ck90_lag_spread"] = power_up.lag(
        edges["ck0_v"], edges["ck90_v"], TX_CLOCK, lead_in / 2)

    pad = data["v(tx_v)"]
    level = (np.percentile(pad, 5) + np.percentile(pad, 95)) / 2
    nominal = txdrive.first_capture(0) + txdrive.LATENCY
    start = power_up.pad_start(time, pad, level, sent, nominal - UI, nominal + 3 * UI, PAD_BITS, UI)
    result["pad_first_bit_ps"] = 1e12 * start
    result["pad_errors"] = power_up.pad_bits(time, pad, level, sent, start, PAD_BITS, UI)

    received = lane_measure.word_stream(data, vdd, words_from)
    found = power_up.word_alignment(sent, received, lead_bits=2 * power_up.WORD_BITS)
    result["word_errors"], result["word_bits"], result["word_shift"] = found.errors, found.bits, found.shift
    return result


def short_run(folder, codes, step):
    """A lane deck of SHORT_WORDS words started straight from the supply ramp, at the corner in force."""
    count = 8 * SHORT_WORDS
    patterns = {"v": prbs.prbs(7, count)}
    for name, order in prbs.NEIGHBOURS.items():
        patterns[name] = prbs.skipped(order, count)
    text, info = lane_deck.deck(folder, codes, patterns=patterns, leaf_cells=parts.LEAF_CELLS)
    start = spice.Start(rest=lane_deck.START.rest, step=step or lane_deck.START.step, rise=lane_deck.START.rise,
                        gmin=False)
    code, log = spice.batch(spice.with_start(text, start.attempts()[-1][1]), folder, "power_up")
    bad = [match.group(0).strip() for match in spice.ERROR.finditer(log)]
    if code != 0 or bad or not spice.RAMP_STARTED.search(log):
        raise spice.SimulationError(f"power_up deck ({code}): {'; '.join(bad[:3]) or 'no supply-ramp start'}")
    return info["sent"]["v"]


def recorded_bits():
    """Victim bits of a whole lane run, whose waveforms are read instead of a new run."""
    return prbs.prbs(7, 8 * lane_deck.timing()["words"])


def measure(folder, sent, vdd):
    """Start-up figures from the waveforms of a lane run folder."""
    lead_in = lane_deck.timing()["start"]
    return figures(wave.read(Path(folder) / "lane.dat", PROBES), sent, vdd, lead_in, lead_in / 2)
