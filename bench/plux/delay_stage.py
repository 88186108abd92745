"""Delay of the canceller's five stages on the lane's own edges.

Each line in turn is driven at the transmitter end of the package channel from a 50 ohm source, through a
transmitter pad, the coupled trace, the receiver's pad, termination and rx_input, into the canceller on the codes
that training reaches at typical, with four slicers and a trim DAC on the summing node. The lines not under test
are held low through 50 ohm. Every stage is timed from its own driver in the lane: the first stages from rx_input,
the second stages from the first.
"""

import math

from plux import parts, spice
from plux.codes import tap_sources, tied

# DRIVE
SOURCE_OHMS = 50
EDGE_10_90 = 11e-12
RAMP = EDGE_10_90 / 0.8  # a linear ramp's 0 to 100 %
UI = 62.5e-12
HOLD = 8 * UI  # eight ones, then eight zeros, so every edge starts from a settled level
FIRST_EDGE = 100e-12
ORDER = ("a", "b", "v")  # lines under test, one after the other
STOP = FIRST_EDGE + 2 * HOLD * len(ORDER)

# Codes that training reaches at typical (datasheet, section Training and codes), the same at every corner: every
# stage delay moves by under 0.2 ps with every tap at +31 instead.
CODES = {"tap0": 8, "tap1": -7, "tap2": -1, "tap3": 8, "tap4": -7, "tap5": -1}

STAGES = ("a1", "a2", "b1", "b2", "v")
FIRST_STAGES = ("a1", "b1", "v")  # driven by rx_input in the lane
DRIVERS = {"a1": "ia", "a2": "a1", "b1": "ib", "b2": "b1", "v": "iv"}
LINE_OF = {"a1": "a", "a2": "a", "b1": "b", "b2": "b", "v": "v"}
EDGES = ("rise", "fall")  # of the line's source

CELLS = ["dl_stage", "tap_cell", "through_gm", "tap_bias", "sum_fold", "pad_esd", "rx_term", "rx_vref", "rx_input",
         "slicer_sa", "trim_dac"]
STAGE_NODES = {"ia": "ap", "ib": "bp", "iv": "vp", "a1": "xcan.a1p", "a2": "xcan.a2p",
               "b1": "xcan.b1p", "b2": "xcan.b2p", "v": "xcan.v1p"}


def rise_time(line):
    return FIRST_EDGE + 2 * HOLD * ORDER.index(line)


def edge_time(line, edge):
    return rise_time(line) + (HOLD if edge == "fall" else 0)


def source(line):
    """The line's transmitter: 0 V to VDD and back behind 50 ohm, low before and after its own edges."""
    rise, fall = edge_time(line, "rise"), edge_time(line, "fall")
    points = [(0, 0), (rise, 0), (rise + RAMP, 1), (fall, 1), (fall + RAMP, 0)]
    pwl = " ".join(f"{t * 1e12:.2f}p {{{level}*vdd}}" for t, level in points)
    return (f"Vs{line} s{line} 0 dc 0 ac 1 pwl({pwl})\n"
            f"Rs{line} s{line} tx_{line} {SOURCE_OHMS}\n"
            f"Xpadt{line} tx_{line} 0 pad_esd\n")


def differential(node):
    positive = STAGE_NODES[node]
    return f"v({positive})-v({positive[:-1]}n)"


