#!/usr/bin/env python3
import math
import os
import random
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import decision, spice
import slicer

CELLS = ["slicer_sa", "trim_dac", "level_dac", "sr_latch"]
# PLUX_SLICER_SEEDS shortens a hand run. The bench prints the count, so a short run cannot pass signoff.
SEEDS = range(1, 1 + int(os.environ.get("PLUX_SLICER_SEEDS", "20")))
KINDS = ("data", "error")
SIGMA_SINGLE_FIN = 0.010
PERIOD = 125e-12
FIRST_EDGE = 30e-12
EDGE = 15e-12
COMMON_MODE = 0.28
SOURCE_OHMS = 300
TRIM_BITS = 6
LEVEL_BITS = 7
UNTRIMMED_SPAN_MV = 80.0
UNTRIMMED_STEPS = 7
TRIMMED_SPAN_MV = 4.0  # two trim steps each side of the one-step window that calibration leaves
TRIMMED_STEPS = 6
WIDE_SPAN_MV = 16.0  # for a trimmed slicer outside that window
WIDE_STEPS = 8
MAX_STEP = 1e-12  # a 2 ps limit stalls on the clock edge in some decks

# NOMINAL DAC UNITS
TRIM_CODES = (-32, -1, 0, 1, 31)
LEVEL_CODES = ((0, 0), (0, 127), (31, 127), (0, -127), (-32, -127))  # (trim, level), a negative level at -dLev
STEP_MAX_MV = 4.0  # widens the coarse bracket of a DAC unit, above any trim or level step

SUBCKT = re.compile(r"^\.subckt\s+(\w+).*?^\.ends\b[^\n]*", re.M | re.S | re.I)
DEVICE = spice.DEVICE


@dataclass
class Unit:
    """One slicer with its latch and DACs; cells carry a suffix when the unit has its own mismatch draws."""
    label: str
    suffix: str = ""
    level: int | None = None


def subcircuits(netlist_text):
    return {match.group(1).lower(): match.group(0) for match in SUBCKT.finditer(netlist_text)}


def with_mismatch(body, name, rng):
    """A renamed copy of one subcircuit whose every device carries its own delvtrand draw."""
    return spice.with_mismatch(body, name, rng, SIGMA_SINGLE_FIN)


def mismatch_library(cells):
    """Every seed's data and error slicer cells, renamed per seed and kind, with their own draws."""
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise ValueError(f"netlist has no {', '.join(missing)}")
    library = []
    for seed in SEEDS:
        rng = random.Random(seed)
        for kind in KINDS:
            for cell in CELLS:
                if cell == "level_dac" and kind == "data":
                    continue
                library.append(with_mismatch(cells[cell], f"{cell}_{seed}_{kind}", rng))
    return library


def seeded_units():
    return [Unit(f"seed {seed} {kind}", f"_{seed}_{kind}", 0 if kind == "error" else None)
            for seed in SEEDS for kind in KINDS]


def nominal_units():
    units = [Unit(f"trim {code:+d}") for code in TRIM_CODES]
    return units + [Unit(f"trim {trim:+d} level {level}", level=level) for trim, level in LEVEL_CODES]


def nominal_trims():
    return [encoded(code) for code in TRIM_CODES] + [encoded(trim) for trim, _ in LEVEL_CODES]


def nominal_brackets():
    """Coarse search range (mV) of each nominal unit, wide enough for any trim or level step at any corner."""
    low = [-UNTRIMMED_SPAN_MV + STEP_MAX_MV * min(code, 0) for code in TRIM_CODES]
    high = [UNTRIMMED_SPAN_MV + STEP_MAX_MV * max(code, 0) for code in TRIM_CODES]
    for trim, level in LEVEL_CODES:
        low.append(-UNTRIMMED_SPAN_MV + STEP_MAX_MV * min(level + trim, 0))
        high.append(UNTRIMMED_SPAN_MV + STEP_MAX_MV * max(level + trim, 0))
    return low, high


def bisect(decide, low, high, steps, allow_stuck=False):
    """Input at which each decision flips, by bisection run on every unit at once.

    decide(inputs_mv, step) returns the decision of every unit, True for high. Returns the final brackets, and
    with allow_stuck the units that never flipped as well.
    """
    count = len(low)
    if len(high) != count or not all(a < b for a, b in zip(low, high)):
        raise ValueError("each unit needs a bracket with its low end below its high end")
    start_low, start_high = list(low), list(high)
    low, high = list(low), list(high)
    for step in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        decisions = decide(middle, step)
        if len(decisions) != count:
            raise ValueError(f"{len(decisions)} decisions for {count} units")
        for i, high_decision in enumerate(decisions):
            if high_decision:
                high[i] = middle[i]
            else:
                low[i] = middle[i]

    # A unit that never flipped has its offset outside the span, and the edge value would hide it.
    stuck = [i for i in range(count) if low[i] == start_low[i] or high[i] == start_high[i]]
    if allow_stuck:
        return low, high, stuck
    if stuck:
        raise ValueError(f"units {stuck} do not flip inside their span")
    return low, high


