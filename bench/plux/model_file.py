"""The link model's parameter file: writer and reader."""

import math
from pathlib import Path

from plux import codes

VERSION = 1
TAPS = 6
SLICERS = 4

LINES = ("a", "b")
TAP_NAMES = [f"tap_{line}{i}" for line in LINES for i in range(3)]
RESPONSES = ["victim", "fext_a", "fext_b", *TAP_NAMES, *[f"victim_{name}" for name in TAP_NAMES]]

# Scalar and list records in file order, with their value counts
HEAD = [("corner", None), ("ui_ps", 1), ("grid_ps", 1), ("origin_ps", 1), ("points", 1)]
TAIL = [("zero_level_mv", 1), ("tap_zero_mv", TAPS), *((f"tap_weight {t}", len(codes.TAP_CODES)) for t in range(TAPS)),
        ("sample_ps", codes.DELAY_CODES), ("odd_skew_ps", 1), ("trim_step_mv", 1), ("level_step_mv", 1),
        ("level_step_negative_mv", 1), ("slicer_offset_mv", SLICERS), ("noise_mv_rms", 1), ("jitter_ui_rms", 1)]


class ParameterError(ValueError):
    pass


def _numbers(values, count, what):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ParameterError(f"{what}: a value is not a number") from None
    if len(numbers) != count:
        raise ParameterError(f"{what}: {len(numbers)} values, expected {count}")
    if not all(math.isfinite(x) for x in numbers):
        raise ParameterError(f"{what}: a value is not finite")
    return numbers


def _format(value):
    return f"{value:.7g}"


def write(path, params):
    """Write a parameter set (a dict keyed by record name, responses under 'response') after checking it."""
    params = check(params)
    lines = [f"plux-model {VERSION}", f"corner {params['corner']}"]
    for name, _ in HEAD[1:]:
        lines.append(f"{name} {_format(params[name])}")
    for name in RESPONSES:
        lines.append(f"response {name} " + " ".join(_format(x) for x in params["response"][name]))
    for name, count in TAIL:
        values = params[name] if count > 1 else [params[name]]
        lines.append(f"{name} " + " ".join(_format(x) for x in values))
    Path(path).write_text("\n".join(lines) + "\n")


def check(params):
    """A copy of the parameter set with every value checked for count and finiteness."""
    checked = {}
    try:
        corner = str(params["corner"])
        if not corner or any(c.isspace() for c in corner):
            raise ParameterError(f"corner name {corner!r}")
        checked["corner"] = corner
        for name, _ in HEAD[1:]:
            checked[name] = _numbers([params[name]], 1, name)[0]
        points = checked["points"]
        if points != int(points) or points < 2:
            raise ParameterError(f"points {points}")
        checked["points"] = int(points)
        if not checked["grid_ps"] > 0 or not checked["ui_ps"] > 0:
            raise ParameterError("grid_ps and ui_ps must be positive")
        checked["response"] = {name: _numbers(params["response"][name], checked["points"], f"response {name}")
                               for name in RESPONSES}
        for name, count in TAIL:
            values = params[name] if count > 1 else [params[name]]
            numbers = _numbers(values, count, name)
            checked[name] = numbers if count > 1 else numbers[0]
    except KeyError as missing:
        raise ParameterError(f"no {missing.args[0]}") from None
    return checked


def read(path):
    """The parameter set of a file. A missing, repeated or garbled record raises ParameterError."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    records = {}
    order = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        key = " ".join(words[:2]) if words[0] in ("response", "tap_weight") and len(words) > 1 else words[0]
        values = words[len(key.split()):]
        if key in records:
            raise ParameterError(f"{path}:{number}: {key} appears twice")
        records[key] = values
        order.append(key)
    if not order or order[0] != "plux-model":
        raise ParameterError(f"{path}: the first record is not plux-model")
    if records["plux-model"] != [str(VERSION)]:
        raise ParameterError(f"{path}: format version {' '.join(records['plux-model'])}, expected {VERSION}")

    known = {"plux-model", *(name for name, _ in HEAD), *(f"response {name}" for name in RESPONSES),
             *(name for name, _ in TAIL)}
    unknown = [key for key in order if key not in known]
    if unknown:
        raise ParameterError(f"{path}: unknown record {unknown[0]}")
    params = {}
    try:
        if len(records["corner"]) != 1:
            raise ParameterError(f"{path}: corner needs one name")
        params["corner"] = records["corner"][0]
        for name, _ in HEAD[1:]:
            params[name] = _numbers(records[name], 1, name)[0]
        params["response"] = {name: records[f"response {name}"] for name in RESPONSES}
        for name, count in TAIL:
            params[name] = records[name] if count > 1 else _single(records[name], name)
    except KeyError as missing:
        raise ParameterError(f"{path}: no {missing.args[0]}") from None
    try:
        return check(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def _single(values, name):
    if len(values) != 1:
        raise ParameterError(f"{name}: {len(values)} values, expected 1")
    return values[0]


def weight(params, tap, code):
    """Weight of a tap at a code, from its tap_weight record."""
    try:
        return params[f"tap_weight {tap}"][codes.tap_index(code)]
    except ValueError as error:
        raise ParameterError(str(error)) from None
