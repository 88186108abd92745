#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import model_file, spread, training  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Trained tap codes over seeds and small parameter changes")
    parser.add_argument("params", nargs="+", help="characterised parameter files")
    parser.add_argument("--seeds", type=int, default=len(spread.SEEDS), help="seeds 1 to N")
    parser.add_argument("--verbose", action="store_true", help="print every training")
    parser.add_argument("--phase-sets", action="store_true",
                        help="score the LMS optimum of each ADAPT phase setting at the trained clock codes")
    options = parser.parse_args()
    try:
        for path in options.params:
            params = model_file.read(path)
            if options.phase_sets:
                print(spread.phase_report(params, range(1, options.seeds + 1)))
                continue
            for line in spread.report(params, range(1, options.seeds + 1), options.verbose):
                print(line)
    except (model_file.ParameterError, training.ModelError, ValueError) as error:
        print(f"training_spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
