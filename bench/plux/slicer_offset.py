import math
import os
import random
import re
from dataclasses import dataclass
from pathlib import Path

from plux import decision, spice
from plux.codes import TRIM_BITS, TRIM_HIGH, bits, level_bits, signed, tied, twos
from plux.mismatch import subcircuits, with_mismatch
from plux.slicers import SOURCE_OHMS, WIRE_FEMTOFARADS, trim_figures
from plux.spice import initial_solution

CELLS = ["slicer_sa", "trim_dac", "level_dac", "sr_latch"]
# PLUX_SLICER_SEEDS shortens a hand run. The bench prints the count, so a short run cannot pass signoff.
SEEDS = range(1, 1 + int(os.environ.get("PLUX_SLICER_SEEDS", "20")))
KINDS = ("data", "error")
PERIOD = 125e-12
FIRST_EDGE = 10e-12
EDGE = 15e-12
COMMON_MODE = 0.28
UNTRIMMED_SPAN_MV = 80.0
UNTRIMMED_STEPS = 7  # 1.25 mV over the whole span
UNTRIMMED_NARROW_STEPS = 3  # 10 mV bracket around the offset that the calibration code implies
TRIMMED_LOW_MV = -3.0  # calibration leaves the threshold one trim step below zero, plus decision spread
TRIMMED_HIGH_MV = 1.0
TRIMMED_STEPS = 5  # 0.125 mV
WIDE_SPAN_MV = 16.0  # for a trimmed slicer outside that window
WIDE_STEPS = 8
# After a high decision the threshold sits 0.37 to 0.75 mV above the one after a low decision, so that search
# starts from 1 mV above the low one's cell, on the same 0.125 mV grid.
MEMORY_STEPS = 3
MAX_STEP = 1e-12  # a 2 ps limit stalls on the clock edge in some decks
LOW, HIGH = 0, 1  # latch state before the decision

# NOMINAL DAC UNITS
TRIM_CODES = (-32, -1, 0, 1, 31)
LEVEL_CODES = ((0, 0), (0, 127), (31, 127), (0, -127), (-32, -127))  # (trim, level), a negative level at -dLev
STEP_MAX_MV = 4.0  # widens the coarse bracket of a DAC unit, above any trim or level step
DAC_COARSE_STEPS = 7
DAC_FINE_STEPS = 6

@dataclass
class Unit:
    """One slicer with its latch and DACs; cells carry a suffix when the unit has its own mismatch draws."""
    label: str
    suffix: str = ""
    level: int | None = None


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
    return [twos(code, TRIM_BITS) for code in TRIM_CODES] + [twos(trim, TRIM_BITS) for trim, _ in LEVEL_CODES]


def nominal_brackets():
    """Coarse search range (mV) of each nominal unit, wide enough for any trim or level step at any corner."""
    low = [-UNTRIMMED_SPAN_MV + STEP_MAX_MV * min(code, 0) for code in TRIM_CODES]
    high = [UNTRIMMED_SPAN_MV + STEP_MAX_MV * max(code, 0) for code in TRIM_CODES]
    for trim, level in LEVEL_CODES:
        low.append(-UNTRIMMED_SPAN_MV + STEP_MAX_MV * min(level + trim, 0))
        high.append(UNTRIMMED_SPAN_MV + STEP_MAX_MV * max(level + trim, 0))
    return low, high


def counted(decisions, count):
    if len(decisions) != count:
        raise ValueError(f"{len(decisions)} decisions for {count} units")
    return decisions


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
        for i, high_decision in enumerate(counted(decide(middle, step), count)):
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


def narrow_search(decide, low, high, steps, wide_span_mv, wide_steps):
    """Flip point of every unit inside its own bracket, searched again over +-wide_span_mv where it did not flip.

    decide(indices, inputs_mv, name) returns the decisions of the units listed, True for high.
    """
    count = len(low)
    low, high, stuck = bisect(lambda middle, step: decide(list(range(count)), middle, str(step)), low, high, steps,
                              allow_stuck=True)
    found = [(a + b) / 2 for a, b in zip(low, high)]

    # A unit outside its bracket is printed from the wide search, never from the bracket's edge.
    if stuck:
        wide = bisect_offsets(lambda middle, step: decide(stuck, middle, f"_wide{step}"), len(stuck), wide_span_mv,
                              wide_steps)
        for i, value in zip(stuck, wide):
            found[i] = value
    return found


