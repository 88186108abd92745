import math
import random
import re
import statistics
from pathlib import Path

from plux import decision, spice
from plux.codes import TRIM_BITS, TRIM_HIGH, TRIM_LOW, bits, level_bits, tap_word, tied, twos
from plux.mismatch import DEVICE, SIGMA_FIN, fixed_fins, subcircuits, with_mismatch
from plux.spice import initial_solution

CELLS = ["pad_esd", "rx_term", "rx_vref", "rx_input", "dl_stage", "tap_bias", "tap_cell", "through_gm", "sum_fold",
         "slicer_sa", "sr_latch", "trim_dac", "level_dac"]
SEEDS = [11, 23, 37, 41, 53, 67, 79, 83, 97, 101]
# CAL counts ones over a fixed number of decisions at each step. The simulation is noiseless and every decision at
# one input and code comes out the same, so one is counted, after one that is not read.
DECISIONS = 1
PERIOD = 125e-12
FIRST_EDGE = 5e-12
EDGE = 15e-12
CLOCK_OHMS = 100
LINE_OHMS = 50
MAX_STEPS = (2e-12, 1e-12)  # the second where the first stalls, which the pad nodes do now and then

# SLICERS
# name, clock, level DAC. Even slicers evaluate on the falling edge of ck_even, odd ones half a period later.
SLICERS = (("de", "ck_even", False), ("do", "ck_odd", False), ("ee", "ck_even", True), ("eo", "ck_odd", True))

# Top-level instances and their cells. The canceller is an assembly, expanded from cells/canceller.sp.
FRONT_END = [
    ("xpadv", "pad_esd", "padv 0"), ("xpada", "pad_esd", "pada 0"), ("xpadb", "pad_esd", "padb 0"),
    ("xtermv", "rx_term", "padv tapv vdd"), ("xterma", "rx_term", "pada tapa vdd"),
    ("xtermb", "rx_term", "padb tapb vdd"), ("xvref", "rx_vref", "vref vdd 0"),
    ("xinv", "rx_input", "tapv vref vp vn vdd 0"), ("xina", "rx_input", "tapa vref ap an vdd 0"),
    ("xinb", "rx_input", "tapb vref bp bn vdd 0"),
]


def assembly_instances(text, name):
    """(instance, ports, cell, parameters) of every X line of one assembly, continuation lines joined. The
    parameters are the instance's name=value words after the cell, or an empty string."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends\b", joined, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no subcircuit {name}")
    found = []
    for line in body.group(1).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            nodes = [word for word in words if "=" not in word]
            params = [word for word in words if "=" in word]
            if words[len(nodes):] != params:
                raise ValueError(f"{name} holds an instance with a node after its parameters: {line}")
            found.append((nodes[0].lower(), " ".join(nodes[1:-1]), nodes[-1].lower(), " ".join(params)))
        elif words and words[0][0] not in "*$":
            raise ValueError(f"{name} holds a line that is not an instance: {line}")
    if not found:
        raise ValueError(f"{name} holds no instance")
    return found


def seed_library(seed, cells, canceller_text):
    """Per-instance copies of every cell with devices, each with its own draws, and the seed's canceller."""
    rng = random.Random(seed)
    library = []

    def copy(instance, cell, params=""):
        if cell not in cells:
            raise ValueError(f"netlist has no {cell}")
        if not DEVICE.search(fixed_fins(cells[cell], params)):
            return cell
        name = f"{cell}_{seed}_{instance}"
        library.append(with_mismatch(cells[cell], name, rng, params=params))
        return name

    top = {instance: copy(instance, cell) for instance, cell, _ in FRONT_END}
    lines = []
    header = re.search(r"^\.subckt\s+canceller\b.*?(?=^[^+])", canceller_text, re.M | re.S | re.I)
    if not header:
        raise ValueError("no subcircuit canceller")
    lines.append(re.sub(r"^(\.subckt\s+)canceller\b", rf"\1canceller_{seed}", header.group(0).rstrip(), flags=re.I))
    for instance, ports, cell, params in assembly_instances(canceller_text, "canceller"):
        # A seeded copy carries the instance's fin counts; a cell without devices is used as it is, with them.
        name = copy('c' + instance, cell, params)
        lines.append(f"{instance} {ports} {name}" + (f" {params}" if params and name == cell else ""))
    lines.append(f".ends canceller_{seed}")
    library.append("\n".join(lines))
    for name, _, level in SLICERS:
        top[f"xtrim{name}"] = copy(f"trim{name}", "trim_dac")
        if level:
            top[f"xlevel{name}"] = copy(f"level{name}", "level_dac")
        top[f"xsa{name}"] = copy(f"sa{name}", "slicer_sa")
        top[f"xsr{name}"] = copy(f"sr{name}", "sr_latch")
    return library, top


