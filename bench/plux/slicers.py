"""The seeded slicers that the characterisation measures and the lane deck carries."""

import random
import re

from plux import codes, mismatch, parts, spice

SEED = 7
CELLS = ["slicer_sa", "trim_dac", "level_dac", "sr_latch"]

# SUMMING-NODE SOURCE
# Every bench drives the slicers as sum_fold does: through its 725 ohm load resistors, with 2 fF of
# canceller-crossing wire on each input.
SOURCE_OHMS = 725
WIRE_FEMTOFARADS = 2


def source(plus, minus, inp, inn):
    """Source resistors and wire loads from the bench's summing-node sources to the slicer inputs."""
    return (f"R{plus} {plus} {inp} {{{SOURCE_OHMS}*res_scale}}\nR{minus} {minus} {inn} {{{SOURCE_OHMS}*res_scale}}\n"
            f"Cw{inp} {inp} 0 {{{WIRE_FEMTOFARADS}f*wire_scale}}\nCw{inn} {inn} 0 {{{WIRE_FEMTOFARADS}f*wire_scale}}\n")

# UNITS
# Four seeded slicers (data even and odd, error even and odd, each with its own DACs) give the offsets. Nominal
# copies at trim +-TRIM_PROBE and at error levels 0 and +-LEVEL_PROBE give the steps.
TRIM_PROBE = 24
LEVEL_PROBE = 24

# kind, trim code, level code, seeded
UNITS = [("data", 0, 0, True), ("data", 0, 0, True), ("error", 0, 0, True), ("error", 0, 0, True),
         ("data", TRIM_PROBE, 0, False), ("data", -TRIM_PROBE, 0, False),
         ("error", 0, 0, False), ("error", 0, LEVEL_PROBE, False), ("error", 0, -LEVEL_PROBE, False)]

# Lane slicers by short name, the units they copy, and the cell of each instance prefix in rx_lane
LANE_UNITS = {"de": 0, "do": 1, "ee": 2, "eo": 3}
LANE_CELLS = {"Xtrim": "trim_dac", "Xlevel": "level_dac", "Xsa": "slicer_sa", "Xsr": "sr_latch"}


# LIBRARY

def library(netlist_text):
    """Renamed copies of the cells of every seeded unit, each device with its own draw, in unit order."""
    cells = mismatch.subcircuits(netlist_text)
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise parts.MissingBlock(f"netlist has no {', '.join(missing)}")
    draw = random.Random(SEED)
    found = []
    for index, (kind, _, _, seeded) in enumerate(UNITS):
        if seeded:
            for cell in CELLS:
                if cell != "level_dac" or kind == "error":
                    found.append(mismatch.with_mismatch(cells[cell], f"{cell}_u{index}", draw))
    return "\n\n".join(found) + "\n"


def seeded_lane(netlist_text):
    """The seeded library, and an rx_lane whose slicers, DACs and latches call it.

    CAL trims the offsets that the characterisation measured on its seeded copies, so the lane must carry those
    copies (same seed, same draws) for the trims to cancel real offsets.
    """
    text = (spice.CELLS / "rx_lane.sp").read_text()
    for short, unit in LANE_UNITS.items():
        for prefix, cell in LANE_CELLS.items():
            if cell == "level_dac" and short not in codes.LEVEL_NAMES:
                continue
            pattern = re.compile(rf"^({prefix}{short}\s[^\n]*\s){cell}[ \t]*$", re.M)
            text, count = pattern.subn(rf"\g<1>{cell}_u{unit}", text)
            if count != 1:
                raise parts.MissingBlock(f"rx_lane has {count} instances {prefix}{short} of {cell}, expected one")
    return library(netlist_text), text


# FIGURES

def trim_step(bottom_mv, top_mv):
    """Mean step from the thresholds at the lowest and highest trim codes."""
    return (top_mv - bottom_mv) / (codes.TRIM_HIGH - codes.TRIM_LOW)


def trim_figures(trim):
    """Offset, step and span from thresholds keyed by signed trim code (-32, -1, 0, 1, 31)."""
    return {
        "offset_code0_mv": trim[0],
        "trim_step_mv": trim_step(trim[codes.TRIM_LOW], trim[codes.TRIM_HIGH]),
        "trim_step_near_zero_mv": (trim[1] - trim[-1]) / 2,
        "trim_span_negative_mv": trim[codes.TRIM_LOW] - trim[0],
        "trim_span_positive_mv": trim[codes.TRIM_HIGH] - trim[0],
    }
