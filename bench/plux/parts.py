"""Deck parts of the slice: the block hierarchy, includes, and the pieces of netlist that several decks share."""

import re
from pathlib import Path

from plux import codes, spice, txdrive

TRACE = spice.ROOT / "bench" / "channel" / "trace.sp"

# Blocks instanced at the top of the lane deck
TOP_BLOCKS = ["tx_lane", "tx_clkfwd", "tx_xor2", "pad_esd", "rx_lane"]

# Leaf cells of the lane, as signoff must list them
LEAF_CELLS = [
    "tspc_dff", "tx_inv", "tx_buf", "tx_mux2", "tx_nand3", "tx_ser_out", "tx_xor2", "tx_clkbuf", "sst_segment",
    "pad_esd", "rx_term", "rx_vref", "rx_input", "dl_stage", "tap_bias", "tap_cell", "through_gm", "sum_fold",
    "trim_dac", "level_dac", "slicer_sa", "sr_latch", "cml2cmos", "clk_delay", "rx_clkbuf", "rx_inv", "rx_inv4",
]

# Element letters that no transistor cell holds
BEHAVIOURAL = re.compile(r"^\s*[BEFGHVISWAU]\w*\s", re.M | re.I)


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
        path = spice.CELLS / f"{name}.sp"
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


# INCLUDES

_SHARED = {}


def shared_files(folder):
    """Header and leaf netlist of a folder, written once, since decks of one folder run side by side."""
    folder = Path(folder).resolve()
    key = str(folder)
    if key not in _SHARED:
        leaves, _ = resolve()
        _SHARED[key] = (spice.header(folder), spice.netlist(folder, leaves))
    return _SHARED[key]


def includes(folder, top, trace=False):
    """Header, leaf netlist and assemblies for the named top blocks, refused when a leaf is missing."""
    leaves, assemblies = resolve(top)
    header, netlist = shared_files(folder)
    check_leaves(Path(netlist).read_text(), leaves)
    paths = [header, netlist, *(spice.CELLS / f"{name}.sp" for name in assemblies)]
    if trace:
        paths.append(TRACE)
    return "".join(f".include {path}\n" for path in paths)


# TEXT

def wrap(words, width=110):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) > width:
            lines.append(line)
            line = "+"
        line += (" " if line else "") + word
    return "\n".join(lines + [line]) + "\n"


def save_lines(probes, data_name):
    """Control block that runs the deck and writes the probes, a current as its source's branch."""
    saved = " ".join(probe[2:-1] + ("#branch" if probe.startswith("i(") else "") for probe in probes)
    return (f".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nsave {saved}\nrun\n"
            f"wrdata {data_name} {' '.join(probes)}\n.endc\n.end\n")


# TRANSMITTERS AND CHANNEL

def tx_levels():
    """Every segment on and mid off."""
    levels = {f"seg_en{b}": 1 for b in range(8)}
    levels["mid"] = 0
    return levels


def tx_controls(prefix):
    """Control bits of one transmitter at tx_levels: the sources, the segment enable nodes and the mid node."""
    controls, nodes = txdrive.code_sources(prefix, tx_levels())
    return controls, " ".join(nodes[f"seg_en{b}"] for b in range(8)), nodes["mid"]


def tx_pads():
    return "".join(f"Xpadt{pad} tx_{pad} 0 pad_esd\n" for pad in ("v", "a", "b", "ck"))


CHANNEL = "\n* CHANNEL\nXtrace tx_a tx_v tx_b rx_a rx_v rx_b 0 trace3\nXclockline tx_ck rx_ck 0 trace1\n"


# RECEIVER

def rx_pad(pad):
    return f"Xpadr{pad} rx_{pad} 0 pad_esd\nXterm{pad} rx_{pad} tap_{pad} vdd_rx rx_term\n"


def canceller_ports():
    return ["vp vn ap an bp bn", *(" ".join(codes.tap_nodes(j)) for j in range(len(codes.TAP_NAMES)))]


def canceller():
    return wrap(["Xcan", *canceller_ports(), "sump sumn vdd_rx 0 canceller"])


def clock_path(plus, minus):
    """cml2cmos, the clock delay at its register code, the slicer clock buffer and the divider."""
    return (f"Xcml {plus} {minus} ck8 ck8b vdd_rx 0 cml2cmos\n"
            f"Xdelay ck8 {' '.join(codes.DELAY_NODES)} ck8d vdd_rx 0 clk_delay\n"
            "Xclkbuf ck8d ck_odd ck_even vdd_rx 0 rx_clkbuf\nXdiv ck_odd clk4g clk2g vdd_rx 0 rx_div\n")
