"""The Plux lane deck: victim and neighbour TX, coupled channel, forwarded clock and the receiver."""

import math
from pathlib import Path

from plux import lane_measure, parts, prbs, slicers, spice, txdrive, wave
from plux.codes import code_sources, read_codes, rx_ports
from plux.lane_measure import COMPARED
from plux.txdrive import UI, WORD_PERIOD

# The word compare starts one word after the eye window. At ss_hot a clk2g rise fell 19 ps inside the eye window,
# and the word that followed it still held three bits from before the first sent bit. The run is one word longer
# to keep 127 compared bits in either phase of rx_div.
WORD_LAG_WORDS = 1

# The receiver's clocked loops are held for the DC search (receiver_start), so the ramp is only a fallback. The tap
# bias settles with a time constant of about 2.3 ns at ss_hot, so the ramp rests until 20 ns. Gmin stepping never
# converges on this deck and costs over a minute, so the DC search goes straight to source stepping. At 25 C a ramp
# with 5 ps steps does not start (singular matrix at zero bias).
# The bench-wide 1e12 ohm shunt did not hold this deck at ss_cold on every set of codes (note on the operating
# point at ss_cold). The canceller deck uses the same value.
SHUNT_OHMS = 1e10
START = spice.Start(rest=20e-9, step=5e-12, rise=200e-12, gmin=False)

# Clocks of the TX buffer and divider and of the RX divider, kept to show that the blocks start up in their working
# state after the supply ramp
START_PROBES = ["v(ck0_v)", "v(ck90_v)", "v(clk2g_v)", "v(xrx.clk4g)"]


# RECEIVER START

