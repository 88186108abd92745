#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import lane_deck, lane_measure, model_file, parts, spice, training, wave  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plux lane at one corner on transistors")
    parser.add_argument("--codes", type=Path, help="codes file to run, for example codes_trained.param of a link run")
    parser.add_argument("--params", type=Path,
                        help="link-model parameter file whose training gives the codes (default "
                             "tests/cases/model_<corner>.params)")
    parser.add_argument("--taps-off", action="store_true", help="all tap codes zero")
    parser.add_argument("--kickback", action="store_true",
                        help="only the summing-node kickback, every lane held, victim low and high")
    options = parser.parse_args()
    if options.codes and options.params:
        parser.error("give either --codes or --params")
    folder = spice.run_folder()
    try:
        codes = options.codes or training.trained_codes(folder, options.params)
        if options.kickback:
            for victim in (0, 1):
                print(f"kickback_mv = {1e3 * lane_deck.kickback_run(folder, codes, victim):.3f}")
            return 0
        figures, _ = lane_deck.run(folder, codes, taps_on=not options.taps_off)
    except (parts.MissingBlock, spice.SimulationError, wave.WaveError, lane_measure.MeasureError, ValueError,
            model_file.ParameterError, RuntimeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    print("\n".join(lane_measure.report(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