def deck(folder):
    text = [f"* delay_stage, the lane's edges\n.include {spice.header(folder)}\n"
            f".include {spice.netlist(folder, CELLS)}\n.include {spice.CELLS / 'canceller.sp'}\n"
            f".include {parts.TRACE}\n",
            "\n* SUPPLY\nVrx vdd_rx 0 {vdd}\n",
            "* The gate capacitors of dl_stage carry no current, so their internal nodes need the shunt.\n"
            f".option rshunt={spice.SHUNT_OHMS:.0e}\n",
            "\n* TRANSMITTERS\n", *(source(line) for line in ORDER),
            "\n* CHANNEL\nXtrace tx_a tx_v tx_b rx_a rx_v rx_b 0 trace3\n",
            "\n* RECEIVER FRONT END\nXvref vref vdd_rx 0 rx_vref\n"]
    for line in ORDER:
        text.append(parts.rx_pad(line) + f"Xin{line} tap_{line} vref {line}p {line}n vdd_rx 0 rx_input\n")

    # CANCELLER
    text.append("\n* CANCELLER\n" + parts.canceller())
    text.append(tap_sources(CODES))

    # SUMMING-NODE LOAD
    text.append("\n* SLICERS\nVckhold ckhold_src 0 {vdd}\nRckhold ckhold_src ckhold 50\n"
                f"Xtrim {tied([0] * 6, 'vdd_rx')} refp refn vdd_rx 0 trim_dac\n")
    for k in range(4):
        text.append(f"Xslicer{k} sump sumn refp refn ckhold sq{k} sqb{k} vdd_rx 0 slicer_sa\n")

    # ANALYSES
    nodes = ("ia", "ib", "iv") + STAGES
    control = [".control", "ac lin 1 100meg 100meg"]
    for node in nodes:
        control.append(f"let d_{node} = {differential(node)}")
    for stage in STAGES:
        control.append(f"let gain_{stage} = mag(d_{stage}/d_{DRIVERS[stage]})")
        control.append(f"print gain_{stage}")
    control.append(f"tran 0.5p {STOP * 1e12:.1f}p")
    for node in nodes:
        control.append(f"let d_{node} = {differential(node)}")
    for stage in STAGES:
        line = LINE_OF[stage]
        before, high, after = edge_time(line, "rise"), edge_time(line, "fall"), edge_time(line, "fall") + HOLD
        for node in (DRIVERS[stage], stage):
            name = f"{stage}_{node}"  # a driver's levels are taken on its own line's edges
            control += [f"meas tran low0_{name} find d_{node} at={before * 1e12:.1f}p",
                        f"meas tran high_{name} find d_{node} at={high * 1e12:.1f}p",
                        f"meas tran low1_{name} find d_{node} at={after * 1e12:.1f}p",
                        f"let rmid_{name} = (low0_{name}+high_{name})/2",
                        f"let fmid_{name} = (high_{name}+low1_{name})/2"]
        for edge in EDGES:
            mid, start = edge[0] + "mid", edge_time(line, edge) * 1e12
            driver = DRIVERS[stage]
            control.append(f"meas tran {edge}_{stage} trig d_{driver} val=$&{mid}_{stage}_{driver} td={start:.1f}p "
                           f"cross=1 targ d_{stage} val=$&{mid}_{stage}_{stage} td={start:.1f}p cross=1")
    control += ["op", "print v(ap) v(an) v(xcan.a1p) v(xcan.a1n)", ".endc", ".end"]
    return "".join(text) + "\n".join(control) + "\n"


def common_modes(log):
    """Operating-point common modes at rx_input's outputs and at stage A1's, with the lines low."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("v(ap)", "v(an)", "v(xcan.a1p)", "v(xcan.a1n)") and words[1] == "=":
            values[words[0]] = float(words[2])
    if len(values) != 4 or not all(math.isfinite(v) for v in values.values()):
        raise spice.SimulationError("no operating point of rx_input and stage a1 in the log")
    return {"input": (values["v(ap)"] + values["v(an)"]) / 2,
            "output": (values["v(xcan.a1p)"] + values["v(xcan.a1n)"]) / 2}


def stage_figures(values):
    """Delays on the rising and on the falling line edge, and the gain, of every stage in STAGES order.

    A stage must carry its driver's step with the same sign, so a measure that caught the wrong edge or a stage
    that never switched is refused.
    """
    delays, gains = [], []
    for stage in STAGES:
        driver = DRIVERS[stage]
        for edge in EDGES:
            delay = values[f"{edge}_{stage}"]
            if not math.isfinite(delay):
                raise ValueError(f"stage {stage} has a {edge} delay that is not a number")
            # A crossing before its trigger means the measure caught the wrong edge.
            if delay <= 0:
                raise ValueError(f"stage {stage} has a {edge} delay at or below zero")
            delays.append((stage, edge, delay))
        for node in (driver, stage):
            name = f"{stage}_{node}"
            low0, high, low1 = values[f"low0_{name}"], values[f"high_{name}"], values[f"low1_{name}"]
            if not all(math.isfinite(v) for v in (low0, high, low1)):
                raise ValueError(f"stage {stage}: a level of {node} is not a number")
        steps = [values[f"high_{stage}_{node}"] - values[f"low0_{stage}_{node}"] for node in (driver, stage)]
        if steps[0] * steps[1] <= 0:
            raise ValueError(f"stage {stage} does not carry its driver's step with the same sign")
        gain = values[f"gain_{stage}"]
        if not math.isfinite(gain):
            raise ValueError(f"stage {stage} has a gain that is not a number")
        gains.append(gain)
    return delays, gains


def expected():
    names = [f"gain_{s}" for s in STAGES] + [f"{e}_{s}" for s in STAGES for e in EDGES]
    for stage in STAGES:
        for node in (DRIVERS[stage], stage):
            names += [f"{level}_{stage}_{node}" for level in ("low0", "high", "low1")]
    return names


def measure(folder):
    """(stage, edge, delay) of every stage and line edge, the gains in STAGES order, and the common modes."""
    log = spice.run(deck(folder), folder, "delay_stage", expect=expected())
    delays, gains = stage_figures(spice.measures(log))
    return delays, gains, common_modes(log)
