"""Characterisation of the slice's blocks at one corner, written as the link model's parameter file."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from plux import decision, eye, mismatch, model_file, parts, prbs, slicers, spice, txdrive, wave
from plux.codes import (DELAY_BITS, DELAY_CODES, DELAY_NODES, TAP_CODES, TAP_PORTS, TRIM_BITS, bits, level_bits,
                        tap_index, tap_levels, tap_sources, tied, twos)
from plux.parts import includes, save_lines, shared_files
from plux.txdrive import UI

# RESPONSE GRID
GRID = 1e-12
ORIGIN = -50e-12
POINTS = 900

# LONE BITS
# Every line starts low at the operating point, so the summing node is flat until the first bit. Bit slots
# start at SLOT0 + k UI, and line k sends its lone one in slot FIRST_SLOT + k SPACING_SLOTS, so no response
# reaches the next line's window.
SLOT0 = 62.5e-12
FIRST_SLOT = 1
SPACING_SLOTS = 14
# A run ends TAIL after the slot of its last bit. Its window ends 849 ps after the bit's pad crossing, which
# falls 19 ps after the slot at tt and 23 ps at ss_hot, and a window that overruns the run raises.
TAIL = 900e-12
LINES = ("v", "a", "b")
SOURCE_OHMS = 100
SOURCE_EDGE = 12e-12
PULSE_STEP = 2e-12

# TAP RUNS
# One run with every tap at zero, then one run for each tap position with that tap of both lines at KNOWN_CODE.
# The deck is mirror-symmetric about the victim, so a victim bit passes equally through taps a(i) and b(i).
KNOWN_CODE = 16
SETTINGS = [{}, *({f"tap{i}": KNOWN_CODE, f"tap{i + 3}": KNOWN_CODE} for i in range(3))]

# SLICER LOADS
# The pulse decks hold the slicers in reset, so their kickback never enters a response.
SLICER_REF = 0.28
SLICER_REF_OHMS = 10e3

# SUPERPOSITION CHECK
# The through gain is fitted on the first CHECK_FIT_BITS bits, and the superposition error is taken on the
# CHECK_HELD_BITS after them, which the fit never sees. The run stops CHECK_MARGIN after those. The sources still
# carry every bit, because ngspice then takes the same steps up to the stop as in a run of every bit.
CHECK_BITS = 32
CHECK_FIT_BITS = 16
CHECK_HELD_BITS = 8
CHECK_MARGIN = 20e-12
CHECK_CODES = {"tap0": 8, "tap1": -6, "tap2": -2, "tap3": 8, "tap4": -6, "tap5": -2}
CHECK_ORDERS = {"v": 7, "a": 9, "b": 11}

PROBES = ["v(sump)", "v(sumn)", "v(tx_v)", "v(tx_a)", "v(tx_b)", "v(vp)", "v(vn)", "v(ap)", "v(an)",
          "v(xcan.v1p)", "v(xcan.v1n)", "v(xcan.a1p)", "v(xcan.a1n)", "v(xcan.a2p)", "v(xcan.a2n)"]


class CharacteriseError(RuntimeError):
    pass


# SOURCES

def line_source(name, node, levels, first, vdd_param="vdd"):
    """A bench bit source behind SOURCE_OHMS: levels[k] holds from first + k UI, levels[0] from t = 0."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            change = first + k * UI
            points += [(change - SOURCE_EDGE / 2, levels[k - 1]), (change + SOURCE_EDGE / 2, levels[k])]
    pwl = " ".join(f"{1e12 * t:.3f}p {{{level}*{vdd_param}}}" for t, level in points)
    return f"V{name} {name}_src 0 pwl({pwl})\nR{name} {name}_src {node} {SOURCE_OHMS}\n"


# DECKS

def front_end():
    """Receiver pads, terminations, input stages, canceller and four slicers on the summing node."""
    text = ["\n* RECEIVER FRONT END\n"]
    for line in LINES:
        text.append(parts.rx_pad(line))
    text.append("Xvref vref vdd_rx 0 rx_vref\n")
    text.append("Xinv tap_v vref vp vn vdd_rx 0 rx_input\nXina tap_a vref ap an vdd_rx 0 rx_input\n"
                "Xinb tap_b vref bp bn vdd_rx 0 rx_input\n")
    text.append("\n* CANCELLER\n")
    text.append(parts.canceller())
    text.append("\n* SLICER LOADS\n")
    text.append("Vckhold ckhold_src 0 {vdd}\nRckhold ckhold_src ckhold 50\n")
    text.append(f"Vsref sref_src 0 {SLICER_REF}\nRsref sref_src sref {{{SLICER_REF_OHMS:g}*res_scale}}\n")
    for k in range(4):
        text.append(f"Xslicer{k} sump sumn sref sref ckhold sq{k} sqb{k} vdd_rx 0 slicer_sa\n")
    return "".join(text)


def pulse_deck(folder, levels, codes, stop, name, title):
    """Three lines driven by bench sources into tx_sst, the coupled trace and the receiver up to the slicers."""
    text = [f"* {title}\n", includes(folder, ["tx_sst", "pad_esd", "rx_term", "rx_vref", "rx_input", "canceller",
                                                "slicer_sa"], trace=True)]
    text.append("\n* SUPPLIES\nVtx vdd_tx 0 {vdd}\nVrx vdd_rx 0 {vdd}\n")
    text.append("\n* TRANSMITTERS\n")
    for line in LINES:
        text.append(line_source(f"d{line}", f"din_{line}", levels[line], SLOT0))
        controls, segments, mid = parts.tx_controls(f"x{line}")
        text.append(controls)
        text.append(f"Xsst{line} din_{line} {segments} {mid} tx_{line} vdd_tx 0 tx_sst\n")
        text.append(f"Xpadt{line} tx_{line} 0 pad_esd\n")
    text.append("\n* CHANNEL\nXtrace tx_a tx_v tx_b rx_a rx_v rx_b 0 trace3\n")
    text.append(front_end())
    text.append("\n" + tap_sources(codes))
    # The gate capacitors of dl_stage carry no current, so their internal nodes need the shunt.
    text.append(f"\n* RUN\n.option reltol=1e-3 abstol=1e-10 vntol=1e-5 method=trap klu rshunt={spice.SHUNT_OHMS:.0e}\n"
                f".tran 0.5p {stop:.4g} 0 {PULSE_STEP:.3g}\n")
    text.append(save_lines(PROBES, f"{name}.dat"))
    return "".join(text)


