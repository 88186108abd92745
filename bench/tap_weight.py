#!/usr/bin/env python3
"""Tap weight against code for the six taps of one canceller, nominal and with seeded mismatch."""

import math
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import spice  # noqa: E402

CELLS = ["tap_bias", "tap_cell", "through_gm", "sum_fold"]
TAPS = 6
CODES = list(range(-31, 32))
FIRST_CODES = [1, 2, 3, 4, 5]
SEEDS = [11, 23, 37, 41, 53, 67, 79, 83, 97, 101]
SIGMA_FIN = 0.010
SOURCE_RES = 250
INPUT_DROP = 0.21
OFFSET = 0.02
RAMP = 1
CONDITIONS = 1 + 2 * (1 + TAPS)
SLICERS = 4
SLICER_FINS = 12


def index(code):
    return code + 31


def gray(n):
    return n ^ (n >> 1)


# Visiting order: magnitudes in Gray order with sign positive, then back down negative, so each move flips one pin
ORDER = [gray(n) for n in range(32)] + [-gray(n) for n in reversed(range(1, 32))]


def pwl(points):
    return ", ".join(f"{x:g}, {y:g}" for x, y in points)


def position(code, condition):
    """Sweep position of one condition at one code: each code block opens with a ramp of the code pins."""
    return ORDER.index(code) * (RAMP + CONDITIONS) + RAMP + condition


def code_pwl(level_of):
    levels = [level_of(code) for code in ORDER]
    points = [(-1.0, levels[0])]
    for i, level in enumerate(levels):
        start = i * (RAMP + CONDITIONS)
        points += [(start, points[-1][1]), (start + RAMP, level)]
    return points + [(len(levels) * (RAMP + CONDITIONS), levels[-1])]


def pulse_pwl(marks):
    """Zero except value v held around each listed sweep position."""
    points = [(-1.0, 0.0)]
    for place, value in sorted(marks):
        points += [(place - 0.4, 0.0), (place - 0.3, value), (place + 0.3, value), (place + 0.4, 0.0)]
    return points + [(len(ORDER) * (RAMP + CONDITIONS) + 1, 0.0)]


def circuit(header, netlist):
    """The summing side of one canceller, stepped through every code and input offset by one swept source."""
    last = len(ORDER) * (RAMP + CONDITIONS) - 1
    lines = [
        "* tap weight testbench",
        f".include {header}",
        f".include {netlist}",
        ".options klu reltol=1e-4",
        "",
        "* SUPPLY AND INPUT COMMON MODE",
        "Vsupply vdd 0 {vdd}",
        f"Vcm cm 0 {{vdd-{INPUT_DROP}}}",
        "Vstep step 0 dc 0",
        "",
        "* CANCELLER SUMMING SIDE",
        "Xbias nbias vdd 0 tap_bias",
        "Xfold foldp foldn sump sumn vdd 0 sum_fold",
        "Xthrough thp thn foldp foldn 0 nbias vdd through_gm",
    ]
    inputs = [("th", "thp", "thn")] + [(f"t{k}", f"ip{k}", f"in{k}") for k in range(TAPS)]
    for n, (label, plus, minus) in enumerate(inputs):
        marks = [(position(c, 1 + 2 * n), OFFSET / 2) for c in CODES]
        marks += [(position(c, 2 + 2 * n), -OFFSET / 2) for c in CODES]
        points = pwl(pulse_pwl(marks))
        lines += [
            f"B{label}p {label}sp cm V = pwl(V(step), {points})",
            f"B{label}n {label}sn cm V = -pwl(V(step), {points})",
            f"R{label}p {label}sp {plus} {{{SOURCE_RES}*res_scale}}",
            f"R{label}n {label}sn {minus} {{{SOURCE_RES}*res_scale}}",
        ]
    for k in range(TAPS):
        bits = " ".join(f"c{k}_{b}" for b in range(5))
        lines.append(f"Xtap{k} ip{k} in{k} {bits} s{k} sb{k} foldp foldn 0 nbias vdd tap_cell")
    for b in range(5):
        points = pwl(code_pwl(lambda code: float((abs(code) >> b) & 1)))
        for k in range(TAPS):
            lines.append(f"Bc{k}_{b} c{k}_{b} 0 V = V(vdd) * pwl(V(step), {points})")
    sign = pwl(code_pwl(lambda code: float(code >= 0)))
    for k in range(TAPS):
        lines.append(f"Bs{k} s{k} 0 V = V(vdd) * pwl(V(step), {sign})")
        lines.append(f"Bsb{k} sb{k} 0 V = V(vdd) * (1 - pwl(V(step), {sign}))")
    lines.append(f"* sweep: 0 to {last}")

    # PMOS slicer input pairs in reset, tails off
    lines += ["", "* SLICER LOAD"]
    for i in range(SLICERS):
        lines += [
            f"Nslicep{i} 0 sump stail{i} vdd pmos_slvt l=20n nfin={SLICER_FINS}",
            f"Nslicen{i} 0 sumn stail{i} vdd pmos_slvt l=20n nfin={SLICER_FINS}",
            f"Nslicetail{i} stail{i} vdd vdd vdd pmos_slvt l=20n nfin={2 * SLICER_FINS}",
        ]
    return lines