def bisect_offsets(decide, count, span_mv, steps):
    """Flip point of every unit inside +-span_mv."""
    low, high = bisect(decide, [-span_mv] * count, [span_mv] * count, steps)
    return [(a + b) / 2 for a, b in zip(low, high)]


def successive_approximation(decide, count):
    """Two's complement trim code of every unit, found with the input at zero.

    decide(codes, bit) returns the decision of every unit, True for high.
    """
    biased = [0] * count
    for bit in reversed(range(TRIM_BITS)):
        trial = [value | (1 << bit) for value in biased]
        codes = [value ^ (1 << (TRIM_BITS - 1)) for value in trial]
        decisions = decide(codes, bit)
        if len(decisions) != count:
            raise ValueError(f"{len(decisions)} decisions for {count} units")
        for i, high_decision in enumerate(decisions):
            # a high decision at zero input means the threshold is still below zero
            if high_decision:
                biased[i] = trial[i]
    return [value ^ (1 << (TRIM_BITS - 1)) for value in biased]


def unit_lines(index, unit, input_mv, trim, vdd):
    """One slicer fed through the summing node's source resistance, with its DACs, latch and flop load."""
    bits = " ".join("hi" if (trim >> i) & 1 else "0" for i in range(TRIM_BITS))
    lines = [
        f"Vp{index} sp{index} 0 {COMMON_MODE + input_mv * 5e-4:.7f}",
        f"Vn{index} sn{index} 0 {COMMON_MODE - input_mv * 5e-4:.7f}",
        f"Rp{index} sp{index} inp{index} {SOURCE_OHMS}",
        f"Rn{index} sn{index} inn{index} {SOURCE_OHMS}",
        f"Xtrim{index} {bits} refp{index} refn{index} vdda 0 trim_dac{unit.suffix}",
    ]
    if unit.level is not None:
        levels = " ".join(["hi" if (abs(unit.level) >> i) & 1 else "0" for i in range(LEVEL_BITS)]
                          + ["hi" if unit.level < 0 else "0"])
        lines.append(f"Xlevel{index} {levels} refp{index} refn{index} vdda 0 level_dac{unit.suffix}")
    lines += [
        f"Xslicer{index} inp{index} inn{index} refp{index} refn{index} clk sq{index} sqb{index} vdd 0 "
        f"slicer_sa{unit.suffix}",
        f"Xlatch{index} sq{index} sqb{index} q{index} qb{index} vdd 0 sr_latch{unit.suffix}",
        f"Nlpq{index} lq{index} q{index} vddl vddl pmos_slvt l=20n nfin=2",
        f"Nlnq{index} lq{index} q{index} 0 0 nmos_slvt l=20n nfin=2",
    ]
    return "\n".join(lines)


def read_time():
    """The second decision is read, because the first follows an operating point rather than a decision."""
    return FIRST_EDGE + PERIOD + EDGE / 2 + 60e-12


def initial_solution(log):
    """Node voltages of the transient's initial solution in an ngspice log, branch currents left out."""
    lines = [line.strip() for line in log.splitlines()]
    try:
        start = lines.index("Initial Transient Solution")
        table = next(n for n in range(start, len(lines)) if lines[n].split() == ["----", "-------"]) + 1
    except (ValueError, StopIteration) as error:
        raise spice.SimulationError("no initial transient solution in the log") from error
    found = {}
    for line in lines[table:]:
        words = line.split()
        if len(words) != 2:
            break
        if "#" not in words[0]:
            found[words[0]] = float(words[1])
    if not found or not all(math.isfinite(v) for v in found.values()):
        raise spice.SimulationError("initial transient solution empty or not finite")
    return found


def renumbered(solution, template, index):
    """The nodes of unit template in a solution, renamed to unit index."""
    pattern = re.compile(rf"^([a-z]+){template}(\..+)?$")
    found = {}
    for node, value in solution.items():
        match = pattern.match(node)
        if match:
            found[f"{match.group(1)}{index}{match.group(2) or ''}"] = value
    return found


# REFERENCE UNITS
# Solved together from a cold start, once a run: a data unit at trim 0, at trim -1 (every bit set) and at +31, an
# error unit at trim 0, then the nominal DAC units, each as itself.
REFERENCES = (("data", 0, None), ("data, every trim bit set", -1, None), ("data, top trim", 31, None),
              ("error", 0, 0))
TRIM_BIT_NODE = re.compile(r"^xtrim(\d+)\.[a-z]+(\d)$")


