"""CPU seconds of a CI run by bench, corner and budget line, read from the run-time files of the runs."""

import dataclasses
from pathlib import Path

from plux import corners, spice

# Each bench command runs under bench/timed.py, which adds this line to the run-time file of its run folder.
BENCH_LINE = "bench"
STEPS_BEFORE_DECKS = ("characterisation", "training")

BLOCK_BENCHES = ("channel", "delay_stage", "rx_input", "tap_weight", "slicer_offset", "sum_offset")
LOGIC_BENCHES = ("logic", "reset")

# BUDGET
# CPU seconds of a whole CI run on any machine, so that it ends inside 120 minutes on two cores
BUDGET = {
    "build, unit and model tests, lint, signoff itself": 300,
    "block benches": 1600,
    "characterisation (model bench, and that of canceller and lane)": 2000,
    "lane decks": 3000,
    "canceller decks": 1800,
    "logic bench and reset test": 200,
    "flow of the controllers": 800,
    "faults": 2200,
}
BUDGET_TOTAL = 11900
BUDGET_AIM = 10000


@dataclasses.dataclass(frozen=True)
class Run:
    fault: str  # name of the planted fault, or "" for the clean run
    bench: str
    corner: str
    cpu: float
    before_decks: float  # characterisation and training of a link bench, else 0


def bench_folders(root):
    """Run folders of every bench and corner under a signoff output folder: spec/BENCH/CORNER for the clean run
    and faults/NAME/run/spec/BENCH/CORNER for each planted fault."""
    root = Path(root)
    found = [("", path) for path in sorted(root.glob("spec/*/*")) if path.is_dir()]
    for fault in sorted(root.glob("faults/*")):
        if fault.name != "clean-spec":
            found += [(fault.name, path) for path in sorted(fault.glob("run/spec/*/*")) if path.is_dir()]
    return found


def read_runs(root):
    """Every bench run under a signoff output folder. A run folder without its bench line, or a garbled one,
    raises ValueError, because its CPU time would be missing from the total."""
    runs = []
    for fault, folder in bench_folders(root):
        path = folder / spice.TIMES
        if not path.is_file():
            raise ValueError(f"{folder}: no {spice.TIMES}, so the bench did not run under bench/timed.py")
        times = spice.read_times(folder)
        if BENCH_LINE not in times:
            raise ValueError(f"{path}: no '{BENCH_LINE}' line")
        before = sum(times[step][1] for step in STEPS_BEFORE_DECKS if step in times)
        runs.append(Run(fault, folder.parent.name, folder.name, times[BENCH_LINE][1], before))
    if not runs:
        raise ValueError(f"{root}: no bench run folders")
    return runs


def budget_line(run):
    if run.fault:
        return "faults"
    if run.bench in BLOCK_BENCHES:
        return "block benches"
    if run.bench in LOGIC_BENCHES:
        return "logic bench and reset test"
    if run.bench == "flow":
        return "flow of the controllers"
    if run.bench == "model":
        return "characterisation (model bench, and that of canceller and lane)"
    if run.bench in ("lane", "canceller"):
        return f"{run.bench} decks"
    return "other benches"


def budget_table(runs, whole=None):
    """CPU seconds of each budget line. whole is the CPU time of the whole test command; what the benches do not
    account for is booked to building, tests, lint and signoff's own work."""
    lines = {name: 0.0 for name in BUDGET}
    for run in runs:
        line = budget_line(run)
        lines.setdefault(line, 0.0)
        if run.bench in ("lane", "canceller") and not run.fault:
            lines["characterisation (model bench, and that of canceller and lane)"] += run.before_decks
            lines[line] += run.cpu - run.before_decks
        else:
            lines[line] += run.cpu
    if whole is not None:
        rest = whole - sum(run.cpu for run in runs)
        if rest < 0:
            raise ValueError(f"the benches took {sum(run.cpu for run in runs):.0f} CPU s, more than the whole "
                             f"test command's {whole:.0f}")
        lines["build, unit and model tests, lint, signoff itself"] = rest
    return lines


def corner_table(runs):
    """{(fault, bench): {corner: CPU s}} in the order found."""
    table = {}
    for run in runs:
        table.setdefault((run.fault, run.bench), {})[run.corner] = run.cpu
    return table


def report(runs, whole=None):
    """The CPU table as text: each bench at each corner, then the budget lines and the total."""
    known = list(corners.locked())
    found = sorted({run.corner for run in runs},
                   key=lambda corner: (known.index(corner) if corner in known else len(known), corner))
    widths = {corner: max(8, len(corner)) + 2 for corner in found}
    lines = ["CPU seconds by bench and corner, from the run-time files of the runs",
             f"{'bench':<28}" + "".join(f"{corner:>{widths[corner]}}" for corner in found) + f"{'all':>10}"]
    for (fault, bench), by_corner in corner_table(runs).items():
        label = f"{bench} ({fault})" if fault else bench
        cells = "".join(f"{by_corner[c]:>{widths[c]}.0f}" if c in by_corner else " " * widths[c] for c in found)
        lines.append(f"{label:<28}{cells}{sum(by_corner.values()):>10.0f}")
    lines += ["", f"{'budget line':<66}{'CPU s':>8}{'budget':>8}"]
    table = budget_table(runs, whole)
    for name, cpu in table.items():
        allowed = BUDGET.get(name)
        lines.append(f"{name:<66}{cpu:>8.0f}{allowed if allowed is not None else '':>8}")
    total = sum(table.values())
    lines.append(f"{'total' + ('' if whole is not None else ', benches only'):<66}{total:>8.0f}{BUDGET_TOTAL:>8}")
    lines.append(f"aim {BUDGET_AIM} CPU s")
    return "\n".join(lines) + "\n"