def receiver_start(prefix, vdd):
    """The .ic line that holds the receiver's clocked loops for the DC search, with prefix the path of the
    receiver's nets ("xrx." in the lane, "" where the receiver is flat).

    x2n is held high, so that ck8 is low as after the supply ramp. cml2cmos's weak cross-coupled pair and the odd
    slicers, which regenerate while ck_odd is low, would otherwise be solved at their unstable midpoint. With ck8
    low, the 4 GHz divider flop is clocked high and its node y is held only by leakage. Above about 65 C the loop
    through y and the flop's own inverted output then has no DC state, so y is held low, the state that an
    evaluation with the divider output low leaves. The holds end at the first time step.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} V")
    held = {"xcml.x2n": vdd, "xdiv.xflop4.y": 0, "do_qb": vdd, "eo_qb": vdd}
    return ".ic " + " ".join(f"v({prefix}{node})={value:g}" for node, value in held.items()) + "\n"


# DECK

def timing(lead_words=2):
    """Word count, stop time, and the starts of the eye window and of the word compare at the receiver."""
    start = lead_words * WORD_PERIOD
    word_start = start + WORD_LAG_WORDS * WORD_PERIOD
    # Each word is read half a word after its clk2g rise, and the first rise comes up to a word after word_start.
    stop = word_start + ((COMPARED + 7) // 8 + 0.5) * WORD_PERIOD + UI
    words = math.ceil((stop - txdrive.CLOCK_DELAY) / WORD_PERIOD)
    return {"words": words, "stop": stop, "start": start, "word_start": word_start}


def deck(folder, codes, taps_on=True, lead_words=2, tmax=2e-12, extra=(), patterns=None, leaf_cells=None):
    """Deck text, the blocks it uses and the sent bits of each lane (victim 'v', neighbours 'a' and 'b').

    patterns replaces the PRBS words of each lane with given bits, and then sets the run length. leaf_cells,
    when given, must name exactly the leaves under the top blocks.
    """
    folder = Path(folder).resolve()
    read_codes(codes)
    leaves, assemblies = parts.resolve()
    when = timing(lead_words)
    count = 8 * when["words"]
    sent = {"v": prbs.prbs(7, count)}
    for lane, order in prbs.NEIGHBOURS.items():
        sent[lane] = prbs.skipped(order, count)
    if patterns:
        sent = {lane: list(bits) for lane, bits in patterns.items()}
        words = min(len(bits) for bits in sent.values()) // 8
        when = {"words": words, "stop": words * WORD_PERIOD + txdrive.CLOCK_DELAY, "start": 0.0,
                "word_start": WORD_LAG_WORDS * WORD_PERIOD}

    if leaf_cells is not None and sorted(leaf_cells) != sorted(leaves):
        raise parts.MissingBlock(f"the lane's leaves are {', '.join(sorted(leaves))}, not the listed cells")
    netlist = spice.netlist(folder, leaves)
    parts.check_leaves(Path(netlist).read_text(), leaves)
    library, receiver = slicers.seeded_lane(Path(netlist).read_text())
    (folder / "slicers_seeded.spice").write_text(library)
    (folder / "rx_lane_seeded.sp").write_text(receiver)
    includes = [spice.header(folder), netlist, folder / "slicers_seeded.spice"]
    includes += [folder / "rx_lane_seeded.sp" if name == "rx_lane" else spice.CELLS / f"{name}.sp"
                 for name in assemblies]
    includes += [parts.TRACE, Path(codes).resolve()]

    text = [f"* Plux lane, PRBS-7 victim, PRBS-9 and PRBS-11 neighbours, taps {'on' if taps_on else 'off'}\n"]
    text += [f".include {path}\n" for path in includes]
    text.append("\n* SUPPLIES\nVtx vdd_tx 0 {vdd}\nVnb vdd_nb 0 {vdd}\nVrx vdd_rx 0 {vdd}\n\n")
    clocks, _ = txdrive.clock_sources()
    text.append(clocks + "\n")
    controls = {}
    for lane in "vab":
        words, _ = txdrive.word_sources(f"w{lane}", sent[lane])
        levels, segments, mid = parts.tx_controls(f"x{lane}")
        controls[lane] = (segments, mid)
        text.append(words + levels)
    text.append("\n" + code_sources(taps_on) + "\n")

    # The neighbours' buffered ck0 and ck90 drive an XOR like the victim's, to keep the clock loads equal.
    text.append("* TRANSMITTERS\n")
    vdd = spice.corner_params()["vdd"]
    for lane, supply in (("v", "vdd_tx"), ("a", "vdd_nb"), ("b", "vdd_nb")):
        data = " ".join(f"w{lane}d{b}" for b in range(8))
        segments, mid = controls[lane]
        text.append(f"Xtx{lane} {data} ck0_in ck90_in ck180_in ck270_in {segments} {mid} "
                    f"tx_{lane} clk2g_{lane} {supply} 0 ck0_{lane} ck90_{lane} tx_lane\n")
        text.append(txdrive.divider_start(f"xtx{lane}", f"clk2g_{lane}", vdd))
    for lane in "ab":
        text.append(f"Xxor{lane} ck0_{lane} ck90_{lane} xor_{lane} vdd_nb 0 tx_xor2\n")
    text.append("Xfwd ck0_v ck90_v tx_ck vdd_tx 0 tx_clkfwd\n")
    text.append(parts.tx_pads())

    text.append(parts.CHANNEL)

    text.append("\n* RECEIVER\n")
    outputs = "d0 d1 d2 d3 d4 d5 d6 d7 err_even err_odd clk2g sump sumn ck_even ck_odd vdd_rx 0 rx_lane"
    text.append(parts.wrap(["Xrx", "rx_v rx_a rx_b rx_ck", *rx_ports(), outputs]))
    text.append(receiver_start("xrx.", vdd))

    probes = [*lane_measure.PROBES, *START_PROBES, *extra]
    text.append("\n* RUN\n"
                "* Above about 65 C the dividers' TSPC loops leak through their dynamic nodes with the clocks held,\n"
                "* so the DC search needs the receiver's .ic holds above to find a solution.\n"
                "* Switches that carry no current at the deck's codes leave singular nodes at ff_cold and ss_cold.\n"
                f"* A shunt of {SHUNT_OHMS:.0e} ohm on every node keeps the matrix regular and adds under 0.1 nA a node.\n")
    text.append(f".option reltol=2e-3 abstol=1e-10 vntol=1e-5 method=trap klu rshunt={SHUNT_OHMS:.0e}\n"
                f".tran 0.5p {when['stop']:.5g} 0 {tmax:.3g}\n")
    text.append(parts.save_lines(probes, "lane.dat"))
    return "".join(text), {"leaves": leaves, "assemblies": assemblies, "sent": sent, "timing": when}


# RUNS

def run(folder, codes, taps_on=True, name="lane"):
    """Write and run one lane deck on the listed cells, and measure it."""
    text, info = deck(folder, codes, taps_on=taps_on, leaf_cells=parts.LEAF_CELLS)
    spice.run(text, folder, name, start=START)
    return lane_measure.measure(folder, info, spice.corner_params()["vdd"]), info


QUIET_BITS = 48
QUIET_SETTLE = 1e-9


def kickback_run(folder, codes, victim=0):
    """Summing-node kickback in volts, peak-to-peak over 2 UI, with every lane held and the slicers clocked."""
    if victim not in (0, 1):
        raise ValueError(f"victim level {victim} is neither 0 nor 1")
    folder = Path(folder) / f"quiet_{victim}"
    folder.mkdir(parents=True, exist_ok=True)
    patterns = {"v": [victim] * QUIET_BITS, "a": [0] * QUIET_BITS, "b": [0] * QUIET_BITS}
    text, info = deck(folder, codes, patterns=patterns, leaf_cells=parts.LEAF_CELLS)
    spice.run(text, folder, "lane_quiet", start=START)
    data = wave.read(folder / "lane.dat", lane_measure.PROBES)
    window = (QUIET_SETTLE, info["timing"]["stop"] - UI)
    return lane_measure.kickback_pp(data["time"], data["v(sump)"] - data["v(sumn)"], 2 * UI, window)
