"""Canceller bench: crosstalk at the summing node with the victim held, at zero and at trained codes."""

from pathlib import Path

import numpy as np

from plux import characterise, codes, lane_deck, lane_measure, parts, prbs, slicers, spice, txdrive, wave
from plux.txdrive import UI, WORD_PERIOD as WORD

# RUN TIMING
# The neighbours send PRBS from word 0. The victim sits low through the lead-in and the low window, steps high
# at STEP, and the high window starts SETTLE later. Both runs of a pair carry the same victim step, so its own
# response leaves the difference.
LEAD = 1.5 * WORD
WINDOW = 2.5 * WORD
STEP = LEAD + WINDOW + 50e-12
SETTLE = 300e-12
WORDS = 7
MAX_STEP = 2e-12
KICKBACK_PERIOD = 2 * UI

# Switches that carry no current at the chosen codes (tap_cell quads, level_dac dumps) left their thermal nodes
# singular at ss_cold with a 1e12 ohm shunt, and which switch failed moved with the codes.
SHUNT_OHMS = lane_deck.SHUNT_OHMS

PROBES = ["v(sump)", "v(sumn)", "v(ck_even)", "v(ck_odd)", "v(tx_v)"]
TOP = ["tx_lane", "tx_clkfwd", "tx_xor2", "tx_sst", "pad_esd", "rx_term", "rx_vref", "rx_input", "canceller",
       "cml2cmos", "clk_delay", "rx_clkbuf", "rx_div", "slicer_sa", "trim_dac", "level_dac", "sr_latch"]


class CancellerError(RuntimeError):
    pass


# FIGURES

def peak(values):
    """Largest magnitude of a stretch of crosstalk. An empty or non-finite stretch is refused."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise CancellerError("no crosstalk samples in the window")
    if not np.all(np.isfinite(values)):
        raise CancellerError("a crosstalk sample is not a number")
    return float(np.max(np.abs(values)))


def reduction_db(zero, trained):
    """Peak crosstalk at zero codes over peak crosstalk at trained codes, in dB."""
    before, after = peak(zero), peak(trained)
    if not before > 0:
        raise CancellerError("no crosstalk at zero codes")
    if not after > 0:
        raise CancellerError("crosstalk at trained codes is exactly zero, which no run gives")
    return 20 * np.log10(before / after)


def worse(reductions):
    """The smaller of the reductions at the two victim levels."""
    values = [float(value) for value in reductions]
    if len(values) != 2 or not all(np.isfinite(values)):
        raise CancellerError(f"reductions {values} are not two numbers")
    return min(values)


def difference(active, quiet, grid):
    """Active minus quiet run on a common grid: (time, values) pairs in, values out."""
    for time, values in (active, quiet):
        if grid[0] < time[0] or grid[-1] > time[-1]:
            raise CancellerError("the comparison grid lies outside a run")
    return np.interp(grid, *active) - np.interp(grid, *quiet)


def kickback(time, values, period=KICKBACK_PERIOD, bins=125):
    """Peak-to-peak of the part of the quiet summing node that repeats every period, over the whole stretch."""
    try:
        return lane_measure.kickback_pp(time, values, period, (time[0], time[-1]), bins)
    except (lane_measure.MeasureError, IndexError) as error:
        raise CancellerError(f"quiet stretch: {error}") from None


# DECK

def write_codes(path, trained, taps_on):
    found = trained if taps_on else {**trained, **dict.fromkeys(codes.TAP_NAMES, 0)}
    codes.write_codes(path, found, f"canceller run, taps {'as trained' if taps_on else 'at zero'}")


def neighbour_bits(active):
    count = 8 * WORDS
    sent = {}
    for line, order in prbs.NEIGHBOURS.items():
        sent[line] = prbs.skipped(order, count) if active else [0] * count
    return sent


def receiver():
    """Pads, input stages, canceller, clock path and the four slicers. The slicers, their DACs and latches are the
    lane's seeded copies, so the trained trims cancel the offsets they were trained on and the kickback on the
    summing node is that of the lane."""
    text = ["\n* RECEIVER\n"]
    for pad in ("v", "a", "b", "ck"):
        text.append(parts.rx_pad(pad))
    text.append("Xvref vref vdd_rx 0 rx_vref\n")
    for pad, outputs in (("v", "vp vn"), ("a", "ap an"), ("b", "bp bn"), ("ck", "ckp_in ckn_in")):
        text.append(f"Xin{pad} tap_{pad} vref {outputs} vdd_rx 0 rx_input\n")
    text.append(parts.canceller())
    text.append(parts.clock_path("ckp_in", "ckn_in"))
    for short, clock in (("de", "ck_even"), ("do", "ck_odd"), ("ee", "ck_even"), ("eo", "ck_odd")):
        unit = slicers.LANE_UNITS[short]
        trims = " ".join(codes.trim_nodes(short))
        text.append(f"Xtrim{short} {trims} {short}_refp {short}_refn vdd_rx 0 trim_dac_u{unit}\n")
        if short in codes.LEVEL_NAMES:
            levels = " ".join(codes.level_nodes(short))
            text.append(f"Xlevel{short} {levels} {short}_refp {short}_refn vdd_rx 0 level_dac_u{unit}\n")
        text.append(f"Xsa{short} sump sumn {short}_refp {short}_refn {clock} {short}_q {short}_qb vdd_rx 0 "
                    f"slicer_sa_u{unit}\n"
                    f"Xsr{short} {short}_q {short}_qb {short}_bit {short}_bitb vdd_rx 0 sr_latch_u{unit}\n")
    return "".join(text)


def seeded_slicers(folder):
    """The lane's seeded slicer library, written beside the decks."""
    _, netlist = parts.shared_files(folder)
    path = Path(folder) / "slicers_seeded.spice"
    path.write_text(slicers.library(Path(netlist).read_text()))
    return path


