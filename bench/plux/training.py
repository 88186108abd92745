"""The link model binary: its figures, and the controllers' codes trained on a parameter set."""

import re
import subprocess
from pathlib import Path

from plux import codes, model_file, spice

MODEL = spice.ROOT / "build" / "model" / "plux_model"
SEED = 1
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# Characterised parameter files that hand runs train on
PARAMS = spice.ROOT / "tests" / "cases" / "model_{corner}.params"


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


# TRAINING

def train(folder, params):
    """Train the model on a parameter set and return the file paths and the model's figures."""
    folder = Path(folder)
    params_path = folder / "model.params"
    codes_path = folder / "codes_trained.param"
    model_file.write(params_path, params)
    if codes_path.exists():
        codes_path.unlink()
    figures = model("train", "--params", params_path, "--codes-out", codes_path, "--seed", SEED)
    codes.read_codes(codes_path)
    return params_path, codes_path, figures


def trained_codes(folder, params_path=None):
    """Codes that the controllers train on a link-model parameter file, by default the characterised file of the
    corner in force. A file of another corner is refused, because its codes would not fit the transistors."""
    corner = spice.corner_params()["corner"]
    params_path = Path(params_path or str(PARAMS).format(corner=corner))
    params = model_file.read(params_path)
    if params["corner"] != corner:
        raise ValueError(f"{params_path}: parameters of {params['corner']}, but the lane runs at {corner}")
    _, codes_path, _ = train(folder, params)
    return codes_path


# SLICER THRESHOLDS

def data_thresholds_mv(params, found):
    """Trimmed thresholds of the even and odd data slicers as the link model takes them: each seeded slicer's
    threshold at trim 0 plus its trained trim code times the trim step."""
    offsets, step = params["slicer_offset_mv"], params["trim_step_mv"]
    return [offsets[parity] + step * found[codes.TRIM_NAMES[short]] for parity, short in enumerate(("de", "do"))]


# MODEL ON THE LANE'S BITS

def eye_bits_text(sent, first, count):
    """The model's bits file: each line's bits as sent at the TX pads, and the compared victim bits."""
    length = min(len(sent[line]) for line in "vab")
    if first < 0 or count < 1 or first + count > length:
        raise ValueError(f"compared bits {first} to {first + count - 1} lie outside the {length} sent")
    lines = [f"{line} " + "".join(str(int(bit)) for bit in sent[line][:length]) for line in "vab"]
    return "\n".join(lines + [f"compare {first} {count}"]) + "\n"


def error_pct(model_value, transistor_value):
    if not transistor_value > 0:
        raise ValueError(f"the transistor eye is {transistor_value:.2f} mV, so no relative error exists")
    return 100 * abs(model_value - transistor_value) / transistor_value