def unit_reference(unit, nominal):
    """The reference a unit starts from: its own if it is a nominal unit, else the data or error unit."""
    if unit in nominal:
        return len(REFERENCES) + nominal.index(unit)
    return 0 if unit.level is None else 3


def composed(template, references, trims):
    """Start of each unit from its reference, with each trim bit's own nodes from the reference in its state.

    refp and refn move with the trim code, so they are interpolated between code 0 and +31.
    """
    solution = {node: value for node, value in template.items() if not re.match(r"^[a-z]+\d+(\.|$)", node)}
    for i, (reference, trim) in enumerate(zip(references, trims)):
        unit = renumbered(template, reference, i)
        if reference < len(REFERENCES):
            bits = renumbered(template, 1, i)
            for node in unit:
                match = TRIM_BIT_NODE.match(node)
                if match and (trim >> int(match.group(2))) & 1:
                    unit[node] = bits[node]
            top = renumbered(template, 2, i)
            bottom = renumbered(template, 0, i)
            for node in (f"refp{i}", f"refn{i}"):
                unit[node] += signed(trim) / 31 * (top[node] - bottom[node])
        solution.update(unit)
    return solution


def nodeset_lines(solution):
    """Start every node near a known solution.

    A cold start of this deck needs gmin stepping, which costs a third of each deck. The latches are bistable,
    and the start keeps them where a cold start leaves them, balanced, because a latch pushed to one side with
    the rest of the unit balanced does not converge.
    """
    return [f".nodeset v({node})={value:.7g}" for node, value in sorted(solution.items())]


def deck_text(header, library, netlist, units, inputs_mv, trims, vdd, solution=None):
    blocks = "\n\n".join(unit_lines(i, unit, inputs_mv[i], trims[i], vdd) for i, unit in enumerate(units))
    blocks += "\n\n" + "\n".join(nodeset_lines(solution or {}))
    checks = "\n".join(f".meas tran q{i} find v(q{i}) at={read_time():.4e}" for i in range(len(units)))
    return f"""slicer offset and trim, seeded mismatch
.include {header}
.include {netlist}
.include {library}

Vdd vdd 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vck ck 0 PULSE({{vdd}} 0 {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
Rck ck clk 10

{blocks}

.tran 1p {read_time() + 1e-12:.4e} 0 {MAX_STEP:.1e}
.option method=gear
{checks}
.end
"""


class Slicers:
    """Seeded data and error slicers and nominal DAC units, all in one deck for each decision."""

    def __init__(self, folder):
        self.folder = folder
        self.header = spice.header(folder)
        self.netlist = spice.netlist(folder, CELLS)
        self.vdd = spice.corner_params()["vdd"]
        cells = subcircuits(Path(self.netlist).read_text())
        self.seeded = seeded_units()
        self.nominal = nominal_units()
        self.template = {}
        self.library = folder / "mismatch.spice"
        self.library.write_text("\n\n".join(mismatch_library(cells)) + "\n")

    def start(self, units, trims):
        """A near solution for every unit, composed from nominal units solved once from a cold start."""
        if not self.template:
            references = [Unit(name, level=level) for name, _, level in REFERENCES] + self.nominal
            codes = [encoded(trim) for _, trim, _ in REFERENCES] + nominal_trims()
            text = deck_text(self.header, self.library, self.netlist, references, [0.0] * len(references), codes,
                             self.vdd)
            names = [f"q{i}" for i in range(len(references))]
            self.template = initial_solution(spice.run(text, self.folder, "template", expect=names))
        return composed(self.template, [unit_reference(unit, self.nominal) for unit in units], trims)

    def decide(self, units, inputs_mv, trims, name):
        """Latch state of every unit after its second decision."""
        text = deck_text(self.header, self.library, self.netlist, units, inputs_mv, trims, self.vdd,
                         self.start(units, trims))
        names = [f"q{i}" for i in range(len(units))]
        log = spice.run(text, self.folder, name, expect=names)
        return decision.states(spice.measures(log), names, self.vdd)

    def untrimmed(self):
        """Seeded flip points at trim code 0."""
        count = len(self.seeded)
        return bisect_offsets(lambda middle, step: self.decide(self.seeded, middle, [0] * count, f"untrimmed{step}"),
                              count, UNTRIMMED_SPAN_MV, UNTRIMMED_STEPS)

    def dac_units(self):
        """Flip points of the nominal DAC units, coarse then fine.

        They have decks of their own. Every unit loads the shared clock, and with the nominal units in the seeded
        decks the seeded thresholds moved by up to 0.6 mV.
        """
        trims = nominal_trims()
        low, high = nominal_brackets()
        low, high = bisect(lambda middle, step: self.decide(self.nominal, middle, trims, f"dac_coarse{step}"),
                           low, high, UNTRIMMED_STEPS)
        low, high = [a - (b - a) for a, b in zip(low, high)], [b + (b - a) for a, b in zip(low, high)]
        low, high = bisect(lambda middle, step: self.decide(self.nominal, middle, trims, f"dac_fine{step}"),
                           low, high, TRIMMED_STEPS)
        return [(a + b) / 2 for a, b in zip(low, high)]

    def calibrate(self):
        """Successive approximation on the two's complement trim code with the input at zero."""
        count = len(self.seeded)
        return successive_approximation(
            lambda codes, bit: self.decide(self.seeded, [0.0] * count, codes, f"sar{bit}"), count)

    def trimmed(self, codes):
        """Seeded flip points at their trim codes."""
        count = len(self.seeded)
        low, high, stuck = bisect(lambda middle, step: self.decide(self.seeded, middle, codes, f"trimmed{step}"),
                                  [-TRIMMED_SPAN_MV] * count, [TRIMMED_SPAN_MV] * count, TRIMMED_STEPS,
                                  allow_stuck=True)

        # A seed outside the narrow window is searched again over the old wide span, so it is printed, not lost.
        if stuck:
            wide = [self.seeded[i] for i in stuck]
            wide_trims = [codes[i] for i in stuck]
            found = bisect_offsets(lambda middle, step: self.decide(wide, middle, wide_trims, f"wide{step}"),
                                   len(wide), WIDE_SPAN_MV, WIDE_STEPS)
            for i, value in zip(stuck, found):
                low[i] = high[i] = value
        return [(a + b) / 2 for a, b in zip(low, high)]