def deck(folder, codes_path, active, name):
    """Neighbour tx_lane copies on PRBS (or quiet), the victim's tx_sst held low then high, the forwarded clock,
    and the receiver up to the slicers and their latches."""
    folder = Path(folder)
    vdd = spice.corner_params()["vdd"]
    text = [f"* canceller bench, neighbours {'on PRBS' if active else 'quiet'}\n",
            parts.includes(folder, TOP, trace=True), f".include {seeded_slicers(folder)}\n",
            f".include {Path(codes_path).resolve()}\n"]
    text.append("\n* SUPPLIES\nVtx vdd_tx 0 {vdd}\nVnb vdd_nb 0 {vdd}\nVrx vdd_rx 0 {vdd}\n\n")
    clocks, _ = txdrive.clock_sources()
    text.append(clocks)

    text.append("\n* NEIGHBOURS\n")
    sent = neighbour_bits(active)
    for line in ("a", "b"):
        words, _ = txdrive.word_sources(f"w{line}", sent[line])
        controls, segments, mid = parts.tx_controls(f"x{line}")
        data = " ".join(f"w{line}d{b}" for b in range(8))
        text.append(words + controls)
        text.append(f"Xtx{line} {data} ck0_in ck90_in ck180_in ck270_in {segments} {mid} tx_{line} "
                    f"clk2g_{line} vdd_nb 0 ck0_{line} ck90_{line} tx_lane\n")
        text.append(txdrive.divider_start(f"xtx{line}", f"clk2g_{line}", vdd))
    # Neighbour A's buffered clocks make the forwarded clock and B's drive an XOR, so both carry the same load.
    text.append("Xfwd ck0_a ck90_a tx_ck vdd_tx 0 tx_clkfwd\nXxorb ck0_b ck90_b xor_b vdd_nb 0 tx_xor2\n")

    text.append("\n* VICTIM\n")
    slots = int(round((STEP - characterise.SLOT0) / UI))
    text.append(characterise.line_source("dv", "din_v", [0] * slots + [1, 1], characterise.SLOT0))
    controls, segments, mid = parts.tx_controls("xv")
    text.append(controls + f"Xsstv din_v {segments} {mid} tx_v vdd_tx 0 tx_sst\n")
    text.append(parts.tx_pads())
    text.append(parts.CHANNEL)
    text.append(receiver())
    text.append(lane_deck.receiver_start("", vdd))
    text.append("\n" + codes.code_sources(True))
    stop = WORDS * WORD + txdrive.CLOCK_DELAY
    text.append(f"\n* RUN\n.option reltol=2e-3 abstol=1e-10 vntol=1e-5 method=trap klu rshunt={SHUNT_OHMS:.0e}\n"
                f".tran 0.5p {stop:.4g} 0 {MAX_STEP:.3g}\n")
    text.append(parts.save_lines(PROBES, f"{name}.dat"))
    return "".join(text)


