#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import spice
from plux.rx_input import ORDER, measure


def main():
    results = measure(spice.run_folder().resolve())
    for name in ORDER:
        print(f"{name} = {results[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"rx_input bench failed: {error}", file=sys.stderr)
        sys.exit(1)