def encoded(code):
    if not -(1 << (TRIM_BITS - 1)) <= code < 1 << (TRIM_BITS - 1):
        raise ValueError(f"trim code {code} is outside {TRIM_BITS} bits")
    return code & ((1 << TRIM_BITS) - 1)


def signed(code):
    if not 0 <= code < 1 << TRIM_BITS:
        raise ValueError(f"trim code {code} is outside {TRIM_BITS} bits")
    return code - (1 << TRIM_BITS) if code >> (TRIM_BITS - 1) else code


def dac_figures(thresholds):
    """Trim and level figures from the nominal units' flip points, in nominal_units order."""
    if len(thresholds) != len(TRIM_CODES) + len(LEVEL_CODES):
        raise ValueError(f"{len(thresholds)} nominal thresholds")
    trim = dict(zip(TRIM_CODES, thresholds))
    level = dict(zip(LEVEL_CODES, thresholds[len(TRIM_CODES):]))
    figures = slicer.trim_figures(trim)
    figures.update({
        "level_step_mv": (level[(0, 127)] - level[(0, 0)]) / 127,
        "level_span_mv": level[(0, 127)] - level[(0, 0)],
        "level_with_trim_mv": level[(31, 127)] - trim[0],
        "level_step_negative_mv": (level[(0, 0)] - level[(0, -127)]) / 127,
        "level_span_negative_mv": level[(0, -127)] - level[(0, 0)],
        "level_with_trim_negative_mv": level[(-32, -127)] - trim[0],
    })
    return figures


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = spice.run_folder()
    else:
        folder = spice.ROOT / "build" / "slicer" / "offset"
        folder.mkdir(parents=True, exist_ok=True)
    slicers = Slicers(folder)

    untrimmed = slicers.untrimmed()
    codes = slicers.calibrate()
    trimmed = slicers.trimmed(codes)
    nominal = slicers.dac_units()

    print(f"mismatch_sigma_single_fin_mv = {SIGMA_SINGLE_FIN * 1e3:g}")
    for unit, before, code, after in zip(slicers.seeded, untrimmed, codes, trimmed):
        print(f"# {unit.label}: untrimmed {before:+.2f} mV, code {signed(code):+d}, trimmed {after:+.2f} mV")
    for after in trimmed:
        print(f"trimmed_offset_mv = {abs(after):.3f}")
    print(f"untrimmed_offset_max_mv = {max(abs(v) for v in untrimmed):.3f}")
    print(f"trimmed_offset_max_mv = {max(abs(v) for v in trimmed):.3f}")
    print(f"seeds = {len(SEEDS)}")

    # TRIM AND LEVEL
    figures = dac_figures(nominal)
    for name in ("offset_code0_mv", "trim_step_mv", "trim_step_near_zero_mv", "level_step_mv",
                 "level_step_negative_mv"):
        print(f"{name} = {figures[name]:.3f}")
    for name in ("trim_span_negative_mv", "trim_span_positive_mv", "level_span_mv", "level_with_trim_mv",
                 "level_span_negative_mv", "level_with_trim_negative_mv"):
        print(f"{name} = {figures[name]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
