#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import slicer_deck, spice  # noqa: E402


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = spice.run_folder()
    else:
        folder = spice.ROOT / "build" / "slicer" / "bench"
        folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_params()["vdd"]

    # RESOLUTION, TIMING, CURRENT
    resolved, values = slicer_deck.timing_and_current(folder)
    print(f"resolves_5mv = {int(resolved)}")
    for name, value in slicer_deck.timing_figures(values, vdd).items():
        print(f"{name} = {value:.2f}")

    # TRIM
    trim, figures = slicer_deck.trim_run(folder)
    for name in ("offset_code0_mv", "trim_step_mv", "trim_step_near_zero_mv"):
        print(f"{name} = {figures[name]:.3f}")
    for name in ("trim_span_negative_mv", "trim_span_positive_mv"):
        print(f"{name} = {figures[name]:.2f}")

    # SUMMING NODE COMMON MODE
    for common_mode in (0.25, 0.32):
        print(f"trim_step_cm{round(common_mode * 1000)}_mv = {slicer_deck.common_mode_step(folder, common_mode):.3f}")

    # LEVEL
    level, figures = slicer_deck.level_run(folder, trim)
    for name in ("level_step_mv", "level_step_first_mv", "level_step_lower_half_mv"):
        print(f"{name} = {figures[name]:.3f}")
    for name in ("level_span_mv", "level_with_trim_mv"):
        print(f"{name} = {figures[name]:.2f}")

    # LEVEL WITH THE SIGN SET
    figures = slicer_deck.negative_level_run(folder, trim, level)
    for name in ("level_step_negative_mv", "level_step_negative_first_mv", "level_step_negative_lower_half_mv"):
        print(f"{name} = {figures[name]:.3f}")
    for name in ("level_span_negative_mv", "level_with_trim_negative_mv"):
        print(f"{name} = {figures[name]:.2f}")


if __name__ == "__main__":
    main()
