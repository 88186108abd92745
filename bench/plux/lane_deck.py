"""The Plux lane deck: victim and neighbour TX, coupled channel, forwarded clock and the receiver."""

import re
from pathlib import Path

from plux import prbs, spice, txdrive

ROOT = spice.ROOT
CELLS = ROOT / "cells"
STANDINS = ROOT / "bench" / "behavioural"
TRACE = ROOT / "bench" / "channel" / "trace.sp"
CODES = ROOT / "bench" / "codes_tt.param"

UI = 62.5e-12
WORD = 8 * UI
COMPARED = 127

# Instance names in the deck and the top blocks that they use.
TOP_BLOCKS = ["tx_lane", "tx_clkfwd", "tx_xor2", "pad_esd", "rx_lane"]

# Every element letter that is not a transistor, a passive or an instance.
BEHAVIOURAL = re.compile(r"^\s*[BEFGHVISWAU]\w*\s", re.M | re.I)
NEIGHBOURS = {"a": 9, "b": 11}

# Static codes in codes_tt.param, with their bus widths and formats.
TAP_NAMES = [f"tap{j}" for j in range(6)]
TRIM_NAMES = {"de": "trim_data_even", "do": "trim_data_odd", "ee": "trim_error_even", "eo": "trim_error_odd"}
LEVEL_NAMES = {"ee": "level_even", "eo": "level_odd"}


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


def resolve(top=TOP_BLOCKS, standins=False):
    """Leaves, assemblies and stand-ins under the top blocks, children before parents.

    A block is taken from cells/ when it is there. A missing one comes from bench/behavioural/ only
    when stand-ins are allowed, else MissingBlock is raised.
    """
    leaves, assemblies, behavioural = [], [], []

    def visit(name):
        if name in leaves or name in assemblies or name in behavioural:
            return
        path = CELLS / f"{name}.sp"
        if path.is_file():
            text = path.read_text()
            children = instances(text)
            if children and not devices(text):
                for child in children:
                    visit(child)
                assemblies.append(name)
            else:
                leaves.append(name)
        elif standins and (STANDINS / f"{name}.sp").is_file():
            behavioural.append(name)
        else:
            raise MissingBlock(f"no cells/{name}.sp" + ("" if standins else " (stand-ins are refused)"))

    for name in top:
        visit(name)
    return leaves, assemblies, behavioural


def check_leaves(netlist_text, leaves):
    """Raise when the leaf netlist misses a cell or holds a behavioural element."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    missing = sorted(set(leaves) - {name.lower() for name in defined})
    if missing:
        raise MissingBlock(f"leaf netlist lacks {', '.join(missing)}")
    bad = BEHAVIOURAL.findall(netlist_text)
    if bad:
        raise MissingBlock(f"leaf netlist holds behavioural elements ({bad[0].strip()} ...)")


# CODES

def read_codes(path=CODES):
    """The .param values of a codes file as a dict of ints."""
    values = {}
    for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+]?\d+)", Path(path).read_text(), re.M):
        values[name.lower()] = int(value)
    return values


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
            text.append(_bit_source(f"{short}_level{b}", f"bitof({name}, {b})"))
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
        ports += [f"{short}_level{b}" for b in range(7)]
    return ports + [f"delay{b}" for b in range(6)]


# TX CONTROLS

def tx_levels():
    """Every segment on and mid off."""
    levels = {f"seg_en{b}": 1 for b in range(8)}
    levels["mid"] = 0
    return levels


# DECK

def timing(lead_words=4, tail_words=2):
    """Word count, stop time and the start of the compared window at the receiver."""
    words = lead_words + (COMPARED + 7) // 8 + tail_words
    return {"words": words, "stop": words * WORD + txdrive.CLOCK_DELAY, "start": lead_words * WORD}


def deck(folder, taps_on=True, standins=False, codes=CODES, lead_words=4, tail_words=2, tmax=1e-12, extra=(),
         patterns=None):
    """Deck text, the blocks it uses and the sent bits of each lane (victim 'v', neighbours 'a' and 'b').

    patterns replaces the PRBS words of each lane with given bits, and then sets the run length.
    """
    folder = Path(folder).resolve()
    leaves, assemblies, behavioural = resolve(standins=standins)
    when = timing(lead_words, tail_words)
    count = 8 * when["words"]
    sent = {"v": prbs.prbs(7, count), "a": prbs.prbs(NEIGHBOURS["a"], count), "b": prbs.prbs(NEIGHBOURS["b"], count)}
    if patterns:
        sent = {lane: list(bits) for lane, bits in patterns.items()}
        words = min(len(bits) for bits in sent.values()) // 8
        when = {"words": words, "stop": words * WORD + txdrive.CLOCK_DELAY, "start": 0.0}

    netlist = spice.netlist(folder, leaves)
    check_leaves(Path(netlist).read_text(), leaves)
    includes = [spice.header(folder), netlist]
    includes += [STANDINS / f"{name}.sp" for name in behavioural]
    includes += [CELLS / f"{name}.sp" for name in assemblies]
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
              "v(tx_v)", "v(tx_a)", "v(tx_b)", "v(rx_a)", "v(rx_b)", "i(vtx)", "i(vrx)", *extra]
    text.append(f"\n* RUN\n.option reltol=2e-3 method=gear\n.tran 0.5p {when['stop']:.4g} 0 {tmax:.3g}\n")
    text.append(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\n"
                f"wrdata lane.dat {' '.join(probes)}\n.endc\n.end\n")
    return "".join(text), {"leaves": leaves, "assemblies": assemblies, "standins": behavioural,
                           "sent": sent, "timing": when}
