#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
from plux import bits, canceller, characterise, lane_deck, model_file, spice, wave  # noqa: E402

MODEL = spice.ROOT / "build" / "model" / "plux_model"
TRAINING_SEED = 1
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class ModelError(RuntimeError):
    pass


# LINK MODEL

def model(*arguments):
    """Run the model binary and return its numeric 'name = value' lines in order. A missing binary or a failed
    run raises ModelError."""
    if not MODEL.is_file():
        raise ModelError(f"no model binary at {MODEL} (make -C model)")
    done = subprocess.run([str(MODEL), *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"plux_model {arguments[0]} failed ({done.returncode}): {done.stderr.strip()[:400]}")
    return figures_of(done.stdout)


def figures_of(text):
    figures = [(name, float(value)) for name, value in FIGURE.findall(text)]
    if not figures:
        raise ModelError("the model printed no figure")
    return figures


def one(figures, name):
    values = [value for key, value in figures if key == name]
    if len(values) != 1:
        raise ModelError(f"the model printed {len(values)} values of {name}")
    return values[0]


def train(folder, params):
    """Train the model on a parameter set and return the file paths and the model's figures."""
    folder = Path(folder)
    params_path = folder / "model.params"
    codes_path = folder / "codes_trained.param"
    model_file.write(params_path, params)
    if codes_path.exists():
        codes_path.unlink()
    figures = model("train", "--params", params_path, "--codes-out", codes_path, "--seed", TRAINING_SEED)
    lane_deck.read_codes(codes_path)
    return params_path, codes_path, figures


def eye_bits_text(sent, first, count):
    """The model's bits file: each line's bits as sent at the TX pads, and the compared victim bits."""
    length = min(len(sent[line]) for line in "vab")
    if first < 0 or count < 1 or first + count > length:
        raise ValueError(f"compared bits {first} to {first + count - 1} lie outside the {length} sent")
    lines = [f"{line} " + "".join(str(int(bit)) for bit in sent[line][:length]) for line in "vab"]
    return "\n".join(lines + [f"compare {first} {count}"]) + "\n"


def lane_alignment(folder, figures, sent):
    """Index of the first sent victim bit that the lane's eye compares, as lane.eye_labels lines them up."""
    data = wave.read(Path(folder) / "lane.dat", ["v(sump)", "v(sumn)"])
    diff = data["v(sump)"] - data["v(sumn)"]
    decided = bits.sample(data["time"], diff, figures["instants"], 0.0)
    shift = bits.align(sent, decided, len(sent) - len(decided)).shift
    if list(sent[shift:shift + len(decided)]) != list(figures["eye_labels"]):
        raise ValueError("the lane's eye labels are not the sent bits at the shift found")
    return shift, len(decided)


def error_pct(model_value, transistor_value):
    if not transistor_value > 0:
        raise ValueError(f"the transistor eye is {transistor_value:.2f} mV, so no relative error exists")
    return 100 * abs(model_value - transistor_value) / transistor_value


# MODES

def run(mode, folder, workers):
    folder = Path(folder)
    with spice.timed_step(folder, "characterisation"):
        params, checks = characterise.characterise(folder, workers)
    for name, value in checks.items():
        print(f"{name} = {value:.4g}")
    with spice.timed_step(folder, "training"):
        params_path, codes_path, trained = train(folder, params)
    codes = lane_deck.read_codes(codes_path)

    if mode == "model":
        print(f"vertical_opening_mv = {one(trained, 'vertical_opening_mv'):.3f}")
        for name, value in trained:
            if name != "vertical_opening_mv":
                print(f"model_{name} = {value:g}")
        return

    print(f"model_vertical_opening_mv = {one(trained, 'vertical_opening_mv'):.3f}")
    for name in lane_deck.TAP_NAMES:
        print(f"trained_{name} = {codes[name]}")
    if mode == "canceller":
        with spice.timed_step(folder, "canceller_decks"):
            figures = canceller.run(folder / "canceller", codes, workers)
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")
        return

    lane_folder = folder / "lane"
    lane_folder.mkdir(exist_ok=True)
    with spice.timed_step(folder, "lane_deck"):
        figures, info = lane.run(lane_folder, codes_path)
    for name in ("prbs_errors", "prbs_bits"):
        print(f"{name} = {figures[name]}")
    for edges in figures["neighbour_edges"]:
        print(f"neighbour_edges = {edges}")
    print(f"eye_height_mv = {figures['eye_height_mv']:.2f}")
    print(f"energy_pj_per_bit = {figures['energy_pj_per_bit']:.4f}")
    for offset in figures["neighbour_offset_ui"]:
        print(f"neighbour_offset_ui = {offset:.4f}")

    # MODEL ON THE LANE'S BITS
    first, count = lane_alignment(lane_folder, figures, info["sent"]["v"])
    bits_path = folder / "eye.bits"
    bits_path.write_text(eye_bits_text(info["sent"], first, count))
    model_eye = one(model("eye", "--params", params_path, "--codes", codes_path, "--bits", bits_path), "eye_height_mv")
    print(f"model_eye_height_mv = {model_eye:.2f}")
    print(f"eye_height_error_pct = {error_pct(model_eye, figures['eye_height_mv']):.2f}")


def main():
    parser = argparse.ArgumentParser(description="Plux characterisation, link model, canceller and lane")
    parser.add_argument("mode", choices=["model", "canceller", "lane"])
    options = parser.parse_args()
    workers = int(os.environ.get("PLUX_WORKERS", "1"))
    try:
        run(options.mode, spice.run_folder(), workers)
    except (characterise.CharacteriseError, canceller.CancellerError, model_file.ParameterError, ModelError,
            lane_deck.MissingBlock, spice.SimulationError, wave.WaveError, lane.MeasureError, ValueError) as error:
        print(f"link {options.mode}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