# MEASUREMENT

def windows():
    """Low and high victim windows on the simulation's time axis."""
    return {"low": (LEAD, STEP + 50e-12), "high": (STEP + SETTLE, WORDS * WORD + txdrive.CLOCK_DELAY - 20e-12)}


def instants(data, vdd, window):
    found = []
    for clock in ("v(ck_even)", "v(ck_odd)"):
        found.append(characterise.falling(data["time"], data[clock], vdd / 2, window[0]))
    times = np.sort(np.concatenate(found))
    times = times[times < window[1]]
    if len(times) < 8:
        raise CancellerError(f"only {len(times)} sampling instants in the window")
    return times


def figures(runs, vdd):
    """Bench figures from the four runs: runs[(taps, active)] with taps 'zero' or 'trained'."""
    def summing(data):
        return data["time"], data["v(sump)"] - data["v(sumn)"]

    result = {}
    window_peaks, sample_peaks = [], []
    kick = []
    for level, (start, stop) in windows().items():
        grid = np.arange(start, stop, 0.5e-12)
        crosstalk = {taps: difference(summing(runs[(taps, True)]), summing(runs[(taps, False)]), grid)
                     for taps in ("zero", "trained")}
        when = instants(runs[("trained", True)], vdd, (start, stop))
        sampled = {taps: np.interp(when, grid, values) for taps, values in crosstalk.items()}
        window_peaks.append(reduction_db(crosstalk["zero"], crosstalk["trained"]))
        sample_peaks.append(reduction_db(sampled["zero"], sampled["trained"]))
        result[f"xtalk_reduction_{level}_db"] = window_peaks[-1]
        result[f"xtalk_peak_zero_{level}_mv"] = 1e3 * peak(crosstalk["zero"])
        result[f"xtalk_peak_trained_{level}_mv"] = 1e3 * peak(crosstalk["trained"])
        quiet = summing(runs[("zero", False)])
        inside = (quiet[0] >= start) & (quiet[0] <= stop)
        kick.append(kickback(quiet[0][inside], quiet[1][inside]))
    result["xtalk_reduction_db"] = worse(window_peaks)
    result["sampled_reduction_db"] = worse(sample_peaks)
    result["kickback_mv"] = 1e3 * max(kick)
    return result


def simulate(text, folder, name):
    """The deck holds the receiver's clocked loops for its DC search as the lane deck does, and starts the same way.
    Where that search fails, a second one also holds the neighbours' divider flops."""
    vdd = spice.corner_params()["vdd"]
    holds = "".join(txdrive.divider_hold(f"xtx{line}", vdd) for line in ("a", "b"))
    return spice.run(text, folder, name, start=lane_deck.START, holds=holds)


def run(folder, trained, workers=1):
    """The four canceller runs on the trained codes and their figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    for taps in ("zero", "trained"):
        path = folder / f"codes_{taps}.param"
        write_codes(path, trained, taps == "trained")
        for active in (True, False):
            name = f"{taps}_{'active' if active else 'quiet'}"
            jobs.append(((taps, active), (deck(folder, path, active, name), folder, name)))
    characterise.run_all([lambda job=job: simulate(*job[1]) for job in jobs], workers)
    runs = {key: wave.read(folder / f"{job[2]}.dat", PROBES) for key, job in jobs}
    return figures(runs, spice.corner_params()["vdd"])
