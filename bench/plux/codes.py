"""Static codes of the slice: names, ranges, bit encoding, their register sources and the codes file."""

import re
from pathlib import Path

# RANGES
TAP_BITS = 5  # magnitude, with sign and signb beside it
TAP_LIMIT = (1 << TAP_BITS) - 1
TAP_CODES = range(-TAP_LIMIT, TAP_LIMIT + 1)
TRIM_BITS = 6  # two's complement
TRIM_LOW, TRIM_HIGH = -(1 << (TRIM_BITS - 1)), (1 << (TRIM_BITS - 1)) - 1
LEVEL_BITS = 7  # magnitude, with a sign bit above it
LEVEL_LIMIT = (1 << LEVEL_BITS) - 1
DELAY_BITS = 6
DELAY_CODES = 1 << DELAY_BITS

# NAMES
# Code names in a codes file, as the model's training writes them, and the short names of the slicers
TAP_NAMES = [f"tap{j}" for j in range(6)]
TRIM_NAMES = {"de": "trim_data_even", "do": "trim_data_odd", "ee": "trim_error_even", "eo": "trim_error_odd"}
LEVEL_NAMES = {"ee": "level_even", "eo": "level_odd"}
CODE_RANGES = {**{name: (-TAP_LIMIT, TAP_LIMIT) for name in TAP_NAMES},
               **{name: (TRIM_LOW, TRIM_HIGH) for name in TRIM_NAMES.values()},
               **{name: (-LEVEL_LIMIT, LEVEL_LIMIT) for name in LEVEL_NAMES.values()},
               "clock_delay": (0, DELAY_CODES - 1)}
TAP_PORTS = [*(f"code{b}" for b in range(TAP_BITS)), "sign", "signb"]


# BITS

def bits(value, count):
    """The count bits of an unsigned value, least significant first."""
    if value != int(value) or not 0 <= value < 1 << count:
        raise ValueError(f"{value} does not fit in {count} bits")
    return [(int(value) >> b) & 1 for b in range(count)]


def twos(code, count):
    """A signed code as its count-bit two's complement."""
    if code != int(code) or not -(1 << (count - 1)) <= code < 1 << (count - 1):
        raise ValueError(f"code {code} is outside {count} bits")
    return int(code) & ((1 << count) - 1)


def signed(value, count):
    """The signed code of a count-bit two's complement."""
    if value != int(value) or not 0 <= value < 1 << count:
        raise ValueError(f"code {value} is outside {count} bits")
    return int(value) - (1 << count) if value >> (count - 1) else int(value)


def _tap(code):
    if code != int(code) or not -TAP_LIMIT <= code <= TAP_LIMIT:
        raise ValueError(f"tap code {code} outside {-TAP_LIMIT}..{TAP_LIMIT}")
    return int(code)


def tap_levels(code):
    """Register levels of a tap code by port: magnitude bits, sign (1 from zero up) and its complement signb."""
    code = _tap(code)
    levels = {f"code{b}": bit for b, bit in enumerate(bits(abs(code), TAP_BITS))}
    levels["sign"], levels["signb"] = int(code >= 0), int(code < 0)
    return levels


def tied(levels, high):
    """Ports tied to the node high for a 1 and to ground for a 0, as netlist words."""
    return " ".join(high if level else "0" for level in levels)


def tap_word(code, high):
    """A tap code's ports tied to the node high or to ground."""
    return tied(tap_levels(code).values(), high)


def tap_index(code):
    """Position of a tap code in a row of weights over TAP_CODES."""
    return _tap(code) + TAP_LIMIT


def level_bits(code):
    """An error level code as its magnitude bits, least significant first, and the sign bit (1 below zero)."""
    if code != int(code) or not -LEVEL_LIMIT <= code <= LEVEL_LIMIT:
        raise ValueError(f"level code {code} outside {-LEVEL_LIMIT}..{LEVEL_LIMIT}")
    return bits(abs(code), LEVEL_BITS) + [int(code < 0)]


# NODES
# Register outputs of the lane's receiver, in the port order of rx_lane

def tap_nodes(j):
    return [f"t{j}_{port}" for port in TAP_PORTS]


def trim_nodes(short):
    return [f"{short}_trim{b}" for b in range(TRIM_BITS)]


def level_nodes(short):
    return [f"{short}_level{b}" for b in range(LEVEL_BITS)] + [f"{short}_level_sign"]


DELAY_NODES = [f"delay{b}" for b in range(DELAY_BITS)]


def rx_ports():
    ports = [node for j in range(len(TAP_NAMES)) for node in tap_nodes(j)]
    ports += [node for short in TRIM_NAMES for node in trim_nodes(short)]
    ports += [node for short in LEVEL_NAMES for node in level_nodes(short)]
    return ports + DELAY_NODES


# REGISTER SOURCES

def _bit_source(name, expression):
    return f"V{name} {name}_reg 0 {{vdd*({expression})}}\nR{name} {name}_reg {name} {{1k*res_scale}}\n"


def code_sources(taps_on=True):
    """Register outputs for every static code, as DC levels behind 1 kohm, with bits taken from the codes file."""
    gate = "1" if taps_on else "0"
    text = ["* STATIC CODES\n",
            ".func bitof(value, b) {floor(value/pow(2, b)) - 2*floor(value/pow(2, b+1))}\n",
            f".func twos(value) {{value < 0 ? value + {1 << TRIM_BITS} : value}}\n"]
    for j, name in enumerate(TAP_NAMES):
        *magnitude, sign, signb = tap_nodes(j)
        for b, node in enumerate(magnitude):
            text.append(_bit_source(node, f"{gate}*bitof(abs({name}), {b})"))
        text.append(_bit_source(sign, f"{name} >= 0 ? 1 : 0"))
        text.append(_bit_source(signb, f"{name} >= 0 ? 0 : 1"))
    for short, name in TRIM_NAMES.items():
        for b, node in enumerate(trim_nodes(short)):
            text.append(_bit_source(node, f"bitof(twos({name}), {b})"))
    for short, name in LEVEL_NAMES.items():
        *magnitude, sign = level_nodes(short)
        for b, node in enumerate(magnitude):
            text.append(_bit_source(node, f"bitof(abs({name}), {b})"))
        text.append(_bit_source(sign, f"{name} < 0 ? 1 : 0"))
    for b, node in enumerate(DELAY_NODES):
        text.append(_bit_source(node, f"bitof(clock_delay, {b})"))
    return "".join(text)


def tap_sources(codes):
    """Register outputs of the six tap codes, DC levels behind 1 kohm."""
    text = ["* TAP CODES\n"]
    for j, name in enumerate(TAP_NAMES):
        levels = tap_levels(int(codes.get(name, 0)))
        for node, level in zip(tap_nodes(j), levels.values()):
            text.append(f"V{node} {node}_reg 0 {{{level}*vdd}}\nR{node} {node}_reg {node} {{1k*res_scale}}\n")
    return "".join(text)


# CODES FILE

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


def write_codes(path, codes, title):
    """A codes file of every static code: taps, trims, levels and the clock delay, a line each."""
    lines = [f"* {title}\n"]
    for group in (TAP_NAMES, TRIM_NAMES.values(), LEVEL_NAMES.values(), ["clock_delay"]):
        lines.append(".param " + " ".join(f"{name}={codes[name]}" for name in group) + "\n")
    Path(path).write_text("".join(lines))
