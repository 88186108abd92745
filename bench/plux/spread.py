import copy
import statistics
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from plux import crosstalk as study
from plux import model_file, training
from plux.codes import TAP_NAMES, read_codes

SEEDS = range(1, 9)
UPPER_CODES = range(32, 64)  # codes whose sample time follows the coarse delay entry
WORKERS = 2
PHASES = 4


# PERTURBATIONS

def shift_upper(params, shift_ps):
    moved = copy.deepcopy(params)
    for code in UPPER_CODES:
        moved["sample_ps"][code] += shift_ps
    return moved


def scale_peak(params, name, factor):
    """The response with its largest sample scaled by factor."""
    moved = copy.deepcopy(params)
    response = moved["response"][name]
    top = int(np.argmax(np.abs(response)))
    response[top] *= factor
    return moved


def perturbations(params):
    """Named parameter sets that differ from the characterised one by far less than its accuracy."""
    return [
        ("nominal", params),
        ("codes 32-63 +1 fs", shift_upper(params, 0.001)),
        ("codes 32-63 -1 fs", shift_upper(params, -0.001)),
        ("codes 32-63 +0.1 ps", shift_upper(params, 0.1)),
        ("codes 32-63 -0.1 ps", shift_upper(params, -0.1)),
        ("fext_a peak x(1+1e-4)", scale_peak(params, "fext_a", 1 + 1e-4)),
        ("tap_b2 peak x(1-1e-4)", scale_peak(params, "tap_b2", 1 - 1e-4)),
    ]


# TRAINING AND SCORE

def trained(folder, params, seed):
    """Tap codes and clock code that training on the model ends on."""
    folder = Path(folder)
    params_path, codes_path = folder / "model.params", folder / "codes.param"
    model_file.write(params_path, params)
    training.model("train", "--params", params_path, "--codes-out", codes_path, "--seed", seed)
    found = read_codes(codes_path)
    return [found[name] for name in TAP_NAMES], found["clock_delay"]


class Scorer:
    """Superposed window reduction of tap codes over the study's PRBS crosstalk."""

    def __init__(self, crosstalk, taps, table):
        self.crosstalk, self.taps, self.table = crosstalk, taps, table
        self.before = study.peak(crosstalk)

    @classmethod
    def of(cls, params):
        _, crosstalk, taps = study.crosstalk_basis(params)
        return cls(crosstalk, taps, [params[f"tap_weight {tap}"] for tap in range(6)])

    def __call__(self, codes):
        residue = self.crosstalk + self.taps @ study.coded(codes, self.table)
        return float(study.db(self.before, study.peak(residue)))


def quarter_codes(params):
    """The quarter UI in clock codes that the host writes, from the mean step of the delay table."""
    sample = params["sample_ps"]
    step = (sample[-1] - sample[0]) / (len(sample) - 1)
    if not step > 0:
        raise ValueError("the clock delay does not rise with its code")
    return min(max(int(np.floor(params["ui_ps"] / 4 / step + 0.5)), 1), 16)


