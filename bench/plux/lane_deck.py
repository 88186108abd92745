"""The Plux lane deck: victim and neighbour TX, coupled channel, forwarded clock and the receiver."""

import re
from pathlib import Path

from plux import prbs, spice, txdrive

ROOT = spice.ROOT
CELLS = ROOT / "cells"
TRACE = ROOT / "bench" / "channel" / "trace.sp"

UI = 62.5e-12
WORD = 8 * UI
COMPARED = 127

# Blocks instanced at the top of the deck
TOP_BLOCKS = ["tx_lane", "tx_clkfwd", "tx_xor2", "pad_esd", "rx_lane"]

# Element letters that no transistor cell holds
BEHAVIOURAL = re.compile(r"^\s*[BEFGHVISWAU]\w*\s", re.M | re.I)
NEIGHBOURS = {"a": 9, "b": 11}

# The neighbours start 64 bits into their sequences, past the sparse first bits of an all-ones register, so that
# every compared window holds enough neighbour edges.
NEIGHBOUR_SKIP = 64

# The word compare starts one word after the eye window. At ss_hot a clk2g rise fell 19 ps inside the eye window,
# and the word that followed it still held three bits from before the first sent bit. The run is one word longer
# to keep 127 compared bits in either phase of rx_div.
WORD_LAG_WORDS = 1

# The tap bias settles with a time constant of about 2.3 ns at ss_hot, so the supply ramp rests until 20 ns. Gmin
# stepping never converges on this deck and costs over a minute, so the DC search goes straight to source stepping.
# At 25 C a ramp with 5 ps steps does not start (singular matrix at zero bias), but the DC search succeeds there.
# The bench-wide 1e12 ohm shunt did not hold this deck at ss_cold on every set of codes (note on the operating
# point at ss_cold). The canceller deck uses the same value.
SHUNT_OHMS = 1e10
START = spice.Start(rest=20e-9, step=5e-12, rise=200e-12, gmin=False)

# Clocks of the TX buffer and divider and of the RX divider, kept to show that the blocks start up in their working
# state after the supply ramp
START_PROBES = ["v(ck0_v)", "v(ck90_v)", "v(clk2g_v)", "v(xrx.clk4g)"]

# Code names in a codes file, as the model's training writes them
TAP_NAMES = [f"tap{j}" for j in range(6)]
TRIM_NAMES = {"de": "trim_data_even", "do": "trim_data_odd", "ee": "trim_error_even", "eo": "trim_error_odd"}
LEVEL_NAMES = {"ee": "level_even", "eo": "level_odd"}
CODE_RANGES = {**{name: (-31, 31) for name in TAP_NAMES}, **{name: (-32, 31) for name in TRIM_NAMES.values()},
               **{name: (-127, 127) for name in LEVEL_NAMES.values()}, "clock_delay": (0, 63)}


# Lane slicers and the units of the characterisation's slicer deck that they copy
SEEDED_UNITS = {"de": 0, "do": 1, "ee": 2, "eo": 3}
SEEDED_CELLS = {"Xtrim": "trim_dac", "Xlevel": "level_dac", "Xsa": "slicer_sa", "Xsr": "sr_latch"}


class MissingBlock(RuntimeError):
    pass


# HIERARCHY

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def instances(text):
    """Names of the subcircuits that X lines of a netlist call."""
    names = []
    for line in _logical_lines(text):
        if line[0] in "xX":
            words = [word for word in line.split()[1:] if "=" not in word]
            names.append(words[-1].lower())
    return names


def devices(text):
    """Element lines of a netlist other than instances, .subckt and .ends."""
    return [line for line in _logical_lines(text) if line[0] not in "xX."]


def resolve(top=TOP_BLOCKS):
    """Leaves and assemblies under the top blocks, children before parents. A block missing from cells/ raises
    MissingBlock."""
    leaves, assemblies = [], []

    def visit(name):
        if name in leaves or name in assemblies:
            return
        path = CELLS / f"{name}.sp"
        if not path.is_file():
            raise MissingBlock(f"no cells/{name}.sp")
        text = path.read_text()
        children = instances(text)
        if children and not devices(text):
            for child in children:
                visit(child)
            assemblies.append(name)
        else:
            leaves.append(name)

    for name in top:
        visit(name)
    return leaves, assemblies