def slot_time(slot):
    return SLOT0 + slot * UI


def lone_slots():
    return {line: FIRST_SLOT + k * SPACING_SLOTS for k, line in enumerate(LINES)}


def lone_bit_levels():
    """Levels of each line: zeros, with the line's lone one in its own slot."""
    slots = lone_slots()
    count = max(slots.values()) + 2
    return {line: [int(k == slots[line]) for k in range(count)] for line in LINES}


def lone_stop():
    return slot_time(max(lone_slots().values())) + TAIL


def step_slots():
    """Slot of each neighbour's step: its lone-bit slot one spacing earlier, since the victim stays low."""
    return {line: slot - SPACING_SLOTS for line, slot in lone_slots().items() if line != "v"}


def step_levels():
    """Levels of each line: the victim low, and each neighbour stepping high in its own step slot."""
    slots = step_slots()
    count = max(slots.values()) + 2
    return {"v": [0] * count, **{line: [int(k >= slot) for k in range(count)] for line, slot in slots.items()}}


def step_stop():
    return slot_time(max(step_slots().values())) + TAIL


# PAD LEVELS

def pad_level_deck(folder):
    """Settled pad levels of the three lines with their drivers low and then high."""
    text = ["* pad levels\n", includes(folder, ["tx_sst", "pad_esd", "rx_term", "rx_vref", "rx_input"], trace=True)]
    text.append("Vtx vdd_tx 0 {vdd}\nVrx vdd_rx 0 {vdd}\nVdin din_src 0 0\n")
    for line in LINES:
        controls, segments, mid = parts.tx_controls(f"x{line}")
        text.append(controls + f"Rd{line} din_src din_{line} {SOURCE_OHMS}\n"
                    f"Xsst{line} din_{line} {segments} {mid} tx_{line} vdd_tx 0 tx_sst\n"
                    f"Xpadt{line} tx_{line} 0 pad_esd\nXpadr{line} rx_{line} 0 pad_esd\n"
                    f"Xterm{line} rx_{line} tap_{line} vdd_rx rx_term\n")
    text.append("Xtrace tx_a tx_v tx_b rx_a rx_v rx_b 0 trace3\nXvref vref vdd_rx 0 rx_vref\n")
    for line in LINES:
        text.append(f"Xin{line} tap_{line} vref {line}p {line}n vdd_rx 0 rx_input\n")
    vdd = spice.corner_params()["vdd"]
    text.append(f".dc Vdin 0 {vdd:g} {vdd:g}\n")
    for line in LINES:
        text.append(f".meas dc low_{line} find v(tx_{line}) at=0\n.meas dc high_{line} find v(tx_{line}) at={vdd:g}\n")
    return "".join(text) + ".end\n"


def pad_levels(folder):
    folder = Path(folder).resolve()
    names = [f"{edge}_{line}" for line in LINES for edge in ("low", "high")]
    values = spice.measures(spice.run(pad_level_deck(folder), folder, "pad_levels", expect=names))
    levels = {line: (values[f"low_{line}"], values[f"high_{line}"]) for line in LINES}
    for line, (low, high) in levels.items():
        if not high > low:
            raise CharacteriseError(f"pad {line}: high level {high:.3f} V is not above the low {low:.3f} V")
    return levels


# WAVEFORM HELPERS

def rising_crossing(time, values, level, after):
    """First rising crossing of a level after a time."""
    times = eye.crossings(time, values, level)
    later = np.interp(times + 0.5e-12, time, values) > level
    found = times[(times > after) & later]
    if not len(found):
        raise CharacteriseError(f"no rising crossing of {level:.3f} V after {1e12 * after:.0f} ps")
    return float(found[0])


def window(time, values, start):
    """Values on the response grid from start + ORIGIN."""
    grid = start + ORIGIN + GRID * np.arange(POINTS)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise CharacteriseError(f"response window {1e12 * grid[0]:.0f} to {1e12 * grid[-1]:.0f} ps lies outside "
                                "the run")
    return np.interp(grid, time, values)


def read_run(folder, name):
    return wave.read(Path(folder) / f"{name}.dat", PROBES)


def differential(data, plus, minus):
    return data[f"v({plus})"] - data[f"v({minus})"]


# LONE-BIT RESPONSES

def lone_responses(data, levels):
    """Per line: pad crossing, the summing-node window from it less the run's quiet level, and the quiet level."""
    time = data["time"]
    diff = differential(data, "sump", "sumn")
    slots = lone_slots()
    result = {}
    crossings = {}
    for line in LINES:
        low, high = levels[line]
        crossings[line] = rising_crossing(time, data[f"v(tx_{line})"], (low + high) / 2, slot_time(slots[line]))
    first = min(crossings.values())
    quiet = (time > 20e-12) & (time < first)
    if np.count_nonzero(quiet) < 3:
        raise CharacteriseError("no quiet stretch before the first lone bit")
    level = float(np.mean(diff[quiet]))
    for line in LINES:
        result[line] = window(time, diff, crossings[line]) - level
    delays = {line: crossings[line] - slot_time(slots[line]) for line in LINES}
    return result, level, delays


