#!/usr/bin/env python3
import sys

from plux import spice
from plux.delay_stage import FIRST_STAGES, STAGES, measure


def main():
    delays, gains, commons = measure(spice.run_folder().resolve())
    # Stages A1, A2, B1, B2 and the victim's, each on the line's rising and then its falling edge
    for _, _, delay in delays:
        print(f"stage_delay_ps = {delay * 1e12:.2f}")
    for gain in gains:
        print(f"stage_gain = {gain:.4f}")

    # FIRST STAGES AS IN THE LANE
    print(f"first_stage_gain = {min(gains[STAGES.index(s)] for s in FIRST_STAGES):.4f}")
    print(f"first_stage_delay_ps = {max(d for s, _, d in delays if s in FIRST_STAGES) * 1e12:.2f}")
    print(f"input_common_v = {commons['input']:.4f}")
    print(f"stage_common_v = {commons['output']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError) as error:
        print(f"delay_stage: {error}", file=sys.stderr)
        sys.exit(1)