def devices(netlist_text):
    """Device names and fin counts of every subcircuit in the netlist."""
    found, current = {}, None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Nn":
            fins = re.search(r"nfin=(\d+)", line)
            if not fins:
                raise SystemExit(f"no nfin on device line: {line}")
            found[current].append((words[0].lower(), int(fins.group(1))))
    return found


def mismatch(seed, netlist_text):
    """One alter a device: each instance of a subcircuit draws its own threshold shift."""
    found = devices(netlist_text)
    instances = [("xbias", "tap_bias"), ("xfold", "sum_fold"), ("xthrough", "through_gm")]
    instances += [(f"xtap{k}", "tap_cell") for k in range(TAPS)]
    draw = random.Random(seed)
    lines = []
    for instance, cell in instances:
        for name, fins in found[cell]:
            shift = draw.gauss(0.0, SIGMA_FIN / math.sqrt(fins))
            lines.append(f"alter @n.{instance}.{name}[delvtrand] = {shift:.6e}")
    return lines


def control(seed_lines, data):
    lines = [".control"] + seed_lines
    lines += [
        f"dc Vstep 0 {len(ORDER) * (RAMP + CONDITIONS) - 1} 1",
        f"wrdata {data} v(sump) v(sumn)",
        "let points = length(v(sump))",
        'echo "points_written = $&points"',
        ".endc",
        ".end",
    ]
    return lines


def simulate(folder, name, header, netlist, seed_lines):
    data = Path(folder) / f"{name}.txt"
    if data.exists():
        data.unlink()
    deck = "\n".join(circuit(header, netlist) + [""] + control(seed_lines, data.name)) + "\n"
    spice.run(deck, folder, name, expect=["points_written"])
    rows = [line.split() for line in data.read_text().splitlines() if line.strip()]
    total = len(ORDER) * (RAMP + CONDITIONS)
    if len(rows) != total or any(len(row) != 4 for row in rows):
        raise spice.SimulationError(f"{data}: {len(rows)} rows, expected {total}")
    plus = [float(row[1]) for row in rows]
    minus = [float(row[3]) for row in rows]

    def output(code, condition):
        n = position(code, condition)
        return plus[n] - minus[n]

    def gain(code, n):
        return (output(code, 1 + 2 * n) - output(code, 2 + 2 * n)) / OFFSET

    common = [(plus[position(c, 0)] + minus[position(c, 0)]) / 2 for c in CODES]
    through = [gain(c, 0) for c in CODES]
    if not min(through) > 0:
        raise spice.SimulationError(f"{name}: through gain {min(through)}")
    weights = [[gain(c, 1 + k) / gain(c, 0) for c in CODES] for k in range(TAPS)]
    return weights, common, through


def steps(row):
    return [b - a for a, b in zip(row, row[1:])]


def figures(weights):
    nonmonotonic, positive, negative, smallest = [], [], [], math.inf
    for row in weights:
        s = steps(row)
        mean = (row[-1] - row[0]) / (len(row) - 1)
        nonmonotonic.append(sum(1 for x in s if x <= 0))
        positive.append(max(row))
        negative.append(-min(row))
        smallest = min(smallest, min(s) / mean)
    return nonmonotonic, positive, negative, smallest


def main():
    folder = spice.run_folder().resolve()
    header = spice.header(folder)
    netlist = spice.netlist(folder, CELLS)
    netlist_text = Path(netlist).read_text()

    weights, common, through = simulate(folder, "tap_weight_nominal", header, netlist, [])
    nonmonotonic, positive, negative, smallest = figures(weights)
    for k in range(TAPS):
        print(f"nonmonotonic_steps = {nonmonotonic[k]}")
    for k in range(TAPS):
        print(f"reach_positive = {positive[k]:.4f}")
    for k in range(TAPS):
        print(f"reach_negative = {negative[k]:.4f}")
    for code in FIRST_CODES:
        print(f"tap_code_weight = {weights[0][index(code)]:.5f}")
    print(f"smallest_step_lsb = {smallest:.3f}")
    print(f"sum_cm_min = {min(common):.4f}")
    print(f"sum_cm_max = {max(common):.4f}")
    print(f"through_gain = {min(through):.3f}")

    # SEEDED MISMATCH
    print(f"mismatch_sigma_mv = {SIGMA_FIN * 1e3:.1f}")
    print(f"seeds = {len(SEEDS)}")
    for seed in SEEDS:
        weights, _, _ = simulate(folder, f"tap_weight_seed{seed}", header, netlist, mismatch(seed, netlist_text))
        nonmonotonic, positive, negative, smallest = figures(weights)
        print(f"nonmonotonic_steps = {sum(nonmonotonic)}")
        print(f"reach_positive = {min(positive):.4f}")
        print(f"reach_negative = {min(negative):.4f}")
        print(f"smallest_step_lsb = {smallest:.3f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
