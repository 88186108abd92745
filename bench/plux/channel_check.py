"""Channel pulse response predicted from S21 and compared with a transient run."""

from pathlib import Path

import numpy as np


def read_table(path, columns):
    """Rows of a wrdata file as a float array of the given column count. Missing or garbled files raise."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    table = np.array(rows)
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: first column is not increasing")
    return table


def load_s21(path):
    """Frequency and complex S21 from `wrdata file 2*v(far)` after an .ac run with a 1 V source."""
    table = read_table(path, 3)
    if table[0, 0] < 0:
        raise ValueError(f"{path}: negative frequency")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def load_wave(path):
    """Time and value from `wrdata file v(node)` after a .tran run."""
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]


def trapezoid(time, start, width, edge, amplitude=1.0):
    """Pulse of the given width at 50 %, with linear edges of `edge` from 10 to 90 %."""
    ramp = edge / 0.8
    rise = np.clip((time - start + ramp / 2) / ramp, 0, 1)
    fall = np.clip((time - start - width + ramp / 2) / ramp, 0, 1)
    return amplitude * (rise - fall)


def response(freq, s21, step, signal):
    """Signal sampled every `step` seconds passed through S21 by FFT, delay included.

    S21 is interpolated in magnitude and unwrapped phase onto the FFT grid. Without a DC point the lowest
    sample's magnitude stands in, with zero phase, because a passive network is real at DC. Above the
    last frequency S21 is taken as zero, so the grid must reach past the signal's bandwidth.
    """
    freq = np.asarray(freq, float)
    s21 = np.asarray(s21, complex)
    if freq[0] > 0:
        freq = np.concatenate(([0.0], freq))
        s21 = np.concatenate(([s21[0]], s21))
    s21 = s21.copy()
    s21[0] = np.copysign(abs(s21[0]), s21[0].real)

    # zero padding against wrap-around
    count = 1 << int(np.ceil(np.log2(2 * len(signal))))
    grid = np.fft.rfftfreq(count, step)
    magnitude = np.interp(grid, freq, np.abs(s21), right=0.0)
    phase = np.interp(grid, freq, np.unwrap(np.angle(s21)))
    spectrum = np.fft.rfft(signal, count) * magnitude * np.exp(1j * phase)
    return np.fft.irfft(spectrum, count)[: len(signal)]


def pulse_error(freq, s21, time, source, far_end):
    """Worst difference between the far-end pulse and the one S21 predicts, over the predicted peak.

    `time` is uniform, `source` is the source voltage behind 50 ohm and `far_end` the simulated port
    voltage on the same grid. S21 = 2*V(far)/V(source), so the prediction is half of the filtered source.
    """
    time = np.asarray(time, float)
    step = time[1] - time[0]
    if np.any(np.abs(np.diff(time) - step) > 1e-6 * step):
        raise ValueError("time grid is not uniform")
    expected = 0.5 * response(freq, s21, step, np.asarray(source, float))
    peak = np.max(np.abs(expected))
    if peak == 0:
        raise ValueError("predicted pulse is zero")
    return float(np.max(np.abs(expected - np.asarray(far_end, float))) / peak)


def check_files(s21_path, wave_path, start, width, edge, step=0.25e-12):
    """Pulse error from an S21 file and a far-end transient file, for a trapezoid source of 1 V."""
    freq, s21 = load_s21(s21_path)
    sim_time, sim_value = load_wave(wave_path)
    time = np.arange(0.0, sim_time[-1], step)
    source = trapezoid(time, start, width, edge)
    far_end = np.interp(time, sim_time, sim_value)
    return pulse_error(freq, s21, time, source, far_end)
