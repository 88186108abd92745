#!/usr/bin/env python3
import math
import os
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import decision, spice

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
UNTRIMMED_SPAN_MV = 80.0
UNTRIMMED_STEPS = 7
TRIMMED_SPAN_MV = 16.0
TRIMMED_STEPS = 8

SUBCKT = re.compile(r"^\.subckt\s+(\w+).*?^\.ends\b[^\n]*", re.M | re.S | re.I)
DEVICE = re.compile(r"^(N\w+\s[^$\n]*?nfin=(\d+))", re.M | re.I)


def subcircuits(netlist_text):
    return {match.group(1).lower(): match.group(0) for match in SUBCKT.finditer(netlist_text)}


def with_mismatch(body, name, rng):
    """A renamed copy of one subcircuit whose every device carries its own delvtrand draw."""
    def draw(match):
        sigma = SIGMA_SINGLE_FIN / math.sqrt(int(match.group(2)))
        return f"{match.group(1)} delvtrand={rng.gauss(0.0, sigma):.6e}"

    first, rest = body.split("\n", 1)
    words = first.split()
    words[1] = name
    rest = re.sub(r"^\.ends\b.*$", f".ends {name}", rest, flags=re.M | re.I)
    devices = len(re.findall(r"^N\w+\s", rest, re.M | re.I))
    drawn, count = DEVICE.subn(draw, rest)
    if count == 0 or count != devices:
        raise ValueError(f"{name}: {count} of {devices} devices have an nfin to size their mismatch")
    return " ".join(words) + "\n" + drawn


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


def bisect_offsets(decide, count, span_mv, steps):
    """Input at which each decision flips, by bisection run on every unit at once.

    decide(inputs_mv, step) returns the decision of every unit, True for high.
    """
    low = [-span_mv] * count
    high = [span_mv] * count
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
    stuck = [i for i in range(count) if low[i] == -span_mv or high[i] == span_mv]
    if stuck:
        raise ValueError(f"units {stuck} do not flip inside +-{span_mv} mV")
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


class Slicers:
    """Every seed's data and error slicer in one deck, each with its own input, codes and mismatch."""

    def __init__(self, folder):
        self.folder = folder
        self.header = spice.header(folder)
        cells = subcircuits(Path(spice.netlist(folder, CELLS)).read_text())
        self.units = [(seed, kind) for seed in SEEDS for kind in KINDS]
        library = mismatch_library(cells)
        self.library = folder / "mismatch.spice"
        self.library.write_text("\n\n".join(library) + "\n")

    def unit(self, index, input_mv, trim):
        seed, kind = self.units[index]
        tag = f"{seed}_{kind}"
        bits = " ".join("hi" if (trim >> i) & 1 else "0" for i in range(TRIM_BITS))
        lines = [
            f"Vp{index} sp{index} 0 {COMMON_MODE + input_mv * 5e-4:.7f}",
            f"Vn{index} sn{index} 0 {COMMON_MODE - input_mv * 5e-4:.7f}",
            f"Rp{index} sp{index} inp{index} {SOURCE_OHMS}",
            f"Rn{index} sn{index} inn{index} {SOURCE_OHMS}",
            f"Xtrim{index} {bits} refp{index} refn{index} vdda 0 trim_dac_{tag}",
            f"Xslicer{index} inp{index} inn{index} refp{index} refn{index} clk sq{index} sqb{index} vdd 0 "
            f"slicer_sa_{tag}",
            f"Xlatch{index} sq{index} sqb{index} q{index} qb{index} vdd 0 sr_latch_{tag}",
            f"Nlpq{index} lq{index} q{index} vddl vddl pmos_slvt l=20n nfin=2",
            f"Nlnq{index} lq{index} q{index} 0 0 nmos_slvt l=20n nfin=2",
        ]
        if kind == "error":
            lines.insert(5, f"Xlevel{index} 0 0 0 0 0 0 0 refp{index} refn{index} vdda 0 level_dac_{tag}")
        return "\n".join(lines)

    def decide(self, inputs_mv, trims, name):
        """Latch state of every slicer after its second decision."""
        # The latch starts metastable at the operating point, so the first decision is not read.
        read_at = FIRST_EDGE + PERIOD + EDGE / 2 + 60e-12
        units = "\n\n".join(self.unit(i, inputs_mv[i], trims[i]) for i in range(len(self.units)))
        checks = "\n".join(f".meas tran q{i} find v(q{i}) at={read_at:.4e}" for i in range(len(self.units)))
        deck = f"""slicer offset and trim, seeded mismatch
.include {self.header}
.include {self.library}

Vdd vdd 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vck ck 0 PULSE({{vdd}} 0 {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
Rck ck clk 10

{units}

.tran 1p {read_at + 1e-12:.4e}
.option method=gear
{checks}
.end
"""
        text = spice.run(deck, self.folder, name, expect=[f"q{i}" for i in range(len(self.units))])
        return decision.states(spice.measures(text), [f"q{i}" for i in range(len(self.units))],
                               spice.corner_params()["vdd"])

    def offsets(self, trims, span_mv, steps, name):
        """Input at which each decision flips, by bisection run on every slicer at once."""
        return bisect_offsets(lambda middle, step: self.decide(middle, trims, f"{name}{step}"),
                              len(self.units), span_mv, steps)

    def calibrate(self):
        """Successive approximation on the two's complement trim code with the input at zero."""
        count = len(self.units)
        return successive_approximation(lambda codes, bit: self.decide([0.0] * count, codes, f"sar{bit}"), count)


def signed(code):
    if not 0 <= code < 1 << TRIM_BITS:
        raise ValueError(f"trim code {code} is outside {TRIM_BITS} bits")
    return code - (1 << TRIM_BITS) if code >> (TRIM_BITS - 1) else code


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = spice.run_folder()
    else:
        folder = spice.ROOT / "build" / "slicer" / "offset"
        folder.mkdir(parents=True, exist_ok=True)
    slicers = Slicers(folder)
    count = len(slicers.units)

    untrimmed = slicers.offsets([0] * count, UNTRIMMED_SPAN_MV, UNTRIMMED_STEPS, "untrimmed")
    codes = slicers.calibrate()
    trimmed = slicers.offsets(codes, TRIMMED_SPAN_MV, TRIMMED_STEPS, "trimmed")

    print(f"mismatch_sigma_single_fin_mv = {SIGMA_SINGLE_FIN * 1e3:g}")
    for (seed, kind), before, code, after in zip(slicers.units, untrimmed, codes, trimmed):
        print(f"# seed {seed} {kind}: untrimmed {before:+.2f} mV, code {signed(code):+d}, trimmed {after:+.2f} mV")
    for after in trimmed:
        print(f"trimmed_offset_mv = {abs(after):.3f}")
    print(f"untrimmed_offset_max_mv = {max(abs(v) for v in untrimmed):.3f}")
    print(f"trimmed_offset_max_mv = {max(abs(v) for v in trimmed):.3f}")
    print(f"seeds = {len(SEEDS)}")


if __name__ == "__main__":
    main()
