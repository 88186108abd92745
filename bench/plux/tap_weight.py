import math
import random
import re
from pathlib import Path

from plux import front_cm, spice
from plux.codes import TAP_BITS, TAP_CODES, TAP_LIMIT, tap_index, tap_levels
from plux.mismatch import SIGMA_FIN, SUBCKT, fixed_fins

CELLS = ["tap_bias", "tap_cell", "through_gm", "sum_fold", "pad_esd", "rx_term", "rx_vref", "rx_input", "dl_stage"]
TAPS = 6
FIRST_CODES = [1, 2, 3, 4, 5]
SEEDS = [11, 23, 37, 41, 53, 67, 79, 83, 97, 101]
SOURCE_RES = 250
# Taps 0 and 3 take rx_input's outputs and the others a delay stage's, as does through_gm behind the victim's stage.
TAP_INPUT = ["front", "stage", "stage", "front", "stage", "stage"]
OFFSET = 0.02
CONDITIONS = 1 + 2 * (1 + TAPS)
SLICERS = 4
SLICER_FINS = 12
REFERENCES = (0, TAP_LIMIT)  # every slice off, every slice on
SUMMING_NODES = ("sump", "sumn")


def pwl(points):
    return ", ".join(f"{x:g}, {y:g}" for x, y in points)


def offset_pwl(plus_at, minus_at):
    """Zero except +OFFSET/2 at one swept condition and -OFFSET/2 at another."""
    points = [(-1.0, 0.0)]
    for place, value in sorted([(plus_at, OFFSET / 2), (minus_at, -OFFSET / 2)]):
        points += [(place - 0.4, 0.0), (place - 0.3, value), (place + 0.3, value), (place + 0.4, 0.0)]
    return points + [(CONDITIONS, 0.0)]


def circuit(header, netlist, commons, nodesets=()):
    lines = [
        "* tap weight testbench",
        f".include {header}",
        f".include {netlist}",
        # A seeded deck at ss_cold met a singular matrix at nbias without the shunt, which draws under 1 pA a node.
        f".options reltol=1e-4 rshunt={spice.SHUNT_OHMS:.0e}",
        "",
        "* SUPPLY AND INPUT COMMON MODE",
        "Vsupply vdd 0 {vdd}",
        f"Vcmstage cm_stage 0 {commons['stage']:.5f}",
        f"Vcmfront cm_front 0 {commons['front']:.5f}",
        "Vcondition condition 0 dc 0",
        "",
        "* CANCELLER SUMMING SIDE",
        "Xbias nbias vdd 0 tap_bias",
        "Xfold foldp foldn sump sumn vdd 0 sum_fold",
        "Xthrough thp thn foldp foldn 0 nbias vdd through_gm",
    ]
    inputs = [("th", "thp", "thn", "stage")] + [(f"t{k}", f"ip{k}", f"in{k}", TAP_INPUT[k]) for k in range(TAPS)]
    for n, (label, plus, minus, kind) in enumerate(inputs):
        points = pwl(offset_pwl(1 + 2 * n, 2 + 2 * n))
        lines += [
            f"B{label}p {label}sp cm_{kind} V = pwl(V(condition), {points})",
            f"B{label}n {label}sn cm_{kind} V = -pwl(V(condition), {points})",
            f"R{label}p {label}sp {plus} {{{SOURCE_RES}*res_scale}}",
            f"R{label}n {label}sn {minus} {{{SOURCE_RES}*res_scale}}",
        ]
    for k in range(TAPS):
        bits = " ".join(f"c{k}_{b}" for b in range(TAP_BITS))
        lines.append(f"Xtap{k} ip{k} in{k} {bits} s{k} sb{k} foldp foldn 0 nbias vdd tap_cell")
        for b in range(TAP_BITS):
            lines += [f"Vlevel{k}_{b} level{k}_{b} 0 dc 0", f"Bc{k}_{b} c{k}_{b} 0 V = V(vdd) * V(level{k}_{b})"]
        lines += [
            f"Vlevel{k}_s level{k}_s 0 dc 1",
            f"Bs{k} s{k} 0 V = V(vdd) * V(level{k}_s)",
            f"Bsb{k} sb{k} 0 V = V(vdd) * (1 - V(level{k}_s))",
        ]

    # Slicer input pairs with tails off. The resistor defines each tail node, which leakage alone leaves floating
    # and which stalled the operating point at code 31.
    lines += ["", "* SLICER LOAD"]
    for i in range(SLICERS):
        lines += [
            f"Nslicep{i} 0 sump stail{i} vdd pmos_slvt l=20n nfin={SLICER_FINS}",
            f"Nslicen{i} 0 sumn stail{i} vdd pmos_slvt l=20n nfin={SLICER_FINS}",
            f"Nslicetail{i} stail{i} vdd vdd vdd pmos_slvt l=20n nfin={2 * SLICER_FINS}",
            f"Rslicetail{i} stail{i} vdd {{1meg*res_scale}}",
        ]
    if nodesets:
        lines += ["", "* START"]
        lines += [f".nodeset v({node})={value:.9g}" for node, value in nodesets]
    return lines


