from pathlib import Path

import numpy as np

from plux import lane_deck, lane_measure, parts, spice, wave
from plux.txdrive import UI


def folded(folder, figures):
    """Summing-node differential over the compared window, folded over 2 UI with the samples at 0.5 and 1.5 UI."""
    data = wave.read(Path(folder) / "lane.dat", ["v(sump)", "v(sumn)"])
    time, diff = data["time"], data["v(sump)"] - data["v(sumn)"]
    instants = figures["instants"]
    grid = np.arange(instants[0] - UI / 2, instants[-1] + UI / 2, 1e-12)
    values = np.interp(grid, time, diff)
    phase = ((grid - instants[0] + UI / 2) % (2 * UI)) / UI
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    samples = np.interp(instants, time, diff)
    sample_phase = ((instants - instants[0] + UI / 2) % (2 * UI)) / UI
    return np.split(phase, breaks), np.split(1e3 * values, breaks), sample_phase, 1e3 * samples


def runs(folder, codes, replot=False):
    """(name, figures, run information, folded eye) of the lane with the taps off and on, run afresh or, with
    replot, measured from the runs already in the folder."""
    for name, taps_on in (("taps off", False), ("taps on", True)):
        run_folder = folder / name.replace(" ", "_")
        run_folder.mkdir(parents=True, exist_ok=True)
        if replot:
            _, info = lane_deck.deck(run_folder, codes, taps_on=taps_on, leaf_cells=parts.LEAF_CELLS)
            figures = lane_measure.measure(run_folder, info, spice.corner_params()["vdd"])
        else:
            figures, info = lane_deck.run(run_folder, codes, taps_on=taps_on)
        yield name, figures, info, folded(run_folder, figures)
