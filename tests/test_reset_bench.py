import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "bench" / "reset" / "run.sh"
CASES = Path(__file__).resolve().parent / "cases"
OUTPUT_BITS = 180

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def run_reset(tmp_path, *args, rtl=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    if rtl is not None:
        env["PLUX_RTL"] = str(rtl)
    return subprocess.run(["sh", str(RUNNER), *args], env=env, capture_output=True, text=True)


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


# KNOWN ANSWERS
def test_reset_clean_design(tmp_path):
    result = run_reset(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0, "checked_outputs": OUTPUT_BITS}


@pytest.mark.parametrize("forced", [1, 5])
def test_reset_counts_forced_unknowns(tmp_path, forced):
    result = run_reset(tmp_path, f"+force_unknown={forced}")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == forced


# BROKEN INPUTS
def test_reset_missing_module_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "rx_lms.sv").unlink()
    result = run_reset(tmp_path, rtl=rtl)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_reset_garbled_module_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    shutil.copy(CASES / "reset_garbled_tx_ctrl.sv", rtl / "tx_ctrl.sv")
    result = run_reset(tmp_path, rtl=rtl)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