# NEIGHBOUR STEPS
# In the lone-bit run neighbour A's bit sits on the victim's slow tail, and a lone bit carries the small
# rectification of dl_stage and through_gm once a bit where PRBS gives it once an edge pair. Each neighbour's FEXT
# is therefore taken from a step of its own with the victim held low, as s(t) - s(t - 1 UI), whose area is the
# path's true DC gain.
STEP_LINES = ("a", "b")


def step_windows(data, levels):
    """Per neighbour: the summing-node window from its own rising pad crossing, less the quiet level before it."""
    time = data["time"]
    diff = differential(data, "sump", "sumn")
    slots = step_slots()
    result = {}
    for line in STEP_LINES:
        low, high = levels[line]
        crossing = rising_crossing(time, data[f"v(tx_{line})"], (low + high) / 2, slot_time(slots[line]))
        quiet = (time > crossing - slot_time(FIRST_SLOT)) & (time < crossing + ORIGIN)
        if np.count_nonzero(quiet) < 3 or not np.all(np.isfinite(diff[quiet])):
            raise CharacteriseError(f"no quiet stretch before the step of line {line}")
        result[line] = window(time, diff, crossing) - float(np.mean(diff[quiet]))
    return result


def bit_from_step(step):
    """Response to one bit, s(t) - s(t - 1 UI), from a step response on the response grid."""
    step = np.asarray(step, dtype=float)
    if step.shape != (POINTS,) or not np.all(np.isfinite(step)):
        raise CharacteriseError("the step response is not a finite window of the response grid")
    grid = ORIGIN + GRID * np.arange(POINTS)
    return step - np.interp(grid - UI, grid, step, left=step[0])


def input_areas(data, delays):
    """Areas of the lone-bit responses at tap a0, a1, a2 and at through_gm, for the transient weight check."""
    time = data["time"]
    slots = lone_slots()
    nets = {"th": ("xcan.v1p", "xcan.v1n", "v"), "a0": ("ap", "an", "a"), "a1": ("xcan.a1p", "xcan.a1n", "a"),
            "a2": ("xcan.a2p", "xcan.a2n", "a")}
    areas = {}
    for name, (plus, minus, line) in nets.items():
        values = differential(data, plus, minus)
        start = slot_time(slots[line]) + delays[line]
        values = window(time, values, start) - float(np.mean(values[(time > 20e-12) & (time < slot_time(FIRST_SLOT))]))
        areas[name] = float(np.sum(values) * GRID)
    return areas


def input_common(data):
    """Common mode at the start of a run at the inputs of tap a0, of taps a1 and a2, and of through_gm."""
    def common(plus, minus):
        return float((data[f"v({plus})"][0] + data[f"v({minus})"][0]) / 2)
    return {"front": common("ap", "an"), "stage": (common("xcan.a1p", "xcan.a1n") + common("xcan.a2p", "xcan.a2n")) / 2,
            "through": common("xcan.v1p", "xcan.v1n")}


# TAP WEIGHT AGAINST CODE

# The weight is the small-signal gain of a tap over that of through_gm into the same fold, both from their own
# inputs at the common modes of the pulse run. Each copy of tap, through_gm, sum_fold and tap_bias sits at one
# code, so one operating point serves WEIGHT_CODES_PER_POINT codes of both input classes: tap a0 and b0 are fed
# by rx_input, the other taps by a dl_stage.
WEIGHT_CODES_PER_POINT = 8
WEIGHT_STEP = 0.01
WEIGHT_SOURCE_OHMS = 250
WEIGHT_CLASSES = ("front", "stage")
TAP_CLASS = ["front", "stage", "stage", "front", "stage", "stage"]


def weight_groups():
    codes = list(TAP_CODES)
    size = WEIGHT_CODES_PER_POINT
    groups = [codes[i:i + size] for i in range(0, len(codes), size)]
    groups[-1] += [codes[-1]] * (size - len(groups[-1]))
    return groups


