"""Input common modes of the canceller's first stages and taps, from the receiver's own operating point."""

import math

from plux import spice

CELLS = ["pad_esd", "rx_term", "rx_vref", "rx_input", "dl_stage"]

# The quiet line settles halfway between its two levels, which puts the pad at 0.75 VDD.
LINE_LEVEL = 0.5
NODES = {"front": ("outp", "outn"), "stage": ("s1p", "s1n"), "second": ("s2p", "s2n")}


def deck(folder):
    """rx_input behind its pad and termination, driving two delay stages as in a neighbour's delay line."""
    printed = " ".join(f"v({node})" for pair in NODES.values() for node in pair)
    return (f"* receiver common modes\n.include {spice.header(folder)}\n.include {spice.netlist(folder, CELLS)}\n\n"
            "* SUPPLY AND LINE\nVsupply vdd 0 {vdd}\n"
            f"Vline line 0 {{{LINE_LEVEL}*vdd}}\nRline line pad 50\n\n"
            "* RECEIVER\nXpad pad 0 pad_esd\nXterm pad tap vdd rx_term\nXvref vref vdd 0 rx_vref\n"
            "Xrx tap vref outp outn vdd 0 rx_input\n"
            "Xd1 outp outn s1p s1n vdd 0 dl_stage cfin=62\nXd2 s1p s1n s2p s2n vdd 0 dl_stage\n\n"
            "* The gate capacitors of dl_stage carry no current, so their internal nodes need the shunt.\n"
            f".option rshunt={spice.SHUNT_OHMS:.0e}\n"
            f".control\nop\nprint {printed}\n.endc\n.end\n")


def commons(log):
    """Common mode of each node pair from the printed operating point, refused when one is missing."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("v("):
            try:
                values[words[0][2:-1]] = float(words[2])
            except ValueError:
                raise spice.SimulationError(f"garbled operating point line: {line.strip()}") from None
    found = {}
    for name, (plus, minus) in NODES.items():
        if plus not in values or minus not in values:
            raise spice.SimulationError(f"no operating point of {plus} and {minus} in the log")
        if not (math.isfinite(values[plus]) and math.isfinite(values[minus])):
            raise spice.SimulationError(f"{plus} or {minus} is not a number")
        found[name] = (values[plus] + values[minus]) / 2
    return found


def measure(folder):
    """Common modes at rx_input's outputs (front), behind one stage (stage) and behind two (second)."""
    return commons(spice.run(deck(folder), folder, "front_cm"))
