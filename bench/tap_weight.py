#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import spice  # noqa: E402
from plux.mismatch import SIGMA_FIN  # noqa: E402
from plux.tap_weight import measure, nominal_report, seed_report  # noqa: E402


def main():
    commons, results = measure(spice.run_folder().resolve())
    weights, common, through = results[0]
    print("\n".join(nominal_report(weights, common, through)))

    # INPUT COMMON MODES
    print(f"input_cm_front = {commons['front']:.4f}")
    print(f"input_cm_stage = {commons['stage']:.4f}")
    print(f"input_cm_difference_mv = {1e3 * (commons['front'] - commons['stage']):.1f}")

    # SEEDED MISMATCH
    print(f"mismatch_sigma_mv = {SIGMA_FIN * 1e3:.1f}")
    print(f"seeds = {len(results) - 1}")
    for weights, _, _ in results[1:]:
        print("\n".join(seed_report(weights)))


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