def read_time(k, clock):
    """Latch output 60 ps after the middle of the k-th falling edge of a slicer's clock."""
    late = PERIOD / 2 if clock == "ck_odd" else 0.0
    return FIRST_EDGE + late + k * PERIOD + EDGE / 2 + 60e-12


def circuit(seed, top, trims, vdd):
    """One seed's receiver front end, canceller at code 0 and four slicers with the given trim codes."""
    # The source resistance stands for the transmitter's on-die resistors and scales with them. At a fixed 50 ohm
    # the mid level leaves the termination's tap 8 mV below vref at the slow corner, which the bench would read
    # as summing-node offset.
    lines = ["* LINES AT MID LEVEL"]
    for line in "vab":
        lines += [f"Vline{line} line{line} 0 {{vdd/2}}",
                  f"Rline{line} line{line} pad{line} {{{LINE_OHMS}*res_scale}}"]
    lines += ["", "* FRONT END"]
    lines += [f"{instance} {ports} {top[instance]}" for instance, _, ports in FRONT_END]
    lines += ["", "* CANCELLER, EVERY TAP AT CODE 0",
              f"Xc vp vn ap an bp bn {' '.join([tap_word(0, 'hi')] * 6)} sump sumn vdd 0 canceller_{seed}"]

    lines += ["", "* CLOCKS"]
    for clock, delay in (("ck_even", FIRST_EDGE), ("ck_odd", FIRST_EDGE + PERIOD / 2)):
        lines += [f"V{clock} {clock}_source 0 PULSE({{vdd}} 0 {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
                  f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
                  f"R{clock} {clock}_source {clock} {{{CLOCK_OHMS}*res_scale}}"]

    lines += ["", "* SLICERS"]
    for (name, clock, level), trim in zip(SLICERS, trims):
        trim_bits = bits(twos(trim, TRIM_BITS), TRIM_BITS)
        lines += [f"Vt{name}{b} t{name}{b} 0 {bit * vdd:g}" for b, bit in enumerate(trim_bits)]
        trim_nodes = " ".join(f"t{name}{b}" for b in range(TRIM_BITS))
        lines.append(f"xtrim{name} {trim_nodes} {name}_refp {name}_refn vdd 0 {top['xtrim' + name]}")
        if level:
            lines.append(f"xlevel{name} {tied(level_bits(0), 'hi')} {name}_refp {name}_refn vdd 0 "
                         f"{top['xlevel' + name]}")
        lines += [
            f"xsa{name} sump sumn {name}_refp {name}_refn {clock} {name}_q {name}_qb vdd 0 {top['xsa' + name]}",
            f"xsr{name} {name}_q {name}_qb {name}_bit {name}_bitb vdd 0 {top['xsr' + name]}",
            f"Nlp{name} {name}_load {name}_bit vdd vdd pmos_slvt l=20n nfin=2",
            f"Nln{name} {name}_load {name}_bit 0 0 nmos_slvt l=20n nfin=2",
            f"Nlpb{name} {name}_loadb {name}_bitb vdd vdd pmos_slvt l=20n nfin=2",
            f"Nlnb{name} {name}_loadb {name}_bitb 0 0 nmos_slvt l=20n nfin=2",
        ]
    return lines


def nodeset_lines(solution):
    """Start every node near a known solution, since a cold start of this deck needs gmin stepping."""
    return [f".nodeset v({node})={value:.7g}" for node, value in sorted(solution.items())]


