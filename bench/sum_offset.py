#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import spice, sum_offset  # noqa: E402


def main():
    folder = spice.run_folder().resolve()
    offsets, codes, references = [], [], []
    for seed, offset, result in sum_offset.calibrated(folder, references):
        print(f"# seed {seed}: summing node {offset * 1e3:+.2f} mV, codes {' '.join(f'{c:+d}' for c in result)}")
        offsets.append(offset)
        codes.append(result)
    reach = sum_offset.trim_range(sum_offset.reference_outputs(references))
    print(f"# trim {reach[0] * 1e3:+.1f} to {reach[1] * 1e3:+.1f} mV, seed {sum_offset.SEEDS[0]}")
    print("\n".join(sum_offset.figures(offsets, reach, codes)))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"sum_offset: {error}", file=sys.stderr)
        sys.exit(1)
