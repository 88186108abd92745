"""Bench drivers of the Plux TX: quadrature clocks, data words and static control bits."""

import math

UI = 62.5e-12
CLOCK_PERIOD = 4 * UI
WORD_PERIOD = 8 * UI
CLOCK_DELAY = 100e-12
CLOCK_EDGE = 15e-12
WORD_EDGE = 10e-12
LATENCY = 303e-12  # capture edge to the start of d0 at the pad, tt, from bench/tx_lane.py

CLOCK_RESISTANCE = 50
WORD_RESISTANCE = 200
CODE_RESISTANCE = 1000


def first_capture(k):
    """Time of the ck0_in rise whose clk2g edge captures word k.

    ck0_in first rises (50 % point) at 107.5 ps and every 250 ps after. With the divider started by
    divider_start(), clk2g rises on ck0_in rises 0, 2, 4 ..., and the mux flops see that edge about
    36 ps later at tt. Bit d0 of word k starts at the pad LATENCY after first_capture(k), and d1 ... d7
    follow one UI apart.
    """
    if k != int(k) or k < 0:
        raise ValueError(f"no word {k}")
    return CLOCK_DELAY + CLOCK_EDGE / 2 + k * WORD_PERIOD


def _seconds(value):
    return f"{value * 1e12:.2f}p"


def clock_sources(prefix="", vdd_param="vdd", t_edge=CLOCK_EDGE):
    """4 GHz quadrature clocks behind 50 ohm into {prefix}ck*_in. Returns the text and the node names.

    Phases 180 and 270 start high so that the four phases are in quadrature from t = 0.
    """
    if not 0 < t_edge < CLOCK_PERIOD / 2:
        raise ValueError(f"clock edge {t_edge} s does not fit in half a period")
    text = ["* QUADRATURE CLOCKS\n"]
    nodes = {}
    width = CLOCK_PERIOD / 2 - t_edge
    for phase in (0, 90, 180, 270):
        delay = CLOCK_DELAY + (phase % 180) / 360 * CLOCK_PERIOD
        low, high = ("0", f"{{{vdd_param}}}") if phase < 180 else (f"{{{vdd_param}}}", "0")
        source = f"{prefix}ck{phase}_src"
        node = f"{prefix}ck{phase}_in"
        text.append(f"V{prefix}ck{phase} {source} 0 pulse({low} {high} {_seconds(delay)} {_seconds(t_edge)} "
                    f"{_seconds(t_edge)} {_seconds(width)} {_seconds(CLOCK_PERIOD)})\n")
        text.append(f"R{prefix}ck{phase} {source} {node} {CLOCK_RESISTANCE}\n")
        nodes[f"ck{phase}_in"] = node
    return "".join(text), nodes


def word_sources(prefix, bits, vdd_param="vdd", t_edge=WORD_EDGE):
    """d0..d7 as PWL sources behind 200 ohm, bits[8k + b] on d<b> of word k. Returns the text and the nodes.

    Word k holds from first_capture(k) - 250 ps to first_capture(k + 1) - 250 ps, so every change sits
    half a word away from the capture edges on either side.
    """
    if len(bits) == 0 or len(bits) % 8:
        raise ValueError(f"{len(bits)} bits do not fill whole words")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("a bit is neither 0 nor 1")
    if not 0 < t_edge < WORD_PERIOD:
        raise ValueError(f"word edge {t_edge} s does not fit in a word")
    words = [[int(bit) for bit in bits[i:i + 8]] for i in range(0, len(bits), 8)]
    text = ["* DATA WORDS\n"]
    nodes = {}
    for b in range(8):
        points = [(0.0, words[0][b])]
        for k in range(1, len(words)):
            change = first_capture(k) - WORD_PERIOD / 2
            if words[k][b] != words[k - 1][b]:
                points.append((change - t_edge / 2, words[k - 1][b]))
                points.append((change + t_edge / 2, words[k][b]))
        pwl = " ".join(f"{_seconds(time)} {{{level}*{vdd_param}}}" for time, level in points)
        source = f"{prefix}d{b}_src"
        node = f"{prefix}d{b}"
        text.append(f"V{prefix}d{b} {source} 0 pwl({pwl})\n")
        text.append(f"R{prefix}d{b} {source} {node} {WORD_RESISTANCE}\n")
        nodes[f"d{b}"] = node
    return "".join(text), nodes


def code_sources(prefix, levels, vdd_param="vdd"):
    """Static control bits as register outputs, {vdd} or 0 behind 1 kohm. levels maps a port name to 0 or 1."""
    text = ["* CONTROL BITS\n"]
    nodes = {}
    for name, level in levels.items():
        if level not in (0, 1):
            raise ValueError(f"{name} level {level!r} is neither 0 nor 1")
        source = f"{prefix}{name}_reg"
        node = f"{prefix}{name}"
        text.append(f"V{prefix}{name} {source} 0 {{{int(bool(level))}*{vdd_param}}}\n")
        text.append(f"R{prefix}{name} {source} {node} {{{CODE_RESISTANCE}*res_scale}}\n")
        nodes[name] = node
    return "".join(text), nodes


def divider_start(lane, clk2g, vdd):
    """The .ic line that starts the TSPC divider of tx_lane instance `lane` with clk2g low.

    clk2g is the top-level net on the instance's clk2g port and vdd the supply in volts.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} V")
    return f".ic v({clk2g})=0 v({lane}.xdiv.qb)={vdd:g}\n"


def divider_hold(lane, vdd):
    """The .ic line that holds node y of the TSPC divider of tx_lane instance `lane` at the supply, where the
    precharge device leaves it while ck0 is low.

    At ff_cold the source stepping of the trained quiet canceller deck met a singular matrix inside the flop's
    output pullup, which this hold removes. The same hold made the trained active deck's source stepping fail.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} V")
    return f".ic v({lane}.xdiv.y)={vdd:g}\n"
