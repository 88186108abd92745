"""Seeded threshold mismatch of the transistor cells."""

import math
import re

SIGMA_FIN = 0.010  # V, threshold sigma of a single fin
DEVICE = re.compile(r"^(N\w+\s[^$\n]*?nfin=(\d+))", re.M | re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\w+).*?^\.ends\b[^\n]*", re.M | re.S | re.I)


def subcircuits(netlist_text):
    """Every subcircuit of a netlist, keyed by its lowercase name."""
    return {match.group(1).lower(): match.group(0) for match in SUBCKT.finditer(netlist_text)}


def with_mismatch(body, name, draw, sigma_fin=SIGMA_FIN):
    """A renamed copy of one subcircuit whose every device carries its own delvtrand draw of sigma_fin/sqrt(nfin).

    A device without a fin count is refused with ValueError, because its mismatch could not be sized.
    """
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
