"""Corners of hand runs: the locked corners of the limits file, and the crossings of the design notes."""

import functools
import math
import tomllib
from pathlib import Path
from typing import NamedTuple

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "plux.limits.toml"
LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold")
SCALES = ("res_scale", "cap_scale", "wire_scale")

# CROSSINGS
# Each crossing is a locked corner with some of its values taken from another: (base, donor, names taken).
CROSSINGS = {
    "x1": ("ss_cold", "ff_cold", ("vdd",)),
    "x2": ("ff_cold", "ss_hot", ("vdd", "temp")),
    "x3h": ("ss_hot", "ff_cold", ("res_scale", "cap_scale")),
    "x3c": ("ss_cold", "ff_cold", ("res_scale", "cap_scale")),
    "x4": ("ff_cold", "ss_cold", ("res_scale", "cap_scale")),
}


class CornerError(ValueError):
    pass


class Corner(NamedTuple):
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_scale: float


def _number(entry, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"corner {entry}: {key} = {value!r} is not a number")
    return value


@functools.cache
def locked(path=LIMITS):
    """Every corner of the limits file by name. A missing or garbled file, or a locked corner missing from it,
    raises CornerError."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    entries = limits.get("corner")
    if not isinstance(entries, list):
        raise CornerError(f"{path}: no [[corner]] tables")
    found = {}
    for entry in entries:
        try:
            name, process, params = entry["name"], entry["process"], entry["params"]
            if not isinstance(name, str) or not isinstance(process, str) or not isinstance(params, dict):
                raise CornerError(f"{path}: corner {name!r} has a garbled name, process or params")
            if name in found:
                raise CornerError(f"{path}: corner {name} appears twice")
            found[name] = Corner(process, _number(name, "vdd", entry["vdd"]), _number(name, "temp", entry["temp"]),
                                 *(_number(name, key, params[key]) for key in SCALES))
        except (KeyError, TypeError) as error:
            raise CornerError(f"{path}: a corner lacks {error}") from None
    missing = [name for name in LOCKED if name not in found]
    if missing:
        raise CornerError(f"{path}: no corner {', '.join(missing)}")
    return found


def hand(name, path=LIMITS):
    """Process, supply, temperature and scales of a hand-run corner, locked or crossed."""
    corners = locked(path)
    if name in corners:
        return corners[name]
    if name not in CROSSINGS:
        raise CornerError(f"no corner {name}; the hand-run corners are {', '.join([*corners, *CROSSINGS])}")
    base, donor, names = CROSSINGS[name]
    return corners[base]._replace(**{key: getattr(corners[donor], key) for key in names})