def untrimmed_brackets(codes, step_mv):
    """Bracket of each untrimmed flip point around the offset that its calibration code implies.

    Calibration leaves the threshold within one trim step below zero, so the untrimmed offset lies near
    -(code + 1/2) steps. Brackets sit on the grid of the search over the whole span, so the resolution is the same.
    """
    if not (math.isfinite(step_mv) and step_mv > 0):
        raise ValueError(f"trim step {step_mv} mV")
    cell = 2 * UNTRIMMED_SPAN_MV / 2**UNTRIMMED_STEPS
    width = cell * 2**UNTRIMMED_NARROW_STEPS
    low = []
    for code in codes:
        centre = -(signed(code, TRIM_BITS) + 0.5) * step_mv
        edge = -UNTRIMMED_SPAN_MV + round((centre - width / 2 + UNTRIMMED_SPAN_MV) / cell) * cell
        low.append(min(max(edge, -UNTRIMMED_SPAN_MV), UNTRIMMED_SPAN_MV - width))
    return low, [value + width for value in low]


def memory_brackets(after_low):
    """Bracket of each threshold after a high decision: the 1 mV above the cell found after a low decision, on the
    grid of the trimmed search."""
    cell = (TRIMMED_HIGH_MV - TRIMMED_LOW_MV) / 2**TRIMMED_STEPS
    low = [value + cell / 2 for value in after_low]
    return low, [value + cell * 2**MEMORY_STEPS for value in low]


def successive_approximation(decide, count):
    """Two's complement trim code of every unit, found with the input at zero.

    decide(codes, bit) returns the decision of every unit, True for high.
    """
    biased = [0] * count
    for bit in reversed(range(TRIM_BITS)):
        trial = [value | (1 << bit) for value in biased]
        codes = [value ^ (1 << (TRIM_BITS - 1)) for value in trial]
        for i, high_decision in enumerate(counted(decide(codes, bit), count)):
            # a high decision at zero input means the threshold is still below zero
            if high_decision:
                biased[i] = trial[i]
    return [value ^ (1 << (TRIM_BITS - 1)) for value in biased]


def unit_lines(index, unit, input_mv, trim, vdd):
    """One slicer fed as from the summing node, with its DACs, latch and flop load."""
    trims = tied(bits(trim, TRIM_BITS), "hi")
    lines = [
        f"Vp{index} sp{index} 0 {COMMON_MODE + input_mv * 5e-4:.7f}",
        f"Vn{index} sn{index} 0 {COMMON_MODE - input_mv * 5e-4:.7f}",
        f"Rp{index} sp{index} inp{index} {{{SOURCE_OHMS}*res_scale}}",
        f"Rn{index} sn{index} inn{index} {{{SOURCE_OHMS}*res_scale}}",
        f"Cwp{index} inp{index} 0 {{{WIRE_FEMTOFARADS}f*wire_scale}}",
        f"Cwn{index} inn{index} 0 {{{WIRE_FEMTOFARADS}f*wire_scale}}",
        f"Xtrim{index} {trims} refp{index} refn{index} vdda 0 trim_dac{unit.suffix}",
    ]
    if unit.level is not None:
        levels = tied(level_bits(unit.level), "hi")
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
    """The first decision is read. Its latch starts from a set state, because a balanced latch resolves with the
    time step and moved the threshold by up to 2.4 mV."""
    return FIRST_EDGE + EDGE / 2 + 60e-12


def latch_states(solution, count, vdd):
    """State of every unit's latch in an initial solution, True for high."""
    try:
        return decision.states({f"q{i}": solution[f"q{i}"] for i in range(count)}, [f"q{i}" for i in range(count)],
                               vdd)
    except KeyError as error:
        raise spice.SimulationError(f"no latch level {error} in the initial solution") from None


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
                unit[node] += signed(trim, TRIM_BITS) / TRIM_HIGH * (top[node] - bottom[node])
        solution.update(unit)
    return solution


