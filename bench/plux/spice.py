"""ngspice runs for the Plux benches: header, cell netlist, batch run and log checks."""

import contextlib
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

from plux import corners

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname|"
    r"unknown subckt|Could not find include file",
    re.M,
)


class SimulationError(RuntimeError):
    pass


def run_folder():
    """The folder a bench works in: $SIGNOFF_DIR under signoff, else build/hand/<bench>."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "hand"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_params():
    """Supply and scale parameters of the corner in force, as floats."""
    if "SIGNOFF_HEADER" in os.environ:
        return {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "res_scale": float(os.environ["SIGNOFF_RES_SCALE"]),
            "cap_scale": float(os.environ["SIGNOFF_CAP_SCALE"]),
            "wire_scale": float(os.environ["SIGNOFF_WIRE_SCALE"]),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
        }
    name = os.environ.get("PLUX_CORNER", "tt")
    _, vdd, temp, res, cap, wire = corners.hand(name)
    return {"vdd": vdd, "temp": temp, "res_scale": res, "cap_scale": cap, "wire_scale": wire, "corner": name}


def header(folder):
    """Path of the corner header: signoff's own, or one written for a hand run (PLUX_CORNER, default tt)."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"])
    name = os.environ.get("PLUX_CORNER", "tt")
    process, vdd, temp, res, cap, wire = corners.hand(name)
    pdk = os.environ["PDK_ROOT"]
    path = folder / "header.spice"
    path.write_text(
        f"* {name}, hand run\n"
        f".include {pdk}/asap7/models/ngspice/7nm_{process.upper()}.pm\n"
        f".option seed=1\n.temp {temp}\n.param vdd={vdd}\n"
        f".param res_scale={res}\n.param cap_scale={cap}\n.param wire_scale={wire}\n"
    )
    return path


def netlist(folder, cells):
    """Path of the leaf-cell netlist: signoff's own, or the listed cells/*.sp for a hand run."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    path = folder / "cells.spice"
    path.write_text("".join((CELLS / f"{cell}.sp").read_text() + "\n" for cell in cells))
    return path


def environment():
    """ngspice's start-up file: signoff's where it set one, else one that loads the kit's BSIM-CMG."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        folder = ROOT / "build" / "spiceinit"
        folder.mkdir(parents=True, exist_ok=True)
        text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
        # Parallel runs share this file, so it is replaced whole and never left half written.
        path = folder / ".spiceinit"
        if not path.is_file() or path.read_text() != text:
            scratch = folder / f".spiceinit.{os.getpid()}"
            scratch.write_text(text)
            os.replace(scratch, path)
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


# RUN TIMES
# Every deck and bench step adds a line "name wall_s cpu_s" to this file in its folder. It is never printed,
# because signoff judges every "name = number" line of a bench's output.
TIMES = "run_times.txt"
_TIMES_LOCK = threading.Lock()


def record_time(folder, name, wall, cpu):
    if not (math.isfinite(wall) and math.isfinite(cpu) and wall >= 0 and cpu >= 0):
        raise ValueError(f"{name}: run time {wall} s wall, {cpu} s CPU")
    with _TIMES_LOCK, open(Path(folder) / TIMES, "a") as stream:
        stream.write(f"{name} {wall:.2f} {cpu:.2f}\n")


def cpu_seconds():
    """User and system time of this process and of its children that have ended."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


@contextlib.contextmanager
def timed_step(folder, name):
    """Record the wall and CPU time of a bench step. Steps must not overlap, because the CPU time is the
    process's own."""
    wall, cpu = time.monotonic(), cpu_seconds()
    yield
    record_time(folder, name, time.monotonic() - wall, cpu_seconds() - cpu)


def read_times(folder):
    """{name: (wall_s, cpu_s)} from a folder's run-time file; a garbled line raises ValueError."""
    times = {}
    for line in (Path(folder) / TIMES).read_text().splitlines():
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"run-time line {line!r}")
        times[words[0]] = (float(words[1]), float(words[2]))
    return times


