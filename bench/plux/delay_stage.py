import math

from plux import front_cm, spice
from plux.codes import TAP_LIMIT, tap_word

SWING = 0.075
EDGE = 10e-12
SOURCE_OHMS = 1220  # rx_input's load resistors, its output impedance
STAGES = ("a1", "a2", "b1", "b2", "v")
FIRST_STAGES = ("a1", "b1", "v")  # driven by rx_input in the lane
DRIVERS = {"a1": "ia", "a2": "a1", "b1": "ib", "b2": "b1", "v": "iv"}

CELLS = ["dl_stage", "tap_cell", "through_gm", "tap_bias", "sum_fold", "pad_esd", "rx_term", "rx_vref", "rx_input"]
STAGE_NODES = {"ia": "ap", "ib": "bp", "iv": "vp", "a1": "xc.a1p", "a2": "xc.a2p",
               "b1": "xc.b1p", "b2": "xc.b2p", "v": "xc.v1p"}

# Every tap sits at full scale with a positive sign, so every pair conducts and loads its stage most.
TAP_CODE = tap_word(TAP_LIMIT, "vdd")


def source(name, node, common, sign):
    low, high = common - sign * SWING / 2, common + sign * SWING / 2
    points = [(0, common), (20e-12, low), (200e-12, low), (200e-12 + EDGE, high),
              (600e-12, high), (600e-12 + EDGE, low)]
    pwl = " ".join(f"{t * 1e12:.1f}p {v:.5f}" for t, v in points)
    return (f"V{name} {name} 0 dc {common:.5f} ac 0.5 {0 if sign > 0 else 180} pwl({pwl})\n"
            f"R{name} {name} {node} {{{SOURCE_OHMS}*res_scale}}\n"
            f"Cw{name} {node} 0 {{2f*wire_scale}}\n")


def differential(node):
    positive = STAGE_NODES[node]
    return f"v({positive})-v({positive[:-1]}n)"


def deck(folder, common):
    """The loaded canceller with its first stages driven at common."""
    text = [f"* delay_stage, canceller loading\n.include {spice.header(folder)}\n"
            f".include {spice.netlist(folder, CELLS)}\n.include {spice.CELLS / 'canceller.sp'}\n",
            "Vdd vdd 0 {vdd}\n"]

    # DRIVERS
    for line in ("a", "b", "v"):
        text.append(source(f"s{line}p", f"{line}p", common, 1))
        text.append(source(f"s{line}n", f"{line}n", common, -1))

    # CANCELLER
    codes = " ".join([TAP_CODE] * 6)
    text.append(f"Xc vp vn ap an bp bn {codes} sump sumn vdd 0 canceller\n")

    # ANALYSES
    control = [".control", "ac lin 1 100meg 100meg"]
    for node in ("ia", "ib", "iv") + STAGES:
        control.append(f"let d_{node} = {differential(node)}")
    for stage in STAGES:
        control.append(f"let gain_{stage} = mag(d_{stage}/d_{DRIVERS[stage]})")
        control.append(f"print gain_{stage}")
    control.append("tran 0.5p 1000p")
    for node in ("ia", "ib", "iv") + STAGES:
        control += [f"let d_{node} = {differential(node)}",
                    f"meas tran low_{node} find d_{node} at=190p",
                    f"meas tran high_{node} find d_{node} at=590p",
                    f"let mid_{node} = (low_{node}+high_{node})/2"]
    for stage in STAGES:
        driver = DRIVERS[stage]
        for edge in ("rise", "fall"):
            control.append(f"meas tran {edge}_{stage} trig d_{driver} val=$&mid_{driver} td=100p {edge}=1 "
                           f"targ d_{stage} val=$&mid_{stage} td=100p {edge}=1")
    control += ["op", "print v(xc.a1p) v(xc.a1n)", ".endc", ".end"]
    return "".join(text) + "\n".join(control) + "\n"


def output_common(log):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("v(xc.a1p)", "v(xc.a1n)") and words[1] == "=":
            values[words[0]] = float(words[2])
    if len(values) != 2 or not all(math.isfinite(v) for v in values.values()):
        raise spice.SimulationError("no operating point of stage a1 in the log")
    return (values["v(xc.a1p)"] + values["v(xc.a1n)"]) / 2


def stage_figures(values):
    """Delay (mean of the rising and falling 50% crossings) and gain of every stage, in STAGES order."""
    delays, gains = [], []
    for stage in STAGES:
        rise, fall, gain = values[f"rise_{stage}"], values[f"fall_{stage}"], values[f"gain_{stage}"]
        if not all(math.isfinite(v) for v in (rise, fall, gain)):
            raise ValueError(f"stage {stage} has a measure that is not a number")
        # A crossing before its trigger means the measure caught the wrong edge.
        if rise <= 0 or fall <= 0:
            raise ValueError(f"stage {stage} has a delay at or below zero")
        delays.append((rise + fall) / 2)
        gains.append(gain)
    return delays, gains


def measure(folder):
    """Delay and gain of every stage in STAGES order, and the common modes at the first stages' input and output.

    The first stages are driven at rx_input's output common mode, as in the lane.
    """
    expect = [f"gain_{s}" for s in STAGES] + [f"{e}_{s}" for s in STAGES for e in ("rise", "fall")]
    common = front_cm.measure(folder)["front"]
    log = spice.run(deck(folder, common), folder, "delay_stage", expect=expect)
    delays, gains = stage_figures(spice.measures(log))
    return delays, gains, {"input": common, "output": output_common(log)}