# STARTS
# Four solutions from a cold start, once a run, on the first seed: every trim at 0, every trim bit set (-1), every
# trim at +31 and at -32. Each deck starts from the first, with each trim bit's own nodes from the second where the
# bit is set and refp and refn interpolated towards the third. A start from the last deck alone still needs gmin
# stepping wherever a trim bit has changed. The two ends also give the trim range.
START_CODES = (0, -1, TRIM_HIGH, TRIM_LOW)
TRIM_BIT_NODE = re.compile(r"^xtrim(\w\w)\.[a-z]+(\d)$")


def composed(references, codes):
    zero, every, top = references[:3]
    trims = {name: code for (name, _, _), code in zip(SLICERS, codes)}
    solution = dict(zero)
    for node in zero:
        match = TRIM_BIT_NODE.match(node)
        if match and match.group(1) in trims and (trims[match.group(1)] >> int(match.group(2))) & 1:
            solution[node] = every[node]
    for name, code in trims.items():
        for node in (f"{name}_refp", f"{name}_refn"):
            solution[node] = zero[node] + code / TRIM_HIGH * (top[node] - zero[node])
    return solution


def deck(header, netlist, library, seed, top, trims, vdd, analysis, solution=None):
    return "\n".join([f"summing node offset and calibration, seed {seed}", f".include {header}",
                      f".include {netlist}", f".include {library}", "", "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", ""]
                     + circuit(seed, top, trims, vdd) + [""] + nodeset_lines(solution or {}) + [""]
                     + analysis + [".end", ""])


def decision_analysis(max_step=MAX_STEPS[0]):
    stop = max(read_time(DECISIONS, clock) for _, clock, _ in SLICERS) + 1e-12
    # The gate capacitors of dl_stage carry no current, so their internal nodes need the shunt.
    lines = [f".tran 1p {stop:.4e} 0 {max_step:.1e}", f".option method=gear rshunt={spice.SHUNT_OHMS:.0e}"]
    for name, clock, _ in SLICERS:
        for k in range(1, DECISIONS + 1):
            lines.append(f".meas tran {name}_{k} find v({name}_bit) at={read_time(k, clock):.4e}")
    return lines


def kept(decisions):
    """The trial bit stays when more than half of the counted decisions are high."""
    if len(decisions) != DECISIONS:
        raise ValueError(f"{len(decisions)} decisions, expected {DECISIONS}")
    return 2 * sum(decisions) > len(decisions)


def trial_codes(biased, bit):
    """Two's complement trial codes from the offset-binary results so far and the bit under trial.

    The offset-binary form is the two's complement code with its sign bit inverted, so it is the code plus 32.
    """
    return [(value | (1 << bit)) - (1 << (TRIM_BITS - 1)) for value in biased]


def calibrate(decide, count):
    """Offset-binary successive approximation of every slicer, bit 5 first, as CAL makes it.

    decide(codes, bit) returns, for each slicer, its counted decisions at those two's complement codes.
    Returns the two's complement results.
    """
    biased = [0] * count
    for bit in reversed(range(TRIM_BITS)):
        codes = trial_codes(biased, bit)
        decisions = decide(codes, bit)
        if len(decisions) != count:
            raise ValueError(f"{len(decisions)} results for {count} slicers")
        for i, counted in enumerate(decisions):
            if kept(counted):
                biased[i] |= 1 << bit
    return [value - (1 << (TRIM_BITS - 1)) for value in biased]


def at_limit(code):
    return code in (TRIM_LOW, TRIM_HIGH)


def figures(offsets_v, range_v, codes):
    """Printed lines from each seed's summing-node offset and calibrated codes, and the trim range."""
    if not offsets_v or len(codes) != len(offsets_v):
        raise ValueError("each seed needs an offset and its codes")
    if not all(math.isfinite(x) for x in list(offsets_v) + list(range_v)):
        raise ValueError("an offset or the trim range is not a number")
    if any(len(seed_codes) != len(SLICERS) for seed_codes in codes):
        raise ValueError(f"each seed needs {len(SLICERS)} codes")
    low, high = range_v
    if not low < 0 < high:
        raise ValueError(f"trim range {low * 1e3:.2f} to {high * 1e3:.2f} mV does not span zero")
    lines = [f"sum_offset_mv = {abs(v) * 1e3:.3f}" for v in offsets_v]
    lines.append(f"sum_offset_sigma_mv = {statistics.pstdev(v * 1e3 for v in offsets_v):.3f}")
    lines.append(f"trim_range_mv = {min(-low, high) * 1e3:.2f}")
    within = sum(1 for seed_codes in codes if not any(at_limit(code) for code in seed_codes))
    lines += [f"cal_within_seeds = {within}", f"seeds_run = {len(codes)}",
              f"mismatch_sigma_mv = {SIGMA_FIN * 1e3:.1f}"]
    return lines