def timed(argv, folder, env=None):
    """Run a command in a folder and return its exit code, output, stderr, wall time and CPU time (user and
    system, the command's own children included)."""
    folder = Path(folder)
    paths = [folder / f".{stream}.{threading.get_ident()}" for stream in ("out", "err")]
    try:
        with open(paths[0], "w+") as out, open(paths[1], "w+") as err:
            start = time.monotonic()
            process = subprocess.Popen(argv, cwd=folder, env=env, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            wall = time.monotonic() - start
            process.returncode = os.waitstatus_to_exitcode(status)
            out.seek(0)
            err.seek(0)
            stdout, stderr = out.read(), err.read()
    finally:
        for path in paths:
            path.unlink(missing_ok=True)
    return process.returncode, stdout, stderr, wall, usage.ru_utime + usage.ru_stime


# OPERATING POINT
# Every deck starts the same way, and the deck itself never sets optran. Attempts in order:
#   dc    one run: Newton from the deck's own start values, gmin stepping unless the deck's start skips it,
#         source stepping, and last a supply ramp (ngspice's transient operating point) in the same run
#   held  only for a deck that names further holds: the dc run again with those .ic lines added. A hold that one
#         deck's DC search needs can make another's fail, so it is tried only where the first search fails.
#   gmin  only for a start that skips gmin stepping: the same run again with gmin stepping
#   ramp  a fresh run straight into the supply ramp, with every node at zero
#   fine  only for a start whose ramp steps above 2 ps: the fresh ramp again at 2 ps. At 0 C the first 5 ps step
#         of a lane-sized deck can meet a singular matrix at the thermal node of a switch that carries no current.
# The next attempt runs only when ngspice reports that the operating point could not be simulated. A failed DC
# search can leave NaN node voltages behind it, and the ramp in the same run then starts from them, so the last
# attempt starts afresh. The ramp ignores a deck's .ic lines, which act only in the DC search. Failed attempts keep
# their deck and log as NAME_dc, NAME_held, NAME_gmin and NAME_ramp. A deck with no operating point after the last
# attempt raises SimulationError.
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|initial timepoint", re.I)
RAMP_STARTED = re.compile(r"^Note: Transient op finished successfully", re.M)

# A shunt this large on every node keeps the matrix regular where nothing holds a node while the clocks stand
# still, and draws under 1 pA a node.
SHUNT_OHMS = 1e12
FINE_STEP = 2e-12


@dataclasses.dataclass(frozen=True)
class Start:
    """Supply ramp of a deck (time step, rest until, rise time) and whether its DC search tries gmin stepping.

    The rest is set by the deck's slowest bias node.
    """
    rest: float = 30e-9
    step: float = 1e-12
    rise: float = 500e-12
    gmin: bool = True

    def __post_init__(self):
        if not (0 < self.step < self.rise < self.rest):
            raise ValueError(f"ramp step {self.step:g}, rise {self.rise:g} and rest {self.rest:g} s are not in "
                             "rising order")

    def attempts(self):
        """(name, optran command) of every attempt, in order."""
        ramp = f"{self.step:.3g} {self.rest:.3g} {self.rise:.3g}"
        found = [("dc", f"optran 1 {int(self.gmin)} 1 {ramp}")]
        if not self.gmin:
            found.append(("gmin", f"optran 1 1 1 {ramp}"))
        found.append(("ramp", f"optran 0 0 0 {ramp}"))
        if self.step > FINE_STEP:
            found.append(("fine", f"optran 0 0 0 {FINE_STEP:.3g} {self.rest:.3g} {self.rise:.3g}"))
        return found


START = Start()


def with_start(deck_text, command):
    """The deck with an optran command at the head of its control block, or in a control block of its own placed
    before the closing .end."""
    if re.search(r"^\s*optran\b", deck_text, re.M | re.I):
        raise ValueError("deck sets optran itself")
    # optran overrides these options, so a deck that sets them would only mislead its reader
    if re.search(r"^\s*\.?options?\b.*\b(gminsteps|srcsteps|noopiter)\b", deck_text, re.M | re.I):
        raise ValueError("deck sets gmin stepping, source stepping or opiter itself")
    if not re.search(r"^\.end\s*\Z", deck_text, re.M | re.I):
        raise ValueError("deck does not close with .end")
    controls = len(re.findall(r"^\.control\b", deck_text, re.M | re.I))
    if controls > 1:
        raise ValueError("deck has more than one control block")
    if controls == 1:
        return re.sub(r"^(\.control\b.*\n)", rf"\g<1>{command}\n", deck_text, count=1, flags=re.M | re.I)
    return re.sub(r"^\.end\s*\Z", f".control\n{command}\n.endc\n.end\n", deck_text, flags=re.M | re.I)


def batch(deck_text, folder, name):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    code, stdout, stderr, wall, cpu = timed(["ngspice", "-b", deck.name], folder, environment())
    record_time(folder, name, wall, cpu)
    text = stdout + stderr
    (folder / f"{name}.log").write_text(text)
    return code, text


def with_holds(deck_text, holds):
    """The deck with further .ic lines placed before its control block, or before .end where it has none."""
    if not re.fullmatch(r"(\.ic( v\([\w.#]+\)=[-+0-9.eE]+)+\n)+", holds):
        raise ValueError(f"holds {holds!r} are not .ic lines")
    place = re.search(r"^\.control\b|^\.end\s*\Z", deck_text, re.M | re.I)
    if not place:
        raise ValueError("deck does not close with .end")
    return deck_text[:place.start()] + holds + deck_text[place.start():]


def run(deck_text, folder, name, expect=(), start=START, holds=""):
    """Run one deck in batch mode from its operating point and return its log. Errors, an aborted run, an
    operating point not found or a missing measure raise. holds are .ic lines for a second DC search."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    attempts = [(attempt, deck_text, command) for attempt, command in start.attempts()]
    if holds:
        attempts.insert(1, ("held", with_holds(deck_text, holds), attempts[0][2]))
    for attempt, _, _ in attempts[:-1]:
        for suffix in (".sp", ".log"):
            (folder / f"{name}_{attempt}{suffix}").unlink(missing_ok=True)
    for attempt, variant, command in attempts:
        code, text = batch(with_start(variant, command), folder, name)
        failed = code != 0 and OPERATING_POINT_FAILED.search(text)
        if not failed or attempt == attempts[-1][0]:
            break
        deck.replace(folder / f"{name}_{attempt}.sp")
        log.replace(folder / f"{name}_{attempt}.log")
    bad = [m.group(0).strip() for m in ERROR.finditer(text)]
    if failed:
        raise SimulationError(f"{deck}: no operating point after the {', '.join(a for a, _, _ in attempts)} attempts: "
                              f"{'; '.join(bad[:3])}; see {log}")
    if attempt != "dc" or RAMP_STARTED.search(text):
        ramp = ", from the supply ramp" if RAMP_STARTED.search(text) else ""
        print(f"note: {name} found its operating point at the {attempt} attempt{ramp}", file=sys.stderr)
    if code != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed ({code}): {'; '.join(bad[:3])}; see {log}")
    values = measures(text)
    missing = [key for key in expect if key not in values]
    if missing:
        raise SimulationError(f"{deck}: no value for {', '.join(missing)}; see {log}")
    return text


MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", re.M)
FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", re.M | re.I)


def measures(text):
    """Every 'name = number' of a log; a measure that ngspice reports as failed is left out."""
    failed = {name.lower() for name in FAILED.findall(text)}
    return {name.lower(): float(value) for name, value in MEASURE.findall(text) if name.lower() not in failed}


def initial_solution(log):
    """Node voltages of the transient's initial solution in an ngspice log, branch currents left out."""
    lines = [line.strip() for line in log.splitlines()]
    try:
        start = lines.index("Initial Transient Solution")
        table = next(n for n in range(start, len(lines)) if lines[n].split() == ["----", "-------"]) + 1
    except (ValueError, StopIteration) as error:
        raise SimulationError("no initial transient solution in the log") from error
    found = {}
    for line in lines[table:]:
        words = line.split()
        if len(words) != 2:
            break
        if "#" not in words[0]:
            found[words[0]] = float(words[1])
    if not found or not all(math.isfinite(v) for v in found.values()):
        raise SimulationError("initial transient solution empty or not finite")
    return found
