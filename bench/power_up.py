#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import lane_measure, lane_start, model_file, parts, power_up, spice, training, wave  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Start-up of the lane's clocked blocks from the supply ramp")
    parser.add_argument("--folder", type=Path, help="lane run folder whose lane.dat is read instead of a new run")
    parser.add_argument("--codes", type=Path, help="codes file (default: trained on tests/cases/model_<corner>.params)")
    parser.add_argument("--step", type=float, help="ramp time step in s (default the lane deck's)")
    options = parser.parse_args()
    vdd = spice.corner_params()["vdd"]
    try:
        if options.folder:
            folder = options.folder
            sent = lane_start.recorded_bits()
        else:
            folder = spice.run_folder()
            sent = lane_start.short_run(folder, options.codes or training.trained_codes(folder), options.step)
        result = lane_start.measure(folder, sent, vdd)
    except (power_up.PowerUpError, lane_measure.MeasureError, wave.WaveError, spice.SimulationError, parts.MissingBlock,
            model_file.ParameterError, ValueError, RuntimeError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