def nodeset_lines(solution):
    """Start every node near a known solution.

    A cold start of this deck needs gmin stepping, which costs a third of each deck. The latches are bistable, so
    the solution must come from units whose latches hold the same state, never from a balanced latch.
    """
    return [f".nodeset v({node})={value:.7g}" for node, value in sorted(solution.items())]


def latch_lines(count, state, vdd):
    """Every latch holds the given last decision at the operating point of a cold start."""
    if state not in (LOW, HIGH):
        raise ValueError(f"latch state {state}")
    return [f".ic v(q{i})={vdd * state:g} v(qb{i})={vdd * (1 - state):g}" for i in range(count)]


def deck_text(header, library, netlist, units, inputs_mv, trims, vdd, state, solution=None):
    """A deck that reads one decision of every unit.

    A warm start carries the latch state in its node set, because an operating point held by .ic takes about
    three times as long.
    """
    blocks = "\n\n".join(unit_lines(i, unit, inputs_mv[i], trims[i], vdd) for i, unit in enumerate(units))
    lines = nodeset_lines(solution) if solution else latch_lines(len(units), state, vdd)
    blocks += "\n\n" + "\n".join(lines)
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
        self.templates = {}
        self.library = folder / "mismatch.spice"
        self.library.write_text("\n\n".join(mismatch_library(cells)) + "\n")

    def start(self, units, trims, state):
        """A near solution for every unit, composed from nominal units solved once a state from a cold start."""
        if state not in self.templates:
            references = [Unit(name, level=level) for name, _, level in REFERENCES] + self.nominal
            codes = [twos(trim, TRIM_BITS) for _, trim, _ in REFERENCES] + nominal_trims()
            text = deck_text(self.header, self.library, self.netlist, references, [0.0] * len(references), codes,
                             self.vdd, state)
            names = [f"q{i}" for i in range(len(references))]
            self.templates[state] = initial_solution(spice.run(text, self.folder, f"template{state}", expect=names))
        return composed(self.templates[state], [unit_reference(unit, self.nominal) for unit in units], trims)

    def decide(self, units, inputs_mv, trims, name, state=LOW):
        """Latch state of every unit after one decision, every latch starting from state."""
        text = deck_text(self.header, self.library, self.netlist, units, inputs_mv, trims, self.vdd, state,
                         self.start(units, trims, state))
        names = [f"q{i}" for i in range(len(units))]
        log = spice.run(text, self.folder, name, expect=names)

        # A latch that left its state at the operating point would make the decision read a different threshold.
        if latch_states(initial_solution(log), len(units), self.vdd) != [state == HIGH] * len(units):
            raise spice.SimulationError(f"{name}: a latch did not start {'high' if state else 'low'}")
        return decision.states(spice.measures(log), names, self.vdd)

    def untrimmed(self, codes, step_mv):
        """Seeded flip points at trim code 0, from brackets set by the calibration codes."""
        low, high = untrimmed_brackets(codes, step_mv)
        return narrow_search(lambda indices, middle, name: self.decide(
            [self.seeded[i] for i in indices], middle, [0] * len(indices), f"untrimmed{name}"),
            low, high, UNTRIMMED_NARROW_STEPS, UNTRIMMED_SPAN_MV, UNTRIMMED_STEPS)

    def dac_units(self):
        """Flip points of the nominal DAC units, coarse then fine.

        They have decks of their own. Every unit loads the shared clock, and with the nominal units in the seeded
        decks the seeded thresholds moved by up to 0.6 mV.
        """
        trims = nominal_trims()

        def search(state, name, low, high, steps, allow_stuck=False):
            return bisect(lambda middle, step: self.decide(self.nominal, middle, trims, f"{name}{step}", state),
                          low, high, steps, allow_stuck)

        def fine(state, label, low, high):
            low, high = [a - (b - a) for a, b in zip(low, high)], [b + (b - a) for a, b in zip(low, high)]
            low, high = search(state, f"dac_fine_{label}", low, high, DAC_FINE_STEPS)
            return [(a + b) / 2 for a, b in zip(low, high)]

        # AFTER A LOW DECISION
        coarse_low, coarse_high = search(LOW, "dac_coarse_low", *nominal_brackets(), DAC_COARSE_STEPS)
        after_low = fine(LOW, "low", coarse_low, coarse_high)

        # AFTER A HIGH DECISION
        # The threshold lies in the low search's coarse cell or the one above it, because the memory is below
        # one coarse cell. Any unit outside those two sends every unit through the whole coarse search again.
        width = [b - a for a, b in zip(coarse_low, coarse_high)]
        low, high, stuck = search(HIGH, "dac_coarse_high", [a - w for a, w in zip(coarse_low, width)],
                                  [a + 3 * w for a, w in zip(coarse_low, width)], 2, allow_stuck=True)
        if stuck:
            low, high = search(HIGH, "dac_coarse_high_whole", *nominal_brackets(), DAC_COARSE_STEPS)
        after_high = fine(HIGH, "high", low, high)
        return [(a + b) / 2 for a, b in zip(after_high, after_low)]

    def calibrate(self):
        """Successive approximation on the two's complement trim code with the input at zero."""
        count = len(self.seeded)
        return successive_approximation(
            lambda codes, bit: self.decide(self.seeded, [0.0] * count, codes, f"sar{bit}"), count)

    def trimmed(self, codes):
        """Seeded flip points at their trim codes, after a high and after a low decision."""
        count = len(self.seeded)

        def search(state, label, low, high, steps):
            return narrow_search(lambda indices, middle, name: self.decide(
                [self.seeded[i] for i in indices], middle, [codes[i] for i in indices], f"trimmed_{label}{name}",
                state), low, high, steps, WIDE_SPAN_MV, WIDE_STEPS)

        after_low = search(LOW, "low", [TRIMMED_LOW_MV] * count, [TRIMMED_HIGH_MV] * count, TRIMMED_STEPS)
        low, high = memory_brackets(after_low)
        return search(HIGH, "high", low, high, MEMORY_STEPS), after_low