def check_leaves(netlist_text, leaves):
    """Raise when the leaf netlist misses a cell or holds a behavioural element."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    missing = sorted(set(leaves) - {name.lower() for name in defined})
    if missing:
        raise MissingBlock(f"leaf netlist lacks {', '.join(missing)}")
    bad = BEHAVIOURAL.findall(netlist_text)
    if bad:
        raise MissingBlock(f"leaf netlist holds behavioural elements ({bad[0].strip()} ...)")


# SEEDED SLICERS

def seeded_slicers(netlist_text):
    """The characterisation's seeded slicer library, and an rx_lane whose slicers, DACs and latches call it.

    CAL trims the offsets that the characterisation measured on its seeded copies, so the lane must carry those
    copies (same seed, same draws) for the trims to cancel real offsets.
    """
    from plux import characterise  # imported here because characterise imports this module
    library = characterise.slicer_library(netlist_text)
    text = (CELLS / "rx_lane.sp").read_text()
    for short, unit in SEEDED_UNITS.items():
        for prefix, cell in SEEDED_CELLS.items():
            if cell == "level_dac" and short.startswith("d"):
                continue
            pattern = re.compile(rf"^({prefix}{short}\s[^\n]*\s){cell}[ \t]*$", re.M)
            text, count = pattern.subn(rf"\g<1>{cell}_u{unit}", text)
            if count != 1:
                raise MissingBlock(f"rx_lane has {count} instances {prefix}{short} of {cell}, expected one")
    return library, text


# CODES

def read_codes(path):
    """Every static code of a codes file as an int.

    The deck turns codes into bits inside ngspice, where a code out of range would silently lose its top
    bits, so a missing, fractional or out-of-range code is refused here.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no codes file")
    values = {}
    for line in path.read_text().splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line.strip()[len(".param"):]):
                values[name.lower()] = value
    codes = {}
    for name, (low, high) in CODE_RANGES.items():
        if name not in values:
            raise ValueError(f"{path}: no {name}")
        try:
            codes[name] = int(values[name])
        except ValueError:
            raise ValueError(f"{path}: {name}={values[name]} is not an integer") from None
        if not low <= codes[name] <= high:
            raise ValueError(f"{path}: {name}={codes[name]} lies outside {low}..{high}")
    return codes


def _bit_source(name, expression):
    return f"V{name} {name}_reg 0 {{vdd*({expression})}}\nR{name} {name}_reg {name} {{1k*res_scale}}\n"


def code_sources(taps_on=True):
    """Register outputs for every static code, as DC levels behind 1 kohm, with bits taken from the codes file."""
    gate = "1" if taps_on else "0"
    text = ["* STATIC CODES\n",
            ".func bitof(value, b) {floor(value/pow(2, b)) - 2*floor(value/pow(2, b+1))}\n",
            ".func twos(value) {value < 0 ? value + 64 : value}\n"]
    for j, name in enumerate(TAP_NAMES):
        for b in range(5):
            text.append(_bit_source(f"t{j}_code{b}", f"{gate}*bitof(abs({name}), {b})"))
        text.append(_bit_source(f"t{j}_sign", f"{name} >= 0 ? 1 : 0"))
        text.append(_bit_source(f"t{j}_signb", f"{name} >= 0 ? 0 : 1"))
    for short, name in TRIM_NAMES.items():
        for b in range(6):
            text.append(_bit_source(f"{short}_trim{b}", f"bitof(twos({name}), {b})"))
    for short, name in LEVEL_NAMES.items():
        for b in range(7):
            text.append(_bit_source(f"{short}_level{b}", f"bitof(abs({name}), {b})"))
        text.append(_bit_source(f"{short}_level_sign", f"{name} < 0 ? 1 : 0"))
    for b in range(6):
        text.append(_bit_source(f"delay{b}", f"bitof(clock_delay, {b})"))
    return "".join(text)


def rx_code_ports():
    ports = []
    for j in range(6):
        ports += [f"t{j}_code{b}" for b in range(5)] + [f"t{j}_sign", f"t{j}_signb"]
    for short in TRIM_NAMES:
        ports += [f"{short}_trim{b}" for b in range(6)]
    for short in LEVEL_NAMES:
        ports += [f"{short}_level{b}" for b in range(7)] + [f"{short}_level_sign"]
    return ports + [f"delay{b}" for b in range(6)]


# TX CONTROLS

def tx_levels():
    """Every segment on and mid off."""
    levels = {f"seg_en{b}": 1 for b in range(8)}
    levels["mid"] = 0
    return levels


# DECK

def timing(lead_words=2, tail_words=1):
    """Word count, stop time, and the starts of the eye window and of the word compare at the receiver."""
    words = lead_words + (COMPARED + 7) // 8 + WORD_LAG_WORDS + tail_words
    start = lead_words * WORD
    return {"words": words, "stop": words * WORD + txdrive.CLOCK_DELAY, "start": start,
            "word_start": start + WORD_LAG_WORDS * WORD}


