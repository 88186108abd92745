import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from plux import channel, channel_check, spice

TRACE = ROOT / "bench" / "channel" / "trace.sp"
UI = 62.5e-12
EDGE = 10e-12
START = 20e-12
STEP = 0.25e-12
BOUND = 0.02  # worst pulse error over the peak


# RC KNOWN ANSWER
def rc_ramp(time, tau):
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def rc_pulse(time, tau):
    ramp = EDGE / 0.8
    rise = START - ramp / 2
    fall = rise + UI
    return (rc_ramp(time - rise, tau) - rc_ramp(time - rise - ramp, tau)
            - rc_ramp(time - fall, tau) + rc_ramp(time - fall - ramp, tau)) / ramp


def rc_case(tau, tau_s21=None, sign=1.0):
    freq = np.linspace(0, 400e9, 1601)
    s21 = sign * 2 / (1 + 2j * np.pi * freq * (tau_s21 or tau))
    time = np.arange(0, 1e-9, STEP)
    source = channel_check.trapezoid(time, START, UI, EDGE)
    return freq, s21, time, source, rc_pulse(time, tau)


def test_rc_matches_analytic():
    assert channel_check.pulse_error(*rc_case(20e-12)) < 0.005


def test_rc_catches_time_constant_and_sign():
    for wrong in (10e-12, 40e-12):
        freq, s21, time, source, far_end = rc_case(20e-12, tau_s21=wrong)
        assert channel_check.pulse_error(freq, s21, time, source, far_end) > 0.1
    freq, s21, time, source, far_end = rc_case(20e-12, sign=-1.0)
    assert channel_check.pulse_error(freq, s21, time, source, far_end) > 1.5


def test_rc_without_dc_point():
    freq, s21, time, source, far_end = rc_case(20e-12)
    assert channel_check.pulse_error(freq[1:], s21[1:], time, source, far_end) < 0.005


def test_worst_error_either_order():
    freq, s21, time, source, far_end = rc_case(20e-12)
    peak = np.max(far_end)
    for first, second in ((0.03, 0.07), (0.07, 0.03)):
        disturbed = far_end.copy()
        disturbed[200] += first * peak
        disturbed[2000] -= second * peak
        assert channel_check.pulse_error(freq, s21, time, source, disturbed) == pytest.approx(0.07, abs=0.005)


# FILE INPUT
def test_missing_s21_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel_check.load_s21(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "0 1 0\n1e9 0.9\n",
    "0 1 0\n1e9 0.9 -0.1 0\n",
    "0 1 0\n1e9 nine -0.1\n",
    "0 1 0\n1e9 nan -0.1\n",
    "1e9 1 0\n0 0.9 -0.1\n",
])
def test_garbled_s21_raises(tmp_path, text):
    path = tmp_path / "s21.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel_check.load_s21(path)


# REAL CHANNEL
@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    ramp = EDGE / 0.8
    rise = START - ramp / 2
    fall = rise + UI
    deck = f"""channel pulse against S21
.include {spice.header(folder)}
.include {TRACE}
Vs sv 0 dc 0 ac 1 pwl(0 0 {rise} 0 {rise + ramp} 1 {fall} 1 {fall + ramp} 0)
Rs sv vn 50
Ran an 0 50
Rbn bn 0 50
Xv an vn bn af vf bf 0 trace3
Raf af 0 50
Rvf vf 0 50
Rbf bf 0 50
.ac lin 801 0 200e9
.tran {STEP} 1.5n 0 {STEP}

.control
run
setplot ac1
wrdata s21.txt 2*v(vf)
setplot tran1
wrdata far.txt v(vf)
wrdata neighbour.txt v(af)
.endc
.end
"""
    spice.run(deck, folder, "pulse")
    return folder


def channel_error(folder, change=None):
    freq, s21 = channel_check.load_s21(folder / "s21.txt")
    if change:
        s21 = change(freq, s21)
    sim_time, sim_value = channel_check.load_wave(folder / "far.txt")
    time = np.arange(0, sim_time[-1], STEP)
    source = channel_check.trapezoid(time, START, UI, EDGE)
    return channel_check.pulse_error(freq, s21, time, source, np.interp(time, sim_time, sim_value))


def test_channel_pulse_matches_s21(channel_run):
    assert channel_error(channel_run) < BOUND


def test_channel_check_catches_one_section_of_delay(channel_run):
    section = 2e-12  # one of 15 sections, 30 to 35 ps in all
    assert channel_error(channel_run, lambda f, s: s * np.exp(-2j * np.pi * f * section)) > 2 * BOUND


def test_channel_check_catches_double_loss(channel_run):
    assert channel_error(channel_run, lambda f, s: s * np.abs(s)) > 2 * BOUND


def test_channel_fext_is_negative_for_rising_neighbour(channel_run):
    time, value = channel_check.load_wave(channel_run / "neighbour.txt")
    first = value[np.argmax(np.abs(value) > 0.2 * np.max(np.abs(value)))]
    assert first < 0


def test_figures_of_known_measures():
    incident = 20 * np.log10(2)
    loss = {"victim_db": -incident - 5.0, "clock_db": -incident - 4.5}
    fext = {"xa_min": -0.01, "xa_max": 0.06, "xb_min": -0.055, "xb_max": 0.02, "victim_step": -0.5}
    found = channel.figures(loss, fext)
    assert [name for name, _ in found] == ["victim_loss_db", "fext_peak_ratio", "fext_peak_ratio", "clock_loss_db"]
    assert [value for _, value in found] == pytest.approx([5.0, 0.12, 0.11, 4.5])
    with pytest.raises(KeyError):
        channel.figures(loss, {key: value for key, value in fext.items() if key != "xb_max"})