def adapt_phases(params, clock_code, quarter, phases=PHASES, step=1, centred=False):
    """Sample times in ps of the phases that ADAPT steps through about clock_code.

    Phases start at -phases // 2 steps, or lie symmetric about clock_code when centred, half a step off it for an
    even count. A code beyond either end of the table moves by four quarters and samples one UI away, as in rx_lms.
    """
    times = []
    for index in range(phases):
        if centred:
            code = clock_code + (2 * index - (phases - 1)) * step * quarter // 2
        else:
            code = clock_code + (index - phases // 2) * step * quarter
        if code > 63:
            times.append(params["sample_ps"][code - 4 * quarter] + params["ui_ps"])
        elif code < 0:
            times.append(params["sample_ps"][code + 4 * quarter] - params["ui_ps"])
        else:
            times.append(params["sample_ps"][code])
    return times


def phase_sets():
    """(phases, step, centred) of ADAPT_CFG settings that span at most two UI, each layout of an even count once."""
    sets = []
    for phases in (2, 3, 4, 6, 8):
        for step in (1, 2, 3):
            if phases * step > 8:
                continue
            layouts = (False,) if phases % 2 else (False, True)
            sets.extend((phases, step, centred) for centred in layouts)
    return sets


def lms_optimum(params, instants, scorer):
    """The study's sign-sign LMS at the given phases of every bit, rounded to codes."""
    time, crosstalk, taps = study.crosstalk_basis(params)
    ui = params["ui_ps"]
    rows = np.unique(np.concatenate([study.sample_rows(time, instant, 1, 0, ui) for instant in instants]))
    codes = study.to_codes(study.sign_sign(crosstalk, taps, rows), scorer.table)
    return codes, scorer(codes)


def summary(scores):
    """Worst and median of a list of scores in dB. An empty list has no summary."""
    if not scores:
        raise ValueError("no score to summarise")
    return min(scores), statistics.median(scores)


def spread(params, seeds=SEEDS, workers=WORKERS):
    """Every (perturbation, seed) training with its codes, clock code and score."""
    scorer = Scorer.of(params)
    jobs = [(name, moved, seed) for name, moved in perturbations(params) for seed in seeds]

    def one(job):
        name, moved, seed = job
        with tempfile.TemporaryDirectory(prefix="spread_") as folder:
            codes, clock = trained(folder, moved, seed)
        return name, seed, codes, clock, scorer(codes)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return scorer, list(pool.map(one, jobs))


def code_span(rows):
    """Largest spread, over the taps, of each tap's code across the rows."""
    codes = np.array([row[2] for row in rows])
    return int(np.max(codes.max(axis=0) - codes.min(axis=0)))


def changed(rows):
    """Trainings on a changed copy whose codes differ from the nominal file's at the same seed."""
    nominal = {row[1]: row[2] for row in rows if row[0] == "nominal"}
    return sum(1 for row in rows if row[0] != "nominal" and row[2] != nominal[row[1]])


def phase_report(params, seeds):
    """LMS optimum, rounded, of every phase setting at each clock code that nominal training commits."""
    scorer = Scorer.of(params)

    def clock_of(seed):
        with tempfile.TemporaryDirectory(prefix="spread_") as folder:
            return trained(folder, params, seed)[1]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        clocks = sorted(set(pool.map(clock_of, seeds)))
    lines = [f"corner {params['corner']}: clock codes {clocks}, quarter {quarter_codes(params)} codes",
             "phases  step  layout   clock  rounded_db  codes"]
    for phases, step, centred in phase_sets():
        for clock in clocks:
            instants = adapt_phases(params, clock, quarter_codes(params), phases, step, centred)
            codes, score = lms_optimum(params, instants, scorer)
            layout = "centred" if centred else "present"
            lines.append(f"{phases:6d}  {step:4d}  {layout:7s}  {clock:5d}  {score:10.2f}  {codes}")
    return "\n".join(lines)


def report(params, seeds, verbose=False):
    """Printed lines of the trainings on one parameter file, each made as it is asked for."""
    scorer, rows = spread(params, seeds)
    worst, median = summary([row[4] for row in rows])
    clocks = sorted({row[3] for row in rows})
    clock = statistics.mode(row[3] for row in rows)
    distinct = sorted({tuple(row[2]) for row in rows})
    yield (f"corner {params['corner']}: {len(rows)} trainings, worst {worst:.2f} dB, median {median:.2f} dB, "
           f"code span {code_span(rows)}, changed copies {changed(rows)}, clock codes {clocks}")
    quarter = quarter_codes(params)
    for name, centred in (("ADAPT's phases", False), ("phases centred", True)):
        instants = adapt_phases(params, clock, quarter, centred=centred)
        optimum, optimum_db = lms_optimum(params, instants, scorer)
        yield f"  LMS optimum at clock code {clock}, {name}, rounded {optimum}: {optimum_db:.2f} dB"
    for codes in distinct:
        count = sum(tuple(row[2]) == codes for row in rows)
        yield f"  {list(codes)}: {count} trainings, {scorer(list(codes)):.2f} dB"
    if verbose:
        for name, seed, codes, clock, score in rows:
            yield f"  {name:24s} seed {seed}: {codes} clock {clock} {score:.2f} dB"
