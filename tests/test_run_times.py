import sys
import time

import pytest

from conftest import install_ngspice
from plux import spice


def python(code):
    return [sys.executable, "-c", code]


# TIMED COMMANDS

def test_sleeping_child_takes_wall_time_but_little_cpu(tmp_path):
    code, out, err, wall, cpu = spice.timed(python("import time; time.sleep(0.4); print('x = 1')"), tmp_path)
    assert code == 0 and out == "x = 1\n" and err == ""
    assert 0.4 <= wall < 2.0
    assert cpu < 0.3


def test_busy_child_takes_cpu_time(tmp_path):
    burn = "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end: pass\n"
    code, _, _, wall, cpu = spice.timed(python(burn), tmp_path)
    assert code == 0
    assert 0.45 <= cpu <= wall + 0.05


def test_exit_code_and_stderr_pass_through(tmp_path):
    code, out, err, _, _ = spice.timed(python("import sys; print('late', file=sys.stderr); sys.exit(3)"), tmp_path)
    assert (code, out, err) == (3, "", "late\n")
    assert list(tmp_path.iterdir()) == []


def test_missing_command_fails_and_leaves_no_scratch_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.timed([str(tmp_path / "no_such_simulator")], tmp_path)
    assert list(tmp_path.iterdir()) == []


# RUN-TIME FILE

def test_times_round_trip_in_order_of_writing(tmp_path):
    spice.record_time(tmp_path, "pulse0", 42.5, 40.25)
    spice.record_time(tmp_path, "timing", 3.0, 12.0)
    assert spice.read_times(tmp_path) == {"pulse0": (42.5, 40.25), "timing": (3.0, 12.0)}
    assert list(spice.read_times(tmp_path)) == ["pulse0", "timing"]


@pytest.mark.parametrize("wall, cpu", [(-1.0, 2.0), (1.0, float("nan")), (float("inf"), 1.0)])
def test_impossible_time_is_refused(tmp_path, wall, cpu):
    with pytest.raises(ValueError):
        spice.record_time(tmp_path, "deck", wall, cpu)


def test_garbled_and_missing_time_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_times(tmp_path)
    (tmp_path / spice.TIMES).write_text("pulse0 42.5\n")
    with pytest.raises(ValueError):
        spice.read_times(tmp_path)
    (tmp_path / spice.TIMES).write_text("pulse0 fast 1.0\n")
    with pytest.raises(ValueError):
        spice.read_times(tmp_path)


def test_step_records_its_wall_time(tmp_path):
    with spice.timed_step(tmp_path, "training"):
        time.sleep(0.3)
    wall, cpu = spice.read_times(tmp_path)["training"]
    assert 0.3 <= wall < 2.0 and cpu < 0.25


# DECK RUNS

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints what its deck's first line asks for."""
    return install_ngspice(tmp_path, monkeypatch,
                           "import sys\nline = open(sys.argv[-1]).readline()[1:].strip()\n"
                           "message, code = line.split('|')\nprint(message.replace(';', chr(10)))\nsys.exit(int(code))\n")


def test_deck_run_records_its_time_and_log(fake_ngspice):
    text = spice.run("*gain = 2.5|0\n.end\n", fake_ngspice, "deck", expect=["gain"])
    assert "gain = 2.5" in text
    assert (fake_ngspice / "deck.log").read_text() == text
    assert list(spice.read_times(fake_ngspice)) == ["deck"]