def devices(netlist_text):
    """Device names and fin counts of every subcircuit in the netlist, a count set by a parameter at its default."""
    found, current = {}, None
    resolved = SUBCKT.sub(lambda match: fixed_fins(match.group(0)), netlist_text)
    for line in resolved.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            if current in found:
                raise ValueError(f"subcircuit {current} defined twice")
            found[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Nn":
            fins = re.search(r"nfin=(\d+)", line)
            if not fins or int(fins.group(1)) < 1:
                raise ValueError(f"no fin count on device line: {line}")
            found[current].append((words[0].lower(), int(fins.group(1))))
    return found


def mismatch(seed, netlist_text):
    """Each device of each instance draws its own threshold shift."""
    found = devices(netlist_text)
    instances = [("xbias", "tap_bias"), ("xfold", "sum_fold"), ("xthrough", "through_gm")]
    instances += [(f"xtap{k}", "tap_cell") for k in range(TAPS)]
    draw = random.Random(seed)
    lines = []
    for instance, cell in instances:
        if not found.get(cell):
            raise ValueError(f"no devices of {cell} in the netlist")
        for name, fins in found[cell]:
            shift = draw.gauss(0.0, SIGMA_FIN / math.sqrt(fins))
            lines.append(f"alter @n.{instance}.{name}[delvtrand] = {shift:.6e}")
    return lines


def code_lines(code):
    levels = tap_levels(code)
    lines = []
    for k in range(TAPS):
        for b in range(TAP_BITS):
            lines.append(f"alter vlevel{k}_{b} dc = {levels[f'code{b}']}")
        lines.append(f"alter vlevel{k}_s dc = {levels['sign']}")
    return lines


def reference_control():
    """Operating points from a fresh start with every slice off and with every slice on."""
    lines = [".control", "set filetype=ascii"]
    for code in REFERENCES:
        # Start each afresh, because continuing from the other's solution can fail to converge.
        # KLU is left off for the same reason.
        lines += ["reset"] + code_lines(code) + ["op", f"write {solution_file(code)}", "destroy all"]
    return lines + [".endc", ".end"]


def code_control(code, runs):
    """Every run at one code, each given as (data file, mismatch lines); each run's own lines replace the last.

    Only the summing nodes are kept. Storing every node of every sweep point cost about a tenth of each deck,
    most of it in system time.
    """
    outputs = " ".join(f"v({node})" for node in SUMMING_NODES)
    lines = [f".save {outputs}", "", ".control", "set appendwrite"] + code_lines(code)
    for data, seed_lines in runs:
        lines += seed_lines
        lines += [f"dc Vcondition 0 {CONDITIONS - 1} 1", f"wrdata {data} {outputs}", "destroy all"]
    return lines + [".endc", ".end"]


def solution_file(code):
    return f"tap_weight_solution{tap_index(code)}.raw"


SLICE_NODE = re.compile(r"^xtap\d\.[a-z]+(\d)$")
CODE_NET = re.compile(r"^(c\d_\d|level\d_[0-4s]|s\d|sb\d)$")


def start(code, off, on):
    """A near solution at one code: each slice's own nodes from the reference in its state, the rest from off.

    The fold current does not move with the code, so the shared nodes stay close. Code nets follow their
    sources and are left out.
    """
    if set(off) != set(on):
        raise spice.SimulationError("the two reference solutions have different nodes")
    found = []
    for node, value in off.items():
        if CODE_NET.match(node):
            continue
        piece = SLICE_NODE.match(node)
        found.append((node, on[node] if piece and (abs(code) >> int(piece.group(1))) & 1 else value))
    return found


def read_solution(path):
    """Node voltages at the first point of an ngspice ASCII rawfile, device-internal nodes left out."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: no solution written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        listed = lines.index("Variables:") + 1
        names = [lines[listed + n].split()[1] for n in range(count)]
        values_at = lines.index("Values:") + 1
        first = lines[values_at].split()
        values = [float(first[1])] + [float(lines[values_at + n].strip()) for n in range(1, count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path}: not a rawfile ({error})") from error
    if first[0] != "0" or not all(math.isfinite(v) for v in values):
        raise spice.SimulationError(f"{path}: first point garbled")
    solution = [(name[2:-1], value) for name, value in zip(names, values)
                if name.startswith("v(") and name.endswith(")") and "#" not in name and name != "v(v-sweep)"]
    if not solution:
        raise spice.SimulationError(f"{path}: no node voltages")
    return solution


def read_table(path):
    """Both summing nodes at every code and condition, in the order the control block swept them."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: no data written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    total = len(TAP_CODES) * CONDITIONS
    if len(rows) != total or any(len(row) != 4 for row in rows):
        raise spice.SimulationError(f"{path}: {len(rows)} rows, expected {total} of 4 columns")
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    for n, row in enumerate(values):
        if not all(math.isfinite(x) for x in row):
            raise spice.SimulationError(f"{path}: row {n + 1} is not finite")
        if row[0] != n % CONDITIONS or row[2] != n % CONDITIONS:
            raise spice.SimulationError(f"{path}: row {n + 1} is not condition {n % CONDITIONS}")
    return [row[1] for row in values], [row[3] for row in values]


def sweep_figures(plus, minus):
    """Tap weights, output common mode and through gain at every code."""
    total = len(TAP_CODES) * CONDITIONS
    if len(plus) != total or len(minus) != total:
        raise ValueError(f"{len(plus)} and {len(minus)} points, expected {total}")
    if not all(math.isfinite(x) for x in list(plus) + list(minus)):
        raise ValueError("summing node voltage not finite")

    def output(code, condition):
        n = tap_index(code) * CONDITIONS + condition
        return plus[n] - minus[n]

    # Each input steps from +OFFSET to -OFFSET differential, so its change is twice OFFSET.
    def gain(code, n):
        return (output(code, 1 + 2 * n) - output(code, 2 + 2 * n)) / (2 * OFFSET)

    common = [(plus[tap_index(c) * CONDITIONS] + minus[tap_index(c) * CONDITIONS]) / 2 for c in TAP_CODES]
    through = [gain(c, 0) for c in TAP_CODES]
    if not min(through) > 0:
        raise spice.SimulationError(f"through gain {min(through)} at code {TAP_CODES[through.index(min(through))]}")
    weights = [[gain(c, 1 + k) / gain(c, 0) for c in TAP_CODES] for k in range(TAPS)]
    return weights, common, through


def fresh(path):
    if path.exists():
        path.unlink()
    return path


def figures_of(path, name):
    try:
        return sweep_figures(*read_table(path))
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{name}: {error}") from error


def simulate(folder, header, netlist, commons, seeds):
    """Nominal figures, then each seed's, as (weights, common, through).

    seeds maps a label to its mismatch lines. A fresh operating point costs several hundred Newton steps with
    gmin stepping, so only the two references start cold. Every code's deck then starts each run from the
    references' nodes (.nodeset), which converges in a few steps, and sweeps the inputs from there.
    """
    folder = Path(folder)
    for code in REFERENCES:
        fresh(folder / solution_file(code))
    deck = "\n".join(circuit(header, netlist, commons) + [""] + reference_control()) + "\n"
    spice.run(deck, folder, "tap_weight_references")
    off, on = (dict(read_solution(folder / solution_file(code))) for code in REFERENCES)

    labels = ["nominal"] + list(seeds)
    files = {label: fresh(folder / f"tap_weight_{label}.txt") for label in labels}
    runs = [(files["nominal"].name, [])] + [(files[label].name, lines) for label, lines in seeds.items()]
    for code in TAP_CODES:
        deck = "\n".join(circuit(header, netlist, commons, start(code, off, on)) + [""] + code_control(code, runs)) + "\n"
        spice.run(deck, folder, f"tap_weight_code{tap_index(code)}")
    return [figures_of(files[label], f"tap_weight_{label}") for label in labels]


def steps(row):
    return [b - a for a, b in zip(row, row[1:])]


def checked(values, count, what):
    values = list(values)
    if len(values) != count:
        raise ValueError(f"{what}: {len(values)} values, expected {count}")
    if not all(math.isfinite(x) for x in values):
        raise ValueError(f"{what}: value not finite")
    return values


def figures(weights):
    """Per tap: steps that fail to rise, largest positive and negative weight; smallest step over all taps."""
    if not weights:
        raise ValueError("no tap weights")
    nonmonotonic, positive, negative, smallest = [], [], [], math.inf
    for k, row in enumerate(weights):
        row = checked(row, len(TAP_CODES), f"tap {k} weights")
        s = steps(row)

        # The LSB is the magnitude of the mean step, so a tap of inverted sign shows a smallest step near -1.
        mean = abs(row[-1] - row[0]) / (len(row) - 1)
        if mean == 0:
            raise ValueError(f"tap {k} weight does not change with code")
        nonmonotonic.append(sum(1 for x in s if x <= 0))
        positive.append(max(row))
        negative.append(-min(row))
        smallest = min(smallest, min(s) / mean)
    return nonmonotonic, positive, negative, smallest


def code_weights(weights):
    """Mean weight per code of each tap, from its end codes, and their spread in percent of the mean."""
    if not weights:
        raise ValueError("no tap weights")
    per_code = [(checked(row, len(TAP_CODES), f"tap {k} weights")[-1] - row[0]) / (len(row) - 1)
                for k, row in enumerate(weights)]
    mean = sum(per_code) / len(per_code)
    if not mean > 0:
        raise ValueError(f"mean weight per code {mean} is not positive")
    return per_code, 100 * (max(per_code) - min(per_code)) / mean


def nominal_report(weights, common, through):
    common = checked(common, len(TAP_CODES), "output common mode")
    through = checked(through, len(TAP_CODES), "through gain")
    nonmonotonic, positive, negative, smallest = figures(weights)
    per_code, spread = code_weights(weights)
    lines = [f"nonmonotonic_steps = {n}" for n in nonmonotonic]
    lines += [f"weight_per_code = {x:.6f}" for x in per_code]
    lines.append(f"weight_per_code_spread_pct = {spread:.2f}")
    lines += [f"reach_positive = {x:.4f}" for x in positive]
    lines += [f"reach_negative = {x:.4f}" for x in negative]
    lines += [f"tap_code_weight = {weights[0][tap_index(code)]:.5f}" for code in FIRST_CODES]
    return lines + [
        f"smallest_step_lsb = {smallest:.3f}",
        f"sum_cm_min = {min(common):.4f}",
        f"sum_cm_max = {max(common):.4f}",
        f"through_gain = {min(through):.3f}",
    ]


def seed_report(weights):
    nonmonotonic, positive, negative, smallest = figures(weights)
    return [
        f"nonmonotonic_steps = {sum(nonmonotonic)}",
        f"reach_positive = {min(positive):.4f}",
        f"reach_negative = {min(negative):.4f}",
        f"smallest_step_lsb = {smallest:.3f}",
    ]


def measure(folder):
    """Input common modes, then the nominal and seeded figures of the cells in folder's netlist as simulate
    returns them."""
    commons = front_cm.measure(folder)
    header = spice.header(folder)
    netlist = spice.netlist(folder, CELLS)
    netlist_text = Path(netlist).read_text()
    seeds = {f"seed{seed}": mismatch(seed, netlist_text) for seed in SEEDS}
    return commons, simulate(folder, header, netlist, commons, seeds)
