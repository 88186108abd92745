#!/usr/bin/env python3
import sys

from plux import spice
from plux.delay_stage import measure


def main():
    delays, gains = measure(spice.run_folder().resolve())
    for delay in delays:
        print(f"stage_delay_ps = {delay * 1e12:.2f}")
    for gain in gains:
        print(f"stage_gain = {gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError) as error:
        print(f"delay_stage: {error}", file=sys.stderr)
        sys.exit(1)