def dac_figures(thresholds):
    """Trim and level figures from the nominal units' flip points, in nominal_units order."""
    if len(thresholds) != len(TRIM_CODES) + len(LEVEL_CODES):
        raise ValueError(f"{len(thresholds)} nominal thresholds")
    trim = dict(zip(TRIM_CODES, thresholds))
    level = dict(zip(LEVEL_CODES, thresholds[len(TRIM_CODES):]))
    figures = trim_figures(trim)
    figures.update({
        "level_step_mv": (level[(0, 127)] - level[(0, 0)]) / 127,
        "level_span_mv": level[(0, 127)] - level[(0, 0)],
        "level_with_trim_mv": level[(31, 127)] - trim[0],
        "level_step_negative_mv": (level[(0, 0)] - level[(0, -127)]) / 127,
        "level_span_negative_mv": level[(0, -127)] - level[(0, 0)],
        "level_with_trim_negative_mv": level[(-32, -127)] - trim[0],
    })
    return figures


@dataclass
class Offsets:
    """Seeded flip points (mV) before and after trim, their trim codes and the nominal DAC figures."""
    units: list
    untrimmed: list
    codes: list
    after_high: list
    after_low: list
    figures: dict

    @property
    def trimmed(self):
        return [(a + b) / 2 for a, b in zip(self.after_high, self.after_low)]


def run_folder():
    """The sign-off run folder, or the bench's own build folder for a hand run."""
    if "SIGNOFF_DIR" in os.environ:
        return spice.run_folder()
    folder = spice.ROOT / "build" / "slicer" / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def measure(folder):
    slicers = Slicers(folder)
    codes = slicers.calibrate()
    figures = dac_figures(slicers.dac_units())
    untrimmed = slicers.untrimmed(codes, figures["trim_step_mv"])
    after_high, after_low = slicers.trimmed(codes)
    return Offsets(slicers.seeded, untrimmed, codes, after_high, after_low, figures)
