import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))


def install_ngspice(tmp_path, monkeypatch, body):
    """A stand-in ngspice on PATH whose Python body reads the deck named last on its command line; returns an
    empty run folder."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\n{body}")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    work = tmp_path / "run"
    work.mkdir()
    return work