def deck(folder, codes, taps_on=True, lead_words=2, tail_words=1, tmax=2e-12, extra=(), patterns=None,
         leaf_cells=None):
    """Deck text, the blocks it uses and the sent bits of each lane (victim 'v', neighbours 'a' and 'b').

    patterns replaces the PRBS words of each lane with given bits, and then sets the run length. leaf_cells,
    when given, must name exactly the leaves under the top blocks.
    """
    folder = Path(folder).resolve()
    read_codes(codes)
    leaves, assemblies = resolve()
    when = timing(lead_words, tail_words)
    count = 8 * when["words"]
    sent = {"v": prbs.prbs(7, count)}
    for lane, order in NEIGHBOURS.items():
        sent[lane] = prbs.prbs(order, NEIGHBOUR_SKIP + count)[NEIGHBOUR_SKIP:]
    if patterns:
        sent = {lane: list(bits) for lane, bits in patterns.items()}
        words = min(len(bits) for bits in sent.values()) // 8
        when = {"words": words, "stop": words * WORD + txdrive.CLOCK_DELAY, "start": 0.0,
                "word_start": WORD_LAG_WORDS * WORD}

    if leaf_cells is not None and sorted(leaf_cells) != sorted(leaves):
        raise MissingBlock(f"the lane's leaves are {', '.join(sorted(leaves))}, not the listed cells")
    netlist = spice.netlist(folder, leaves)
    check_leaves(Path(netlist).read_text(), leaves)
    library, receiver = seeded_slicers(Path(netlist).read_text())
    (folder / "slicers_seeded.spice").write_text(library)
    (folder / "rx_lane_seeded.sp").write_text(receiver)
    includes = [spice.header(folder), netlist, folder / "slicers_seeded.spice"]
    includes += [folder / "rx_lane_seeded.sp" if name == "rx_lane" else CELLS / f"{name}.sp" for name in assemblies]
    includes += [TRACE, Path(codes).resolve()]

    text = [f"* Plux lane, PRBS-7 victim, PRBS-9 and PRBS-11 neighbours, taps {'on' if taps_on else 'off'}\n"]
    text += [f".include {path}\n" for path in includes]
    text.append("\n* SUPPLIES\nVtx vdd_tx 0 {vdd}\nVnb vdd_nb 0 {vdd}\nVrx vdd_rx 0 {vdd}\n\n")
    clocks, _ = txdrive.clock_sources()
    text.append(clocks + "\n")
    controls = {}
    for lane in "vab":
        words, _ = txdrive.word_sources(f"w{lane}", sent[lane])
        levels, controls[lane] = txdrive.code_sources(f"x{lane}", tx_levels())
        text.append(words + levels)
    text.append("\n" + code_sources(taps_on) + "\n")

    # The neighbours' buffered ck0 and ck90 drive an XOR like the victim's, to keep the clock loads equal.
    text.append("* TRANSMITTERS\n")
    vdd = spice.corner_params()["vdd"]
    for lane, supply in (("v", "vdd_tx"), ("a", "vdd_nb"), ("b", "vdd_nb")):
        data = " ".join(f"w{lane}d{b}" for b in range(8))
        segments = " ".join(controls[lane][f"seg_en{b}"] for b in range(8))
        text.append(f"Xtx{lane} {data} ck0_in ck90_in ck180_in ck270_in {segments} {controls[lane]['mid']} "
                    f"tx_{lane} clk2g_{lane} {supply} 0 ck0_{lane} ck90_{lane} tx_lane\n")
        text.append(txdrive.divider_start(f"xtx{lane}", f"clk2g_{lane}", vdd))
    for lane in "ab":
        text.append(f"Xxor{lane} ck0_{lane} ck90_{lane} xor_{lane} vdd_nb 0 tx_xor2\n")
    text.append("Xfwd ck0_v ck90_v tx_ck vdd_tx 0 tx_clkfwd\n")
    for pad in ("v", "a", "b", "ck"):
        text.append(f"Xpadt{pad} tx_{pad} 0 pad_esd\n")

    text.append("\n* CHANNEL\nXtrace tx_a tx_v tx_b rx_a rx_v rx_b 0 trace3\nXclockline tx_ck rx_ck 0 trace1\n")

    text.append("\n* RECEIVER\n")
    ports = ["rx_v rx_a rx_b rx_ck", *rx_code_ports(),
             "d0 d1 d2 d3 d4 d5 d6 d7 err_even err_odd clk2g sump sumn ck_even ck_odd vdd_rx 0 rx_lane"]
    line = "Xrx"
    for port in ports:
        if len(line) + len(port) > 110:
            text.append(line + "\n")
            line = "+"
        line += " " + port
    text.append(line + "\n")

    probes = ["v(sump)", "v(sumn)", "v(ck_even)", "v(ck_odd)", "v(clk2g)", *[f"v(d{b})" for b in range(8)],
              "v(tx_v)", "v(tx_a)", "v(tx_b)", "v(rx_a)", "v(rx_b)", "i(vtx)", "i(vrx)", *START_PROBES, *extra]
    text.append("\n* RUN\n"
                "* Above about 65 C the dividers' TSPC loops leak through their dynamic nodes with the clocks held,\n"
                "* so no DC solution is found and the operating point comes from the supply ramp.\n"
                "* Switches that carry no current at the deck's codes leave singular nodes at ff_cold and ss_cold.\n"
                f"* A shunt of {SHUNT_OHMS:.0e} ohm on every node keeps the matrix regular and adds under 0.1 nA a node.\n")
    text.append(f".option reltol=2e-3 abstol=1e-10 vntol=1e-5 method=trap klu rshunt={SHUNT_OHMS:.0e}\n"
                f".tran 0.5p {when['stop']:.4g} 0 {tmax:.3g}\n")
    saved = [probe[2:-1] + ("#branch" if probe.startswith("i(") else "") for probe in probes]
    text.append(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
                f"save {' '.join(saved)}\nrun\n"
                f"wrdata lane.dat {' '.join(probes)}\n.endc\n.end\n")
    return "".join(text), {"leaves": leaves, "assemblies": assemblies, "sent": sent, "timing": when}
