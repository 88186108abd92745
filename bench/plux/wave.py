"""Waveforms written by ngspice's wrdata (with wr_singlescale and wr_vecnames)."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read(path, names):
    """Columns of a wrdata file as numpy arrays, keyed 'time' and by the names asked for."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty waveform file")
    heads = [head.lower() for head in lines[0].split()]
    if not heads or heads[0] != "time":
        raise WaveError(f"{path}: first line is not a header starting with time")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: garbled line ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(heads):
        raise WaveError(f"{path}: {len(heads)} columns named, rows do not match")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: value that is not a number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")

    wanted = {}
    for name in ["time", *names]:
        key = name.lower()
        if key not in heads:
            raise WaveError(f"{path}: no column {name}")
        wanted[name] = table[:, heads.index(key)]
    return wanted
