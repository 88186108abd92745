"""Seeded threshold mismatch of the transistor cells."""

import math
import re

SIGMA_FIN = 0.010  # V, threshold sigma of a single fin
DEVICE = re.compile(r"^(N\w+\s[^$\n]*?nfin=(\d+))", re.M | re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\w+).*?^\.ends\b[^\n]*", re.M | re.S | re.I)


def subcircuits(netlist_text):
    """Every subcircuit of a netlist, keyed by its lowercase name."""
    return {match.group(1).lower(): match.group(0) for match in SUBCKT.finditer(netlist_text)}


PARAMETER_FINS = re.compile(r"\bnfin=\{(\w+)\}", re.I)


def _assignments(words, where):
    values = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise ValueError(f"{where}: {word!r} is not name=value")
        values[key.lower()] = value
    return values


def fixed_fins(body, params=""):
    """One subcircuit with each fin count given by a parameter (nfin={name}) written as a number: the instance's
    value from params (name=value words) where it sets one, else the subcircuit's default. An unknown name or a
    count that is not a positive integer raises ValueError, because the device's mismatch could not be sized."""
    first, sep, rest = body.partition("\n")
    header = first.split()
    # ngspice takes the defaults with or without the word params: before them
    defaults = _assignments([word for word in header[2:] if "=" in word], header[1])
    values = {**defaults, **_assignments(params.split(), header[1])}

    def number(match):
        name = match.group(1).lower()
        if name not in values:
            raise ValueError(f"{header[1]}: fin count {{{match.group(1)}}} has no value")
        value = values[name]
        if not value.isdigit() or int(value) < 1:
            raise ValueError(f"{header[1]}: fin count {match.group(1)}={value} is not a positive integer")
        return f"nfin={int(value)}"

    return first + sep + PARAMETER_FINS.sub(number, rest)


def with_mismatch(body, name, draw, sigma_fin=SIGMA_FIN, params=""):
    """A renamed copy of one subcircuit whose every device carries its own delvtrand draw of sigma_fin/sqrt(nfin).

    Fin counts set by a parameter take the instance's value from params, or the default (fixed_fins). A device
    without a fin count is refused with ValueError, because its mismatch could not be sized.
    """
    body = fixed_fins(body, params)
    def shift(match):
        sigma = sigma_fin / math.sqrt(int(match.group(2)))
        return f"{match.group(1)} delvtrand={draw.gauss(0.0, sigma):.6e}"

    first, rest = body.split("\n", 1)
    words = first.split()
    words[1] = name
    rest = re.sub(r"^\.ends\b.*$", f".ends {name}", rest, flags=re.M | re.I)
    devices = len(re.findall(r"^N\w+\s", rest, re.M | re.I))
    drawn, count = DEVICE.subn(shift, rest)
    if count == 0 or count != devices:
        raise ValueError(f"{name}: {count} of {devices} devices have an nfin to size their mismatch")
    return " ".join(words) + "\n" + drawn