def trim_range(values):
    """Smallest negative and positive reach of the four trims, from their outputs at both ends.

    The slicer compares its input with refp - refn through a copy of its input pair, so the outputs are
    input-referred at a gain of 1.
    """
    low = max(values[f"ref_{name}_low"] - values[f"ref_{name}_zero"] for name, _, _ in SLICERS)
    high = min(values[f"ref_{name}_high"] - values[f"ref_{name}_zero"] for name, _, _ in SLICERS)
    return low, high


def reference_outputs(references):
    """refp - refn of every slicer in the references at code 0, +31 and -32."""
    zero, _, top, bottom = references
    values = {}
    for name, _, _ in SLICERS:
        for label, solution in (("zero", zero), ("high", top), ("low", bottom)):
            values[f"ref_{name}_{label}"] = solution[f"{name}_refp"] - solution[f"{name}_refn"]
    return values


class Seed:
    """One seed's circuit, started from the references found on the first seed."""

    def __init__(self, folder, header, netlist, cells, canceller_text, seed, vdd, references):
        self.folder, self.header, self.netlist, self.seed, self.vdd = folder, header, netlist, seed, vdd
        self.references = references
        self.offset = None
        library, self.top = seed_library(seed, cells, canceller_text)
        self.library = folder / f"seed{seed}.spice"
        self.library.write_text("\n\n".join(library) + "\n")
        if not references:
            for code in START_CODES:
                text = deck(header, netlist, self.library, seed, self.top, [code] * len(SLICERS), vdd,
                            [".tran 1p 2p", f".option method=gear rshunt={spice.SHUNT_OHMS:.0e}",
                             ".meas tran start find v(sump) at=1p"])
                log = spice.run(text, folder, f"start{seed}_{code & 63}", expect=["start"])
                references.append(initial_solution(log))

    def text(self, codes, analysis):
        return deck(self.header, self.netlist, self.library, self.seed, self.top, codes, self.vdd, analysis,
                    composed(self.references, codes))

    def decide(self, codes, bit):
        names = [f"{name}_{k}" for name, _, _ in SLICERS for k in range(1, DECISIONS + 1)]
        for n, step in enumerate(MAX_STEPS):
            try:
                log = spice.run(self.text(codes, decision_analysis(step)), self.folder,
                                f"cal{self.seed}_bit{bit}" + "_fine" * n, expect=names)
                break
            except spice.SimulationError as error:
                if "Timestep too small" not in str(error) or step == MAX_STEPS[-1]:
                    raise
        # Every trim is at 0 in the first trial, so that deck's operating point gives the summing-node offset.
        if not any(codes):
            solution = initial_solution(log)
            self.offset = solution["sump"] - solution["sumn"]
        states = decision.states(spice.measures(log), names, self.vdd)
        return [states[i * DECISIONS:(i + 1) * DECISIONS] for i in range(len(SLICERS))]


def calibrated(folder, references):
    """(seed, summing-node offset, calibrated codes) of every seed in turn. The first seed fills references."""
    header = spice.header(folder)
    netlist = spice.netlist(folder, CELLS)
    cells = subcircuits(Path(netlist).read_text())
    canceller_text = (spice.CELLS / "canceller.sp").read_text()
    vdd = spice.corner_params()["vdd"]
    for seed in SEEDS:
        unit = Seed(folder, header, netlist, cells, canceller_text, seed, vdd, references)
        result = calibrate(unit.decide, len(SLICERS))
        if unit.offset is None:
            raise spice.SimulationError(f"seed {seed}: no operating point with every trim at 0")
        yield seed, unit.offset, result
