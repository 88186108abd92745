import numpy as np
import pytest

from plux import power_up, prbs

STEP = 0.5e-12
UI = 62.5e-12


def clock(time, period, first, high=0.7, edge=10e-12):
    """A square clock rising at first + k*period, with linear edges."""
    phase = np.mod(time - first, period)
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - period / 2) / edge + 0.5, 0, 1)
    wave = high * (rise - fall)
    return np.where(time < first - edge, 0.0, wave)


def bit_wave(time, sent, start, unit=UI, high=0.7):
    index = np.floor((time - start) / unit).astype(int)
    inside = (index >= 0) & (index < len(sent))
    values = np.array(sent)[np.clip(index, 0, len(sent) - 1)]
    return np.where(inside, high * values, 0.35)


TIME = np.arange(0, 3e-9, STEP)


# CLOCK PERIOD
def test_clock_settles_at_its_first_edge():
    edges = power_up.rising_edges(TIME, clock(TIME, 125e-12, 100e-12), 0.35)
    assert power_up.settled_from(edges, 125e-12) == pytest.approx(100e-12, abs=1e-12)
    assert np.diff(edges) == pytest.approx(125e-12, abs=1e-12)


def test_clock_at_twice_the_period_is_refused():
    edges = power_up.rising_edges(TIME, clock(TIME, 250e-12, 100e-12), 0.35)
    with pytest.raises(power_up.PowerUpError):
        power_up.settled_from(edges, 125e-12)


def test_late_start_is_found_after_a_wrong_period():
    edges = np.concatenate([[0.0, 300e-12], 600e-12 + 500e-12 * np.arange(5)])
    assert power_up.settled_from(edges, 500e-12) == pytest.approx(600e-12)


@pytest.mark.parametrize("edges", [[0.0, 1e-10, 2e-10], [0.0, 2e-10, 1e-10, 3e-10], [0.0, np.nan, 2e-10, 3e-10, 4e-10],
                                   [0.0, 1e-10, 2e-10, 3e-10, 5e-10]])
def test_too_few_garbled_or_unsettled_edges_fail(edges):
    with pytest.raises(power_up.PowerUpError):
        power_up.settled_from(edges, 1e-10)


def test_waveform_with_a_nan_fails():
    with pytest.raises(power_up.PowerUpError):
        power_up.rising_edges(TIME, np.where(TIME > 1e-9, np.nan, 0.7), 0.35)


# PHASE ORDER
def test_quadrature_order_tells_ck90_from_ck270():
    ck0 = power_up.rising_edges(TIME, clock(TIME, 250e-12, 100e-12), 0.35)
    ck90 = power_up.rising_edges(TIME, clock(TIME, 250e-12, 162.5e-12), 0.35)
    mean, spread = power_up.lag(ck0, ck90, 250e-12, 0.5e-9)
    assert mean == pytest.approx(0.25, abs=0.01) and spread < 0.01
    assert power_up.lag(ck90, ck0, 250e-12, 0.5e-9)[0] == pytest.approx(0.75, abs=0.01)


def test_lag_needs_edges_after_the_start():
    with pytest.raises(power_up.PowerUpError):
        power_up.lag(np.array([1e-10]), np.array([2e-10]), 250e-12, 0.0)


# PAD BITS
SENT = prbs.prbs(7, 127)[40:80]


def test_pad_start_and_bits_of_a_known_wave():
    pad = bit_wave(TIME, SENT, 410e-12)
    start = power_up.pad_start(TIME, pad, 0.35, SENT, 350e-12, 600e-12, 16, UI)
    assert start == pytest.approx(410e-12, abs=2e-12)
    assert power_up.pad_bits(TIME, pad, 0.35, SENT, start, 16, UI) == 0
    assert power_up.pad_bits(TIME, pad, 0.35, SENT, start + UI, 16, UI) > 0


def test_pad_with_inverted_bits_fails():
    pad = bit_wave(TIME, [1 - bit for bit in SENT], 410e-12)
    with pytest.raises(power_up.PowerUpError):
        power_up.pad_start(TIME, pad, 0.35, SENT, 350e-12, 600e-12, 16, UI)


# WORDS
def test_words_line_up_with_bits_from_before_the_first_sent_bit():
    sent = prbs.prbs(7, 60)
    received = [0, 1, 1] + sent[:40]
    found = power_up.word_alignment(sent, received)
    assert (found.errors, found.shift) == (0, -3)
    later = power_up.word_alignment(sent, sent[5:45])
    assert (later.errors, later.shift) == (0, 5)


def test_swapped_bits_inside_a_word_are_errors():
    sent = prbs.prbs(7, 127)[40:]
    received = []
    for start in range(0, 40, 8):
        word = sent[start:start + 8]
        received += [word[1], word[0], *word[2:]]
    assert power_up.word_alignment(sent, received).errors > 0


def test_more_received_than_sent_bits_fail():
    with pytest.raises(power_up.PowerUpError):
        power_up.word_alignment([0, 1, 1], [0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1], lead_bits=0)


# SETTLING
def test_settling_of_a_drifting_delay():
    times = np.arange(40) * 125e-12
    values = 65e-12 - 10e-12 * np.exp(-times / 0.3e-9)
    final, settled = power_up.settled_within(times, values, 2e-12)
    assert final == pytest.approx(65e-12, abs=0.1e-12)
    assert settled == pytest.approx(0.5e-9, abs=0.13e-9)  # 10 ps decays to 2 ps after 0.48 ns


def test_delay_still_moving_at_the_end_fails():
    times = np.arange(40) * 125e-12
    with pytest.raises(power_up.PowerUpError):
        power_up.settled_within(times, 40e-12 + times * 0.01, 2e-12)


def test_delays_pair_each_edge_with_the_next_one():
    lead = np.array([0.0, 125e-12, 250e-12, 375e-12])
    times, found = power_up.delays(lead, lead + 60e-12, 100e-12)
    assert times == pytest.approx(lead[1:]) and found == pytest.approx([60e-12] * 3)
