import subprocess
import sys
from pathlib import Path

import pytest

from plux import cpu, spice

BENCH = Path(__file__).resolve().parents[1] / "bench"


def timed(folder, *command):
    return subprocess.run([sys.executable, str(BENCH / "timed.py"), "--folder", str(folder), "--", *command],
                          capture_output=True, text=True)


def write(folder, lines):
    folder.mkdir(parents=True)
    (folder / spice.TIMES).write_text("".join(f"{name} {wall} {cpu_s}\n" for name, wall, cpu_s in lines))


# TIMED COMMAND

def test_timed_command_books_its_children_and_passes_output_through(tmp_path):
    burn = ("import subprocess, sys\n"
            "subprocess.run([sys.executable, '-c', 'import time\\nend = time.process_time() + 0.5\\n"
            "while time.process_time() < end: pass'])\nprint('gain = 2')\n")
    done = timed(tmp_path, sys.executable, "-c", burn)
    assert done.returncode == 0 and done.stdout == "gain = 2\n"
    wall, cpu_s = spice.read_times(tmp_path)[cpu.BENCH_LINE]
    assert 0.45 <= cpu_s <= wall + 0.05


def test_timed_command_keeps_exit_code_and_records_a_failure(tmp_path):
    done = timed(tmp_path, sys.executable, "-c", "import sys; sys.exit(3)")
    assert done.returncode == 3
    assert cpu.BENCH_LINE in spice.read_times(tmp_path)


def test_timed_command_killed_by_a_signal_fails(tmp_path):
    done = timed(tmp_path, sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGKILL)")
    assert done.returncode == 128 + 9


def test_timed_command_that_does_not_exist_fails(tmp_path):
    done = timed(tmp_path, str(tmp_path / "no_such_bench"))
    assert done.returncode == 127 and not (tmp_path / spice.TIMES).exists()


# CPU TABLE

@pytest.fixture
def run_tree(tmp_path):
    write(tmp_path / "spec/lane/tt", [("characterisation", 300, 400.0), ("training", 3, 5.0), ("lane_deck", 600, 590),
                                      ("bench", 900, 1000.0)])
    write(tmp_path / "spec/lane/ss_hot", [("characterisation", 300, 350.0), ("bench", 900, 1200.0)])
    write(tmp_path / "spec/model/tt", [("characterisation", 300, 380.0), ("bench", 310, 390.0)])
    write(tmp_path / "spec/delay_stage/ss_hot", [("bench", 60, 50.0)])
    write(tmp_path / "spec/reset/tt", [("bench", 2, 2.0)])
    write(tmp_path / "faults/lms_update_sign/run/spec/logic/tt", [("bench", 30, 30.0)])
    write(tmp_path / "faults/clean-spec/run/spec/lane/tt", [("bench", 9, 9999.0)])
    # a deck folder below a bench folder holds no bench line of its own
    write(tmp_path / "spec/lane/tt/lane", [("lane", 600, 590.0)])
    return tmp_path


def test_runs_are_read_by_bench_corner_and_fault(run_tree):
    runs = {(run.fault, run.bench, run.corner): run for run in cpu.read_runs(run_tree)}
    assert set(runs) == {("", "lane", "tt"), ("", "lane", "ss_hot"), ("", "model", "tt"),
                         ("", "delay_stage", "ss_hot"), ("", "reset", "tt"), ("lms_update_sign", "logic", "tt")}
    assert runs[("", "lane", "tt")].cpu == 1000.0 and runs[("", "lane", "tt")].before_decks == 405.0
    assert runs[("", "lane", "ss_hot")].before_decks == 350.0


def test_budget_lines_split_the_link_benches(run_tree):
    lines = cpu.budget_table(cpu.read_runs(run_tree), whole=3000.0)
    assert lines["lane decks"] == pytest.approx((1000 - 405) + (1200 - 350))
    assert lines["characterisation (model bench, and that of canceller and lane)"] == pytest.approx(390 + 405 + 350)
    assert lines["block benches"] == 50.0
    assert lines["logic bench and reset test"] == 2.0
    assert lines["faults"] == 30.0
    assert lines["build, unit and model tests, lint, signoff itself"] == pytest.approx(3000 - 2672)
    assert sum(lines.values()) == pytest.approx(3000.0)


def test_report_prints_each_corner_and_the_total(run_tree):
    text = cpu.report(cpu.read_runs(run_tree), whole=3000.0)
    lane = next(line for line in text.splitlines() if line.startswith("lane "))
    assert lane.split()[1:] == ["1000", "1200", "2200"]
    assert "logic (lms_update_sign)" in text
    assert text.splitlines()[-2].split()[-2:] == ["3000", str(cpu.BUDGET_TOTAL)]


def test_whole_command_shorter_than_its_benches_is_refused(run_tree):
    with pytest.raises(ValueError):
        cpu.budget_table(cpu.read_runs(run_tree), whole=100.0)


def test_bench_without_its_line_or_file_fails(run_tree):
    (run_tree / "spec/delay_stage/ss_hot" / spice.TIMES).write_text("delay_stage 1 1\n")
    with pytest.raises(ValueError, match="no 'bench' line"):
        cpu.read_runs(run_tree)
    (run_tree / "spec/delay_stage/ss_hot" / spice.TIMES).unlink()
    with pytest.raises(ValueError, match="no run_times"):
        cpu.read_runs(run_tree)


def test_garbled_line_and_empty_run_fail(run_tree, tmp_path):
    (run_tree / "spec/reset/tt" / spice.TIMES).write_text("bench two 2\n")
    with pytest.raises(ValueError):
        cpu.read_runs(run_tree)
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(ValueError, match="no bench run folders"):
        cpu.read_runs(empty)


def test_table_script_fails_without_the_whole_command_line(run_tree, tmp_path):
    whole = tmp_path / "ci"
    write(whole, [("unit", 20, 19.0)])
    script = [sys.executable, str(BENCH / "cpu_table.py"), str(run_tree), "--whole", str(whole)]
    done = subprocess.run(script, capture_output=True, text=True)
    assert done.returncode == 1 and "make_test" in done.stderr
    (whole / spice.TIMES).write_text("make_test 3100 3000\n")
    done = subprocess.run(script, capture_output=True, text=True)
    assert done.returncode == 0 and "lane decks" in done.stdout
