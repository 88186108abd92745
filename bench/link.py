#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import (canceller, characterise, codes, lane_deck, lane_measure, model_file, parts, spice,  # noqa: E402
                  training, wave)


def run(mode, folder, workers):
    folder = Path(folder)
    with spice.timed_step(folder, "characterisation"):
        params, checks = characterise.characterise(folder, workers)
    for name, value in checks.items():
        print(f"{name} = {value:.4g}")
    with spice.timed_step(folder, "training"):
        params_path, codes_path, trained = training.train(folder, params)
    found = codes.read_codes(codes_path)

    if mode == "model":
        print(f"vertical_opening_mv = {training.one(trained, 'vertical_opening_mv'):.3f}")
        for name, value in trained:
            if name != "vertical_opening_mv":
                print(f"model_{name} = {value:g}")
        return

    print(f"model_vertical_opening_mv = {training.one(trained, 'vertical_opening_mv'):.3f}")
    for name in codes.TAP_NAMES:
        print(f"trained_{name} = {found[name]}")
    if mode == "canceller":
        with spice.timed_step(folder, "canceller_decks"):
            figures = canceller.run(folder / "canceller", found, workers)
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")
        return

    lane_folder = folder / "lane"
    lane_folder.mkdir(exist_ok=True)
    with spice.timed_step(folder, "lane_deck"):
        figures, info = lane_deck.run(lane_folder, codes_path)
    print("\n".join(lane_measure.report(figures)))
    margins = lane_measure.slicer_margins(lane_folder, figures, training.data_thresholds_mv(params, found))
    for name, value in margins.items():
        print(f"{name} = {value:.2f}")
    print(f"decision_margin_mv = {min(margins.values()):.2f}")

    # MODEL ON THE LANE'S BITS
    first, count = lane_measure.compared_bits(lane_folder, figures, info["sent"]["v"])
    bits_path = folder / "eye.bits"
    bits_path.write_text(training.eye_bits_text(info["sent"], first, count))
    model_eye = training.one(training.model("eye", "--params", params_path, "--codes", codes_path, "--bits", bits_path),
                             "eye_height_mv")
    print(f"model_eye_height_mv = {model_eye:.2f}")
    print(f"eye_height_error_pct = {training.error_pct(model_eye, figures['eye_height_mv']):.2f}")


def main():
    parser = argparse.ArgumentParser(description="Plux characterisation, link model, canceller and lane")
    parser.add_argument("mode", choices=["model", "canceller", "lane"])
    options = parser.parse_args()
    workers = int(os.environ.get("PLUX_WORKERS", "1"))
    try:
        run(options.mode, spice.run_folder(), workers)
    except (characterise.CharacteriseError, canceller.CancellerError, model_file.ParameterError, training.ModelError,
            parts.MissingBlock, spice.SimulationError, wave.WaveError, lane_measure.MeasureError, ValueError) as error:
        print(f"link {options.mode}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