def weight_deck(folder, commons):
    vdd = spice.corner_params()["vdd"]
    shift = commons["front"] - commons["stage"]
    text = ["* tap weight against code\n", includes(folder, ["tap_bias", "tap_cell", "through_gm", "sum_fold"])]
    text.append("\n* SUPPLY AND INPUT LEVELS\nVsupply vdd 0 {vdd}\n"
                f"Vcmstage cm_stage 0 {commons['stage']:.5f}\nVexc cm_stage_x cm_stage 0\n"
                f"Vcmfront cm_front cm_stage {shift:.5f}\nVcmfrontx cm_front_x cm_stage_x {shift:.5f}\n"
                f"Vcmthrough cm_through 0 {commons['through']:.5f}\nVth cm_through_x cm_through 0\n")
    first = weight_groups()[0]
    for k in range(WEIGHT_CODES_PER_POINT):
        for kind in WEIGHT_CLASSES:
            copy = f"{kind[0]}{k}"
            text.append(f"\n* COPY {copy.upper()}\n")
            for port, level in tap_levels(first[k]).items():
                text.append(f"Vc{copy}_{port} c{copy}_{port}_reg 0 {level * vdd:g}\n"
                            f"Rc{copy}_{port} c{copy}_{port}_reg c{copy}_{port} {{1k*res_scale}}\n")
            text.append(f"Rip{copy} cm_{kind}_x ip{copy} {{{WEIGHT_SOURCE_OHMS}*res_scale}}\n"
                        f"Rin{copy} cm_{kind} in{copy} {{{WEIGHT_SOURCE_OHMS}*res_scale}}\n"
                        f"Rtp{copy} cm_through_x tp{copy} {{{WEIGHT_SOURCE_OHMS}*res_scale}}\n"
                        f"Rtn{copy} cm_through tn{copy} {{{WEIGHT_SOURCE_OHMS}*res_scale}}\n"
                        f"Xbias{copy} nb{copy} vdd 0 tap_bias\n"
                        f"Xfold{copy} fp{copy} fn{copy} sp{copy} sn{copy} vdd 0 sum_fold\n"
                        f"Xthrough{copy} tp{copy} tn{copy} fp{copy} fn{copy} 0 nb{copy} vdd through_gm\n"
                        f"Xtap{copy} ip{copy} in{copy} " + " ".join(f"c{copy}_{port}" for port in TAP_PORTS) +
                        f" fp{copy} fn{copy} 0 nb{copy} vdd tap_cell\n")
    outputs = [f"{kind[0]}{k}" for k in range(WEIGHT_CODES_PER_POINT) for kind in WEIGHT_CLASSES]
    control = [".option klu", ".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for number, group in enumerate(weight_groups()):
        for k, code in enumerate(group):
            for kind in WEIGHT_CLASSES:
                control += [f"alter vc{kind[0]}{k}_{port} dc = {level * vdd:g}"
                            for port, level in tap_levels(code).items()]
        step = WEIGHT_STEP
        control.append(f"dc Vexc {-step:g} {step:g} {2 * step:g} Vth {-step:g} {step:g} {2 * step:g}")
        control += [f"let o{copy} = v(sp{copy}) - v(sn{copy})" for copy in outputs]
        control += [f"wrdata weights.dat {' '.join('o' + copy for copy in outputs)}", "destroy all"]
    control += [".endc", ".end"]
    return "".join(text) + "\n" + "\n".join(control) + "\n"


def weight_rows(path):
    """Four sweep points of every copy for every group, checked for shape."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no weight data")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() == "v-sweep" or not words[0][0] in "-+.0123456789":
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CharacteriseError(f"{path}: garbled line {line!r}") from None
    copies = 2 * WEIGHT_CODES_PER_POINT
    expected = 4 * len(weight_groups())
    if len(rows) != expected or any(len(row) != copies + 1 for row in rows):
        raise CharacteriseError(f"{path}: {len(rows)} rows, expected {expected} of {copies + 1} columns")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{path}: a value is not finite")
    return table


def weight_table(table):
    """Weights of the front and stage classes for codes -31..31, and the through gain at each."""
    step = WEIGHT_STEP
    weights = {kind: {} for kind in WEIGHT_CLASSES}
    through = []
    for number, group in enumerate(weight_groups()):
        block = table[4 * number:4 * number + 4, 1:]
        # inner sweep Vexc, outer Vth: (-,-), (+,-), (-,+), (+,+)
        tap = (block[1] - block[0] + block[3] - block[2]) / (4 * step)
        gain = (block[2] - block[0] + block[3] - block[1]) / (4 * step)
        for k, code in enumerate(group):
            for c, kind in enumerate(WEIGHT_CLASSES):
                column = 2 * k + c
                if not gain[column] > 0:
                    raise CharacteriseError(f"through gain {gain[column]:.3g} at code {code}")
                weights[kind][code] = tap[column] / gain[column]
                through.append(gain[column])
    return {kind: [weights[kind][code] for code in TAP_CODES] for kind in WEIGHT_CLASSES}, min(through)


def tap_weights(folder, commons):
    """Weight of each of the six taps at codes -31..31."""
    data = Path(folder) / "weights.dat"
    if data.exists():
        data.unlink()
    spice.run(weight_deck(folder, commons), folder, "tap_weight")
    classes, through = weight_table(weight_rows(data))
    return [classes[TAP_CLASS[tap]] for tap in range(6)], through


# RUNS

def run_all(tasks, workers):
    """Call each task (a function of no arguments), at most `workers` at a time, and return the results in order."""
    if workers <= 1:
        return [task() for task in tasks]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda task: task(), tasks))


def check_levels():
    """PRBS on every line for CHECK_BITS slots after the quiet lead-in."""
    levels = {}
    for line, order in CHECK_ORDERS.items():
        levels[line] = [0] * FIRST_SLOT + prbs.skipped(order, CHECK_BITS) + [0]
    return levels


def check_stop():
    return slot_time(FIRST_SLOT + CHECK_FIT_BITS + CHECK_HELD_BITS) + CHECK_MARGIN


def pulse_jobs(folder):
    jobs = []
    for number, codes in enumerate(SETTINGS):
        name = f"pulse{number}"
        title = f"{name}, lone bits, taps " + (", ".join(f"{k}={v}" for k, v in codes.items()) or "at zero")
        jobs.append((pulse_deck(folder, lone_bit_levels(), codes, lone_stop(), name, title), folder, name))
    jobs.append((pulse_deck(folder, step_levels(), {}, step_stop(), "step", "step, neighbour steps, taps at zero"),
                 folder, "step"))
    jobs.append((pulse_deck(folder, check_levels(), CHECK_CODES, check_stop(), "check",
                            "check, PRBS on every line"), folder, "check"))
    return jobs


# ASSEMBLY

def assemble(runs, step, levels, weights):
    """Responses, zero level and tap DC of the parameter file from the lone-bit runs and the neighbour steps.

    runs holds the waveforms of SETTINGS in order, step the run of step_levels, and weights the six tap weight
    rows for codes -31..31.
    """
    measured = [lone_responses(data, levels) for data in runs]
    base, zero_level, delays = measured[0]
    steps = step_windows(step, levels)
    responses = {"victim": base["v"], "fext_a": bit_from_step(steps["a"]), "fext_b": bit_from_step(steps["b"])}
    tap_zero = [0.0] * 6
    for i in range(3):
        windows, level, _ = measured[1 + i]
        wa = weights[i][tap_index(KNOWN_CODE)]
        wb = weights[i + 3][tap_index(KNOWN_CODE)]
        responses[f"tap_a{i}"] = (windows["a"] - base["a"]) / wa
        responses[f"tap_b{i}"] = (windows["b"] - base["b"]) / wb
        shared = (windows["v"] - base["v"]) / (wa + wb)
        responses[f"victim_tap_a{i}"] = shared
        responses[f"victim_tap_b{i}"] = shared.copy()
        tap_zero[i] = tap_zero[i + 3] = (level - zero_level) / (wa + wb)
    return responses, zero_level, tap_zero, delays


def superpose(responses, zero_level, tap_zero, weights, codes, bits, starts, time):
    """Summing node built from the responses: bits[line][n] starts at starts[line] + n UI."""
    w = {tap: weights[tap][tap_index(int(codes.get(f"tap{tap}", 0)))] for tap in range(6)}
    y = np.full_like(time, zero_level + sum(w[tap] * tap_zero[tap] for tap in range(6)), dtype=float)
    shapes = {"v": responses["victim"] + sum(w[i] * responses[f"victim_tap_a{i}"] + w[i + 3] *
                                              responses[f"victim_tap_b{i}"] for i in range(3)),
              "a": responses["fext_a"] + sum(w[i] * responses[f"tap_a{i}"] for i in range(3)),
              "b": responses["fext_b"] + sum(w[i + 3] * responses[f"tap_b{i}"] for i in range(3))}
    grid = ORIGIN + GRID * np.arange(POINTS)
    for line, shape in shapes.items():
        for n, bit in enumerate(bits[line]):
            if bit:
                y += np.interp(time - starts[line] - n * UI, grid, shape, left=0.0, right=0.0)
    return y


# A lone bit from rest never reaches the swing of a run of ones, where rx_input, dl_stage and through_gm compress,
# so the through path has about 7 % less gain under PRBS than on lone bits at ss_hot (4 % at tt). The victim and
# FEXT responses are scaled by the gain fitted on the first half of the check run to carry this.
def prbs_through_gain(check, responses, zero_level, tap_zero, weights, delays):
    """Gain of the through path (victim and FEXT responses) that best fits the first half of the check run."""
    time = check["time"]
    diff = differential(check, "sump", "sumn")
    starts = {line: SLOT0 + delays[line] for line in LINES}
    levels = check_levels()
    through = {name: responses[name] if name in ("victim", "fext_a", "fext_b") else np.zeros_like(responses[name])
               for name in responses}
    full = superpose(responses, zero_level, tap_zero, weights, CHECK_CODES, levels, starts, time)
    part = superpose(through, 0.0, [0.0] * 6, weights, CHECK_CODES, levels, starts, time)
    span = (time > slot_time(FIRST_SLOT)) & (time < slot_time(FIRST_SLOT + CHECK_FIT_BITS))
    rest = (full - part)[span]
    basis = np.column_stack([np.ones(np.count_nonzero(span)), part[span]])
    if not np.all(np.isfinite(diff[span])) or np.ptp(part[span]) <= 0:
        raise CharacteriseError("the check run gives no through-path signal to fit")
    (_, gain), *_ = np.linalg.lstsq(basis, diff[span] - rest, rcond=None)
    if not 0.5 < gain < 1.5:
        raise CharacteriseError(f"through gain under PRBS is {gain:.3f} of the lone-bit gain")
    return float(gain)


def superposition_error(check, responses, zero_level, tap_zero, weights, delays):
    """Largest difference between the check run and the superposed responses over the held-out bits, in % of the
    run's largest excursion."""
    time = check["time"]
    diff = differential(check, "sump", "sumn")
    starts = {line: SLOT0 + delays[line] for line in LINES}
    model = superpose(responses, zero_level, tap_zero, weights, CHECK_CODES, check_levels(), starts, time)
    run = (time > slot_time(FIRST_SLOT)) & (time < time[-1])
    held = (time > slot_time(FIRST_SLOT + CHECK_FIT_BITS)) & (time < time[-1])
    quiet = (time > 20e-12) & (time < slot_time(FIRST_SLOT))
    if np.count_nonzero(held) < 3:
        raise CharacteriseError("the check run ends before its held-out bits")
    excursion = np.max(np.abs(diff[run] - np.mean(diff[quiet])))
    return 100 * float(np.max(np.abs(model[held] - diff[held]))) / excursion, model


def transient_weight_check(run0, runs, weights, delays):
    """Tap weight at KNOWN_CODE from pulse areas (tap change over tap input, through over its input) against the
    table, worst relative difference over taps a0 to a2 in %."""
    areas = input_areas(run0, delays)
    time = run0["time"]
    diff0 = differential(run0, "sump", "sumn")
    victim = window(time, diff0, slot_time(lone_slots()["v"]) + delays["v"])
    quiet = (time > 20e-12) & (time < slot_time(FIRST_SLOT))
    through = (np.sum(victim - np.mean(diff0[quiet])) * GRID) / areas["th"]
    worst = 0.0
    for i in range(3):
        data = runs[i]
        diff = differential(data, "sump", "sumn")
        start = slot_time(lone_slots()["a"]) + delays["a"]
        change = window(time, diff, start) - np.mean(diff[quiet])
        change -= window(time, diff0, start) - np.mean(diff0[quiet])
        measured = (np.sum(change) * GRID / areas[f"a{i}"]) / through
        table = weights[i][tap_index(KNOWN_CODE)]
        worst = max(worst, abs(measured / table - 1))
    return 100 * worst


# SAMPLING TIME

# The victim's own tx_lane and tx_clkfwd make the data and the forwarded clock from the bench's quadrature
# clocks, so the slicer clock edges fall on the same time axis as the victim's pad. The neighbour lines are held
# low by their tx_sst. The clock delay sits at code 0, and the other codes add their delay from the delay deck.
TIMING_WORDS = 2
TIMING_BIT = (1, 3)
TIMING_SETTLE = 0.7e-9
TIMING_STEP = 2e-12
TIMING_PROBES = ["v(tx_v)", "v(ck_even)", "v(ck_odd)"]
SLICER_INPUT = 0.28

# Both kinds of gmin stepping fail on the timing deck at every corner before source stepping succeeds, so its DC
# search skips them. The ramp rests ten times the 2.9 ns of the cml2cmos gate bias, as in the clock bench.
TIMING_START = spice.Start(rest=30e-9, gmin=False)


def timing_deck(folder):
    vdd = spice.corner_params()["vdd"]
    top = ["tx_lane", "tx_clkfwd", "tx_sst", "pad_esd", "rx_term", "rx_vref", "rx_input", "cml2cmos", "clk_delay",
           "rx_clkbuf", "rx_div", "slicer_sa"]
    text = ["* sampling time against the victim's pad\n", includes(folder, top, trace=True)]
    text.append("\n* SUPPLIES\nVtx vdd_tx 0 {vdd}\nVnb vdd_nb 0 {vdd}\nVrx vdd_rx 0 {vdd}\n\n")
    clocks, _ = txdrive.clock_sources()
    text.append(clocks)
    bits = [0] * (8 * TIMING_WORDS)
    bits[8 * TIMING_BIT[0] + TIMING_BIT[1]] = 1
    words, _ = txdrive.word_sources("wv", bits)
    controls, segments, mid = parts.tx_controls("xv")
    text.append(words + controls)
    data = " ".join(f"wvd{b}" for b in range(8))
    text.append(f"\n* TRANSMITTERS\nXtxv {data} ck0_in ck90_in ck180_in ck270_in {segments} {mid} "
                "tx_v clk2g_v vdd_tx 0 ck0_v ck90_v tx_lane\n")
    text.append(txdrive.divider_start("xtxv", "clk2g_v", vdd))
    text.append("Xfwd ck0_v ck90_v tx_ck vdd_tx 0 tx_clkfwd\n")
    for line in ("a", "b"):
        controls, segments, mid = parts.tx_controls(f"x{line}")
        text.append(controls + f"Vd{line} d{line}_src 0 0\nRd{line} d{line}_src din_{line} {SOURCE_OHMS}\n"
                    f"Xsst{line} din_{line} {segments} {mid} tx_{line} vdd_nb 0 tx_sst\n")
    text.append(parts.tx_pads())
    text.append(parts.CHANNEL)
    text.append("\n* RECEIVER CLOCK PATH\nXvref vref vdd_rx 0 rx_vref\n")
    for pad in ("v", "a", "b", "ck"):
        text.append(parts.rx_pad(pad) + f"Xin{pad} tap_{pad} vref {pad}p {pad}n vdd_rx 0 rx_input\n")
    for node in DELAY_NODES:
        text.append(f"V{node} {node}_reg 0 0\nR{node} {node}_reg {node} {{1k*res_scale}}\n")
    text.append(parts.clock_path("ckp", "ckn"))
    text.append(f"Vsum sum_src 0 {SLICER_INPUT}\nRsum sum_src sum {{{SLICER_REF_OHMS:g}*res_scale}}\n"
                f"Vsref sref_src 0 {SLICER_REF}\nRsref sref_src sref {{{SLICER_REF_OHMS:g}*res_scale}}\n")
    for k, clock in enumerate(("ck_even", "ck_odd", "ck_even", "ck_odd")):
        text.append(f"Xslicer{k} sum sum sref sref {clock} sq{k} sqb{k} vdd_rx 0 slicer_sa\n")
    stop = txdrive.first_capture(TIMING_BIT[0]) + txdrive.LATENCY + (TIMING_BIT[1] + 4) * UI
    text.append(f"\n* RUN\n.option reltol=1e-3 abstol=1e-10 vntol=1e-5 method=trap klu\n"
                f".tran 0.5p {stop:.4g} 0 {TIMING_STEP:.3g}\n")
    text.append(save_lines(TIMING_PROBES, "timing.dat"))
    return "".join(text)


def falling(time, values, level, after):
    times = eye.crossings(time, values, level)
    later = np.interp(times + 0.5e-12, time, values) < level
    return times[(times > after) & later]


def clock_phase(data, level_v, vdd):
    """Pad crossing of the victim's lone bit, the even decision times after it, and the odd skew."""
    time = data["time"]
    nominal = txdrive.first_capture(TIMING_BIT[0]) + txdrive.LATENCY + TIMING_BIT[1] * UI
    pad = rising_crossing(time, data["v(tx_v)"], level_v, nominal - 2 * UI)
    even = falling(time, data["v(ck_even)"], vdd / 2, TIMING_SETTLE)
    odd = falling(time, data["v(ck_odd)"], vdd / 2, TIMING_SETTLE)
    if len(even) < 2 or len(odd) < 2:
        raise CharacteriseError(f"{len(even)} even and {len(odd)} odd slicer clock edges after settling")
    periods = np.diff(even)
    if np.max(np.abs(periods - 2 * UI)) > 3e-12:
        raise CharacteriseError(f"even clock period {1e12 * periods.min():.1f} to {1e12 * periods.max():.1f} ps")

    # The XOR of I and Q leaves consecutive 8 GHz periods unequal by about a picosecond, so the phase is the
    # mean over the edges found.
    phase = phase_mean(even - pad)
    skew = phase_mean(odd - pad - UI) - phase
    skew = (skew + UI) % (2 * UI) - UI
    return phase, skew


def phase_mean(offsets):
    """Mean of times modulo 2 UI, taken round the first so that no wrap splits them."""
    offsets = np.asarray(offsets, dtype=float) % (2 * UI)
    first = offsets[0]
    return float(first + np.mean((offsets - first + UI) % (2 * UI) - UI)) % (2 * UI)


def sample_times(phase, delays, peak):
    """Even decision time for every code, whole multiples of 2 UI chosen so that the middle of the code range
    lies nearest the victim's pulse peak."""
    middle = phase + (delays[-1] - delays[0]) / 2
    shift = round((peak - middle) / (2 * UI))
    return [phase + 2 * UI * shift + delay - delays[0] for delay in delays]


# CLOCK DELAY AGAINST CODE

DELAY_MEASURED = [0, 1, 2, 4, 8, 16, 32, 63]


def delay_deck(folder):
    vdd = spice.corner_params()["vdd"]
    text = ["* clk_delay against code\n", includes(folder, ["clk_delay", "rx_clkbuf", "slicer_sa"])]
    text.append("Vdd vdd 0 {vdd}\nVck ck_src 0 pulse(0 {vdd} 100p 12p 12p 50.5p 125p)\nVon on_reg 0 {vdd}\n"
                "Voff off_reg 0 0\n"
                f"Vsum sum_src 0 {SLICER_INPUT}\nRsum sum_src sum {{{SLICER_REF_OHMS:g}*res_scale}}\n"
                f"Vsref sref_src 0 {SLICER_REF}\nRsref sref_src sref {{{SLICER_REF_OHMS:g}*res_scale}}\n")
    for code in DELAY_MEASURED:
        nodes = []
        for b, bit in enumerate(bits(code, DELAY_BITS)):
            state = "on" if bit else "off"
            text.append(f"Rc{code}b{b} {state}_reg c{code}b{b} {{1k*res_scale}}\n")
            nodes.append(f"c{code}b{b}")
        text.append(f"Rck{code} ck_src ck{code} 100\n"
                    f"Xd{code} ck{code} {' '.join(nodes)} cko{code} vdd 0 clk_delay\n"
                    f"Xb{code} cko{code} ckp{code} ckn{code} vdd 0 rx_clkbuf\n")
        for k, clock in enumerate((f"ckn{code}", f"ckp{code}")):
            text.append(f"Xs{code}_{k} sum sum sref sref {clock} sq{code}_{k} sqb{code}_{k} vdd 0 slicer_sa\n")
    for code in DELAY_MEASURED:
        text.append(f".meas tran fall{code} when v(ckn{code})={vdd / 2:g} fall=2\n")
    text.append(".tran 0.5p 480p 0 2p\n.end\n")
    return "".join(text)


def delay_table(folder):
    """Delay of every code from code 0 as the sum of its bits' delays, and the sum's error at code 63."""
    names = [f"fall{code}" for code in DELAY_MEASURED]
    values = spice.measures(spice.run(delay_deck(folder), folder, "delay", expect=names))
    steps = [values[f"fall{1 << b}"] - values["fall0"] for b in range(DELAY_BITS)]
    table = [sum(weight for weight, bit in zip(steps, bits(code, DELAY_BITS)) if bit) for code in range(DELAY_CODES)]
    return table, table[63] - (values["fall63"] - values["fall0"])


# SLICERS

# The flip point of every unit of the slicer library is found by bisection, all units in one deck for each step.
SLICER_SPAN_MV = 80.0
SLICER_BISECTIONS = 7
SLICER_PERIOD = 125e-12
SLICER_FIRST_EDGE = 30e-12
SLICER_EDGE = 15e-12
SLICER_COMMON = 0.28


def slicer_deck(header, netlist, library, inputs_mv, vdd):
    read_at = SLICER_FIRST_EDGE + SLICER_PERIOD + SLICER_EDGE / 2 + 60e-12
    text = ["* slicer offset and steps\n", f".include {header}\n.include {netlist}\n.include {library}\n",
            "Vdd vdd 0 {vdd}\nVdda vdda 0 {vdd}\nVhi hi 0 {vdd}\n",
            f"Vck ck 0 pulse({{vdd}} 0 {SLICER_FIRST_EDGE:.4e} {SLICER_EDGE:.4e} {SLICER_EDGE:.4e} "
            f"{SLICER_PERIOD / 2 - SLICER_EDGE:.4e} {SLICER_PERIOD:.4e})\nRck ck clk {{10*res_scale}}\n"]
    for index, (kind, trim, level, seeded) in enumerate(slicers.UNITS):
        suffix = f"_u{index}" if seeded else ""
        trim_bits = tied(bits(twos(trim, TRIM_BITS), TRIM_BITS), "hi")
        value = inputs_mv[index] * 5e-4
        text.append(f"Vp{index} sp{index} 0 {SLICER_COMMON + value:.7f}\n"
                    f"Vn{index} sn{index} 0 {SLICER_COMMON - value:.7f}\n"
                    + slicers.source(f"sp{index}", f"sn{index}", f"inp{index}", f"inn{index}") +
                    f"Xtrim{index} {trim_bits} refp{index} refn{index} vdda 0 trim_dac{suffix}\n"
                    f"Xslicer{index} inp{index} inn{index} refp{index} refn{index} clk sq{index} sqb{index} vdd 0 "
                    f"slicer_sa{suffix}\n"
                    f"Xlatch{index} sq{index} sqb{index} q{index} qb{index} vdd 0 sr_latch{suffix}\n")
        if kind == "error":
            level_word = tied(level_bits(level), "hi")
            text.append(f"Xlevel{index} {level_word} refp{index} refn{index} vdda 0 level_dac{suffix}\n")
    text.append(f".tran 1p {read_at + 1e-12:.4e}\n.option method=gear\n")
    text += [f".meas tran q{i} find v(q{i}) at={read_at:.4e}\n" for i in range(len(slicers.UNITS))]
    return "".join(text) + ".end\n"


def slicer_thresholds(folder):
    """Flip point of every unit in mV, by bisection."""
    vdd = spice.corner_params()["vdd"]
    header, netlist = shared_files(folder)
    library = Path(folder) / "slicer_mismatch.spice"
    library.write_text(slicers.library(Path(netlist).read_text()))
    count = len(slicers.UNITS)
    low, high = [-SLICER_SPAN_MV] * count, [SLICER_SPAN_MV] * count
    names = [f"q{i}" for i in range(count)]
    for step in range(SLICER_BISECTIONS):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        log = spice.run(slicer_deck(header, netlist, library, middle, vdd), folder, f"slicer{step}", expect=names)
        for i, decided_high in enumerate(decision.states(spice.measures(log), names, vdd)):
            if decided_high:
                high[i] = middle[i]
            else:
                low[i] = middle[i]
    stuck = [i for i in range(count) if low[i] == -SLICER_SPAN_MV or high[i] == SLICER_SPAN_MV]
    if stuck:
        raise CharacteriseError(f"slicer units {stuck} do not flip inside +-{SLICER_SPAN_MV:g} mV")
    return [(a + b) / 2 for a, b in zip(low, high)]


def slicer_figures(thresholds):
    """Offsets of the four seeded slicers, the trim step and the level step either way, all in mV."""
    if len(thresholds) != len(slicers.UNITS):
        raise CharacteriseError(f"{len(thresholds)} slicer thresholds, expected {len(slicers.UNITS)}")
    offsets = list(thresholds[:4])
    trim_step = (thresholds[4] - thresholds[5]) / (2 * slicers.TRIM_PROBE)
    level_step = (thresholds[7] - thresholds[6]) / slicers.LEVEL_PROBE
    level_step_negative = (thresholds[6] - thresholds[8]) / slicers.LEVEL_PROBE
    return offsets, trim_step, level_step, level_step_negative


# PARAMETER FILE

NOISE_MV_RMS = 1.0
JITTER_UI_RMS = 0.02


def characterise(folder, workers=1):
    """Parameter set of the link model at the corner in force, and the checks made on the way."""
    folder = Path(folder).resolve()
    vdd = spice.corner_params()["vdd"]
    levels = pad_levels(folder)
    jobs = pulse_jobs(folder)

    def first_pulse_and_weights():
        spice.run(*jobs[0])
        found = input_common(read_run(folder, jobs[0][2]))
        return tap_weights(folder, found), found

    # Longest first, so that parallel workers end together
    tasks = {
        "delay": lambda: delay_table(folder),
        "timing": lambda: spice.run(timing_deck(folder), folder, "timing", start=TIMING_START),
        "weights": first_pulse_and_weights,
        **{name: lambda job=(text, job_folder, name): spice.run(*job) for text, job_folder, name in jobs[1:]},
        "slicers": lambda: slicer_thresholds(folder),
    }
    results = dict(zip(tasks, run_all(list(tasks.values()), workers)))
    delays_by_code, delay_error = results["delay"]
    thresholds = results["slicers"]
    (weights, through), commons = results["weights"]

    runs = [read_run(folder, name) for _, _, name in jobs]
    count = len(SETTINGS)
    responses, zero_level, tap_zero, pad_delays = assemble(runs[:count], runs[count], levels, weights)
    prbs_gain = prbs_through_gain(runs[-1], responses, zero_level, tap_zero, weights, pad_delays)
    for name in ("victim", "fext_a", "fext_b"):
        responses[name] = prbs_gain * responses[name]
    superposition, _ = superposition_error(runs[-1], responses, zero_level, tap_zero, weights, pad_delays)
    weight_check = transient_weight_check(runs[0], runs[1:4], weights, pad_delays)

    timing = wave.read(folder / "timing.dat", TIMING_PROBES)
    phase, skew = clock_phase(timing, sum(levels["v"]) / 2, vdd)
    peak = ORIGIN + GRID * int(np.argmax(responses["victim"]))
    samples = sample_times(phase, delays_by_code, peak)
    offsets, trim_step, level_step, level_step_negative = slicer_figures(thresholds)

    corner = spice.corner_params()["corner"] or "unnamed"
    params = {
        "corner": corner, "ui_ps": 1e12 * UI, "grid_ps": 1e12 * GRID, "origin_ps": 1e12 * ORIGIN, "points": POINTS,
        "response": {name: list(responses[name]) for name in model_file.RESPONSES},
        "zero_level_mv": 1e3 * zero_level, "tap_zero_mv": [1e3 * value for value in tap_zero],
        **{f"tap_weight {tap}": list(weights[tap]) for tap in range(6)},
        "sample_ps": [1e12 * value for value in samples], "odd_skew_ps": 1e12 * skew,
        "trim_step_mv": trim_step, "level_step_mv": level_step,
        "level_step_negative_mv": level_step_negative, "slicer_offset_mv": offsets,
        "noise_mv_rms": NOISE_MV_RMS, "jitter_ui_rms": JITTER_UI_RMS,
    }
    checks = {"superposition_error_pct": superposition, "tap_weight_check_pct": weight_check,
              "delay_sum_error_ps": 1e12 * delay_error, "through_gain": through, "prbs_through_gain": prbs_gain,
              "mismatch_sigma_mv": 1e3 * mismatch.SIGMA_FIN, "slicer_seed": slicers.SEED,
              "victim_peak_mv": 1e3 * float(np.max(responses["victim"])),
              **{f"input_cm_{kind}_v": value for kind, value in commons.items()}}
    return model_file.check(params), checks
