#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import spice
from plux.codes import TRIM_BITS, signed
from plux.mismatch import SIGMA_FIN
from plux.slicer_offset import SEEDS, measure, run_folder


def main():
    offsets = measure(run_folder())
    trimmed = offsets.trimmed

    print(f"mismatch_sigma_single_fin_mv = {SIGMA_FIN * 1e3:g}")
    for unit, before, code, high, low in zip(offsets.units, offsets.untrimmed, offsets.codes, offsets.after_high,
                                             offsets.after_low):
        print(f"# {unit.label}: untrimmed {before:+.2f} mV, code {signed(code, TRIM_BITS):+d}, "
              f"trimmed {(high + low) / 2:+.2f} mV "
              f"({high:+.3f} after a high decision, {low:+.3f} after a low one)")
    for after in trimmed:
        print(f"trimmed_offset_mv = {abs(after):.3f}")
    print(f"untrimmed_offset_max_mv = {max(abs(v) for v in offsets.untrimmed):.3f}")
    print(f"trimmed_offset_max_mv = {max(abs(v) for v in trimmed):.3f}")
    print(f"seeds = {len(SEEDS)}")

    # TRIM AND LEVEL
    figures = offsets.figures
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
