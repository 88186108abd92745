import math
import re
from pathlib import Path

import numpy as np
import pytest

from plux import lane_deck, lane_measure, parts, prbs, slicers, spice, training, txdrive, wave
from plux.codes import CODE_RANGES, LEVEL_NAMES, TAP_NAMES, TRIM_NAMES, code_sources, read_codes, rx_ports

CODES = Path(__file__).resolve().parent / "cases" / "model_codes_good.param"

VDD = 0.7
UI = txdrive.UI
WORD = txdrive.WORD_PERIOD
EDGE = 10e-12
BAD = (lane_measure.MeasureError, ValueError)


def levels(time, toggles, start_level, high=VDD, edge=EDGE):
    """A logic waveform starting at start_level (0 or 1) that toggles at each time, with linear edges."""
    points, values = [time[0]], [start_level * high]
    state = start_level
    for t in toggles:
        points += [t - edge / 2, t + edge / 2]
        values += [state * high, (1 - state) * high]
        state = 1 - state
    points.append(time[-1])
    values.append(state * high)
    return np.interp(time, points, values)


def bit_wave(time, changes, bit_values, high=VDD, edge=EDGE):
    """A waveform holding bit_values[k] from changes[k] on."""
    toggles = [t for k, t in enumerate(changes[1:], 1) if bit_values[k] != bit_values[k - 1]]
    return levels(time, toggles, bit_values[0], high, edge)


# EDGES
def test_edges_rising_and_falling_apart():
    time = np.arange(0, 1e-9, 1e-12)
    values = levels(time, [100e-12, 400e-12, 650e-12], 0)
    assert lane_measure.edges(time, values, VDD / 2, True) == pytest.approx([100e-12, 650e-12], abs=1e-15)
    assert lane_measure.edges(time, values, VDD / 2, False) == pytest.approx([400e-12], abs=1e-15)
    # a quarter of the edge off centre at 0.75 vdd
    assert lane_measure.edges(time, values, 0.75 * VDD, True) == pytest.approx([102.5e-12, 652.5e-12], abs=1e-15)
    assert lane_measure.edges(time, values, 0.75 * VDD, False) == pytest.approx([397.5e-12], abs=1e-15)


def test_edges_of_a_quiet_wave_are_none():
    time = np.arange(0, 1e-9, 1e-12)
    assert len(lane_measure.edges(time, np.full_like(time, VDD), VDD / 2, True)) == 0


@pytest.mark.parametrize("case", ["empty", "nan", "unequal", "backwards", "one point"])
def test_edges_refuse_a_broken_wave(case):
    time = np.arange(0, 1e-9, 1e-12)
    values = levels(time, [100e-12, 400e-12], 0)
    if case == "empty":
        time, values = time[:0], values[:0]
    elif case == "nan":
        values[300] = np.nan
    elif case == "unequal":
        values = values[:-1]
    elif case == "backwards":
        time[[200, 201]] = time[[201, 200]]
    else:
        time, values = time[:1], values[:1]
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.edges(time, values, VDD / 2, True)


# RECEIVED WORDS
FIRST_RISE = 0.1e-9
RISES = 20
START = 0.3e-9  # leaves out the first clk2g rise


def word_waves(stream, order, time=None):
    """clk2g and d0..d7 that carry the stream as words, one word after each rise after START but the last."""
    time = np.arange(0, FIRST_RISE + (RISES - 1) * WORD + WORD / 4, 1e-12) if time is None else time
    rises = FIRST_RISE + WORD * np.arange(RISES)
    clock_toggles = sorted(list(rises) + list(rises + WORD / 2))
    data = {"time": time, "v(clk2g)": levels(time, clock_toggles, 0)}
    words = (RISES - 2) * 8
    stream = list(stream[:words]) + [0] * max(0, words - len(stream))
    for b in range(8):
        column = []
        for k in range(RISES - 2):
            i, odd = divmod(b, 2)
            slot = 8 * k + 2 * i + (odd if order == 0 else 1 - odd)
            column.append(stream[slot])
        changes = [0.0] + list(rises[1:-1] + WORD / 4)
        data[f"v(d{b})"] = bit_wave(time, changes, [0] + column)
    return data


def test_word_stream_reads_the_ports_in_order():
    stream = [(7 * n) % 5 % 2 for n in range(144)]
    assert lane_measure.word_stream(word_waves(stream, 0), VDD, START) == stream
    swapped = lane_measure.word_stream(word_waves(stream, 1), VDD, START)
    assert swapped[0::2] == stream[1::2] and swapped[1::2] == stream[0::2]


def test_word_stream_takes_one_word_half_a_word_after_each_rise():
    stream = [1, 0, 0, 0, 0, 0, 0, 0] * 18
    data = word_waves(stream, 0)
    assert len(lane_measure.word_stream(data, VDD, START)) == 8 * 18
    # one rise fewer after the start
    later = lane_measure.word_stream(data, VDD, FIRST_RISE + WORD + 1e-12)
    assert len(later) == 8 * 17 and later[:8] == [1, 0, 0, 0, 0, 0, 0, 0]


def test_word_stream_refuses_missing_clock_or_data():
    stream = [1, 0] * 72
    data = word_waves(stream, 0)
    for name in ("v(clk2g)", "v(d5)", "time"):
        broken = dict(data)
        del broken[name]
        with pytest.raises(BAD):
            lane_measure.word_stream(broken, VDD, START)
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.word_stream(data, VDD, data["time"][-1] - WORD)
    broken = dict(data, **{"v(d2)": data["v(d2)"].copy()})
    broken["v(d2)"][5000] = np.nan
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.word_stream(broken, VDD, START)


# PRBS COMPARE
SENT = prbs.prbs(7, 200)


def test_compare_finds_the_shift():
    data = word_waves(SENT[9:9 + 144], 0)
    found = lane_measure.compare(SENT, data, VDD, START)
    assert (found.errors, found.bits, found.shift) == (0, 127, 9)


def test_compare_counts_a_pair_swapped_word_as_errors():
    # rx_ctrl cannot undo a swap inside the word, so neither may the compare
    found = lane_measure.compare(SENT, word_waves(SENT[9:9 + 144], 1), VDD, START)
    assert found.errors >= 25


def test_compare_counts_errors_in_the_compared_bits_only():
    stream = list(SENT[30:30 + 144])
    for n in (4, 70, 126, 130):
        stream[n] ^= 1
    found = lane_measure.compare(SENT, word_waves(stream, 0), VDD, START)
    assert (found.errors, found.bits, found.shift) == (3, 127, 30)


def test_compare_after_the_word_lag_skips_bits_from_before_the_first_sent_bit():
    # the received words start three bits ahead of the sent bits, as at ss_hot
    stream = [1, 1, 0] + list(SENT[:141])
    early = lane_measure.compare(SENT, word_waves(stream, 0), VDD, START)
    assert early.errors > 20
    found = lane_measure.compare(SENT, word_waves(stream, 0), VDD, START + WORD)
    assert (found.errors, found.bits, found.shift) == (0, 127, 5)


def test_compare_refuses_too_few_words_or_sent_bits():
    data = word_waves(SENT[:144], 0)
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.compare(SENT, data, VDD, FIRST_RISE + 4 * WORD + 1e-12)
    with pytest.raises(ValueError):
        lane_measure.compare(SENT[:126], data, VDD, START)


# SAMPLING INSTANTS
def slicer_clocks(time, first_fall, high_time=40e-12, periods=70):
    """ck_even and ck_odd at 2 UI period, high for high_time, the odd clock one UI behind the even one."""
    data = {"time": time}
    for name, delay in (("v(ck_even)", 0.0), ("v(ck_odd)", UI)):
        falls = first_fall + delay + 2 * UI * np.arange(periods)
        toggles = sorted(list(falls - high_time) + list(falls))
        data[name] = levels(time, toggles, 0)
    return data


def test_sampling_instants_are_falling_edges_of_both_clocks():
    time = np.arange(0, 10e-9, 1e-12)
    data = slicer_clocks(time, 0.2e-9)
    instants = lane_measure.sampling_instants(data, VDD, 0.3e-9)
    first = 0.2e-9 + 2 * UI  # first falling edge after the start, on ck_even
    assert len(instants) == lane_measure.COMPARED
    assert instants == pytest.approx(first + UI * np.arange(lane_measure.COMPARED), abs=1e-15)


def test_sampling_instants_merge_both_clocks_in_time_order():
    time = np.arange(0, 10e-9, 1e-12)
    data = slicer_clocks(time, 0.2e-9)
    data["v(ck_even)"], data["v(ck_odd)"] = data["v(ck_odd)"], data["v(ck_even)"]
    instants = lane_measure.sampling_instants(data, VDD, 0.25e-9)
    assert instants[0] == pytest.approx(0.2e-9 + UI, abs=1e-15)
    assert np.diff(instants) == pytest.approx(np.full(lane_measure.COMPARED - 1, UI), abs=1e-15)


def test_sampling_instants_refuse_too_few_or_missing_clocks():
    time = np.arange(0, 10e-9, 1e-12)
    data = slicer_clocks(time, 0.2e-9)
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.sampling_instants(data, VDD, 2.5e-9)
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.sampling_instants(dict(data, **{"v(ck_odd)": np.zeros_like(time)}), VDD, 0.3e-9)
    del data["v(ck_even)"]
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.sampling_instants(data, VDD, 0.3e-9)


# EYE AT THE SAMPLING INSTANTS
def held_samples(instants, samples, hold=20e-12):
    """A waveform that holds each sample for hold around its instant, and the first and last for 100 ps."""
    time = np.ravel(np.column_stack([instants - hold, instants + hold]))
    time = np.concatenate([[time[0] - 100e-12], time, [time[-1] + 100e-12]])
    samples = np.asarray(samples, dtype=float)
    return time, np.concatenate([[samples[0]], np.repeat(samples, 2), [samples[-1]]])


def eye_case(shift=11, reverse=False):
    instants = 1e-9 + UI * np.arange(lane_measure.COMPARED)
    labels = np.array(SENT[shift:shift + lane_measure.COMPARED])
    ones = np.linspace(0.030, 0.060, lane_measure.COMPARED)  # worst one 30 mV
    zeros = np.linspace(-0.020, -0.050, lane_measure.COMPARED)  # worst zero -20 mV
    if reverse:
        ones, zeros = ones[::-1], zeros[::-1]
    samples = np.where(labels == 1, ones, zeros)
    return instants, labels, samples


@pytest.mark.parametrize("reverse", [False, True])
def test_eye_at_labels_each_sample_by_its_sent_bit(reverse):
    instants, labels, samples = eye_case(reverse=reverse)
    time, diff = held_samples(instants, samples)
    height, found = lane_measure.eye_at(time, diff, instants, SENT)
    assert found == list(labels)
    worst_one = samples[labels == 1].min()
    worst_zero = samples[labels == 0].max()
    assert height == pytest.approx(worst_one - worst_zero, abs=1e-12)
    assert 0.045 < height < 0.051


def test_eye_at_keeps_the_worst_one_and_the_worst_zero():
    instants, labels, samples = eye_case()
    one, zero = np.nonzero(labels == 1)[0][40], np.nonzero(labels == 0)[0][40]
    samples[one] = 0.004
    time, diff = held_samples(instants, samples)
    assert lane_measure.eye_at(time, diff, instants, SENT)[0] == pytest.approx(0.004 + 0.020, abs=1e-6)
    samples[zero] = 0.003  # a wrong decision shuts the eye
    time, diff = held_samples(instants, samples)
    assert lane_measure.eye_at(time, diff, instants, SENT)[0] == pytest.approx(0.004 - 0.003, abs=1e-12)


def test_eye_at_refuses_bad_input():
    instants, labels, samples = eye_case()
    time, diff = held_samples(instants, samples)
    nan = diff.copy()
    nan[30] = np.nan
    with pytest.raises(BAD):
        lane_measure.eye_at(time, nan, instants, SENT)
    with pytest.raises(ValueError):
        lane_measure.eye_at(time, diff, instants + 1e-9, SENT)  # past the waveform
    with pytest.raises(ValueError):
        lane_measure.eye_at(time, diff, instants[:0], SENT)
    with pytest.raises(ValueError):
        lane_measure.eye_at(time, diff, instants, SENT[:100])
    with pytest.raises(BAD):
        lane_measure.eye_at(time[:0], diff[:0], instants, SENT)


# DECISION MARGINS
def margin_case(reverse=False):
    """Alternating even and odd instants: even ones from 30 mV, even zeros up to -20 mV, odd ones from 25 mV and
    odd zeros up to -15 mV."""
    instants, labels, _ = eye_case()
    parities = np.arange(len(instants)) % 2
    worst = {(0, 1): (0.030, 0.060), (0, 0): (-0.020, -0.050), (1, 1): (0.025, 0.055), (1, 0): (-0.015, -0.045)}
    samples = np.zeros(len(instants))
    for (parity, bit), (edge, far) in worst.items():
        chosen = (parities == parity) & (labels == bit)
        values = np.linspace(edge, far, np.count_nonzero(chosen))
        samples[chosen] = values[::-1] if reverse else values
    return instants, labels, parities, samples


@pytest.mark.parametrize("reverse", [False, True])
def test_decision_margins_of_each_slicer_against_its_own_threshold(reverse):
    instants, labels, parities, samples = margin_case(reverse)
    time, diff = held_samples(instants, samples)
    margins = lane_measure.decision_margins(time, diff, instants, labels, parities, [0.005, -0.003])
    assert margins[0] == pytest.approx((0.025, 0.025), abs=1e-12)
    assert margins[1] == pytest.approx((0.028, 0.012), abs=1e-12)
    swapped = lane_measure.decision_margins(time, diff, instants, labels, 1 - parities, [-0.003, 0.005])
    assert swapped[1] == pytest.approx((0.025, 0.025), abs=1e-12)
    assert swapped[0] == pytest.approx((0.028, 0.012), abs=1e-12)


def test_a_decision_on_the_wrong_side_gives_a_negative_margin():
    instants, labels, parities, samples = margin_case()
    samples[np.nonzero((parities == 1) & (labels == 0))[0][10]] = 0.002
    time, diff = held_samples(instants, samples)
    margins = lane_measure.decision_margins(time, diff, instants, labels, parities, [0.0, 0.0])
    assert margins[1] == pytest.approx((0.025, -0.002), abs=1e-12)
    assert margins[0] == pytest.approx((0.030, 0.020), abs=1e-12)


def test_decision_margins_refuse_bad_input():
    instants, labels, parities, samples = margin_case()
    time, diff = held_samples(instants, samples)
    with pytest.raises(BAD):
        lane_measure.decision_margins(time, diff, instants, labels[:-1], parities, [0.0, 0.0])
    with pytest.raises(BAD):
        lane_measure.decision_margins(time, diff, instants, labels, parities + 1, [0.0, 0.0])
    with pytest.raises(BAD):
        lane_measure.decision_margins(time, diff, instants, labels, parities, [0.0, float("nan")])
    with pytest.raises(BAD):
        lane_measure.decision_margins(time, diff, instants, labels, parities, [0.0])
    with pytest.raises(BAD):
        lane_measure.decision_margins(time, diff, instants, labels, np.zeros_like(parities), [0.0, 0.0])
    nan = diff.copy()
    nan[5] = np.nan
    with pytest.raises(BAD):
        lane_measure.decision_margins(time, nan, instants, labels, parities, [0.0, 0.0])


def test_instant_parities_follow_the_slicer_clocks():
    time = np.arange(0, 10e-9, 1e-12)
    data = slicer_clocks(time, 0.2e-9)
    instants = lane_measure.sampling_instants(data, VDD, 0.3e-9)
    assert lane_measure.instant_parities(data, VDD, instants) == [k % 2 for k in range(len(instants))]
    data["v(ck_even)"], data["v(ck_odd)"] = data["v(ck_odd)"], data["v(ck_even)"]
    assert lane_measure.instant_parities(data, VDD, instants) == [1 - k % 2 for k in range(len(instants))]
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.instant_parities(data, VDD, [instants[0] + 3e-12])
    data["v(ck_odd)"] = data["v(ck_even)"]
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.instant_parities(data, VDD, instants[:4])


def test_slicer_margins_read_the_lane_file_in_millivolts(tmp_path):
    instants, labels, parities, samples = margin_case()
    time, diff = held_samples(instants, samples)
    rows = [" ".join(["time", "v(sump)", "v(sumn)"])]
    rows += [f"{t:.9e} {0.3 + d / 2:.12f} {0.3 - d / 2:.12f}" for t, d in zip(time, diff)]
    (tmp_path / "lane.dat").write_text("\n".join(rows) + "\n")
    figures = {"instants": instants, "eye_labels": list(labels), "parities": list(parities)}
    margins = lane_measure.slicer_margins(tmp_path, figures, [5.0, -3.0])
    assert margins == pytest.approx({"decision_margin_even_one_mv": 25.0, "decision_margin_even_zero_mv": 25.0,
                                     "decision_margin_odd_one_mv": 28.0, "decision_margin_odd_zero_mv": 12.0},
                                    abs=1e-6)
    with pytest.raises(wave.WaveError):
        lane_measure.slicer_margins(tmp_path / "none", figures, [5.0, -3.0])


def test_measure_gives_every_figure_of_a_known_lane(tmp_path):
    # Words carry SENT from bit 9, the slicer clocks fall every UI, the summing node holds +-40 mV (odd ones at
    # 30 mV) around each instant, each neighbour toggles 60 times in the window, A 0.1 UI after the victim
    # and B 0.05 UI before it, and the supplies draw 1 and 2 mA.
    data = word_waves(SENT[9:9 + 144], 0)
    time = data["time"]
    data.update(slicer_clocks(time, 0.2e-9))
    instants = lane_measure.sampling_instants(data, VDD, START)
    labels = np.array(SENT[9:9 + len(instants)])
    samples = np.where(labels == 1, 0.040, -0.040)
    samples[(labels == 1) & (np.arange(len(instants)) % 2 == 1)] = 0.030
    held = samples[np.clip(np.searchsorted((instants[1:] + instants[:-1]) / 2, time), 0, len(samples) - 1)]
    data["v(sump)"], data["v(sumn)"] = 0.3 + held / 2, 0.3 - held / 2
    victim = instants[0] + 0.25 * UI + 2 * UI * np.arange(60)
    data["v(tx_v)"] = levels(time, victim, 0)
    for line, offset in (("a", 0.1), ("b", -0.05)):
        data[f"v(tx_{line})"] = levels(time, victim + offset * UI, 0)
        data[f"v(rx_{line})"] = levels(time, victim + offset * UI, 0)
    data["i(vtx)"], data["i(vrx)"] = np.full_like(time, -1e-3), np.full_like(time, -2e-3)
    names = lane_measure.PROBES
    rows = [" ".join(["time", *names])] + [" ".join(f"{data[n][k]:.12e}" for n in ["time", *names])
                                           for k in range(len(time))]
    (tmp_path / "lane.dat").write_text("\n".join(rows) + "\n")
    info = {"sent": {"v": SENT}, "timing": {"start": START, "word_start": START}}

    figures = lane_measure.measure(tmp_path, info, VDD)
    assert (figures["prbs_errors"], figures["prbs_bits"]) == (0, 127)
    assert figures["eye_height_mv"] == pytest.approx(70.0, abs=1e-6)
    assert figures["neighbour_edges"] == [60, 60]
    assert figures["neighbour_offset_ui"] == pytest.approx([0.1, -0.05], abs=1e-3)
    assert figures["energy_pj_per_bit"] == pytest.approx(VDD * 3e-3 * UI * 1e12, rel=1e-6)
    assert figures["parities"] == [k % 2 for k in range(len(instants))]
    margins = lane_measure.slicer_margins(tmp_path, figures, [0.0, 5.0])
    assert margins == pytest.approx({"decision_margin_even_one_mv": 40.0, "decision_margin_even_zero_mv": 40.0,
                                     "decision_margin_odd_one_mv": 25.0, "decision_margin_odd_zero_mv": 45.0},
                                    abs=1e-6)


def test_data_thresholds_take_each_slicer_offset_and_its_trim():
    params = {"slicer_offset_mv": [1.0, -2.0, 4.0, 8.0], "trim_step_mv": 2.0}
    found = {TRIM_NAMES["de"]: 3, TRIM_NAMES["do"]: -1, TRIM_NAMES["ee"]: 9, TRIM_NAMES["eo"]: 9}
    assert training.data_thresholds_mv(params, found) == pytest.approx([7.0, -4.0])
    found[TRIM_NAMES["de"]], found[TRIM_NAMES["do"]] = -1, 3
    assert training.data_thresholds_mv(params, found) == pytest.approx([-1.0, 4.0])


# NEIGHBOURS
WINDOW = (1e-9, 3e-9)


def test_edge_count_inside_the_window_only():
    time = np.arange(0, 4e-9, 1e-12)
    # 0.75 vdd crossings at toggle + 2.5 ps rising, - 2.5 ps falling
    toggles = [0.5e-9, 1e-9 - 1.5e-12, 1.2e-9, 1.5e-9, 2.0e-9, 3e-9 + 3.5e-12, 3.5e-9]
    values = levels(time, toggles, 0)
    assert lane_measure.edge_count(time, values, 0.75 * VDD, WINDOW) == 3
    assert lane_measure.edge_count(time, values, 0.75 * VDD, (0.9e-9, 3.1e-9)) == 5
    assert lane_measure.edge_count(time, np.zeros_like(time), 0.75 * VDD, WINDOW) == 0


def test_edge_count_refuses_a_broken_wave():
    time = np.arange(0, 4e-9, 1e-12)
    values = levels(time, [1.5e-9], 0)
    values[10] = np.nan
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.edge_count(time, values, 0.75 * VDD, WINDOW)
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.edge_count(time[:0], values[:0], 0.75 * VDD, WINDOW)


@pytest.mark.parametrize("lag", [3e-12, -5e-12])
def test_neighbour_offset_sign_and_scale(lag):
    time = np.arange(0, 4e-9, 1e-12)
    victim_toggles = [1.2e-9, 1.5e-9, 2.0e-9, 2.6e-9]
    victim = levels(time, victim_toggles, 0)
    # two edges with the victim's, one 40 ps from a victim edge, one outside the window
    neighbour = levels(time, [1.2e-9 + lag, 1.5e-9 + lag, 2.04e-9, 3.4e-9], 0)
    offset = lane_measure.neighbour_offset(time, neighbour, victim, 0.75 * VDD, WINDOW)
    assert offset == pytest.approx(lag / UI, abs=1e-6)


def test_neighbour_offset_averages_unequal_offsets():
    time = np.arange(0, 4e-9, 1e-12)
    victim = levels(time, [1.2e-9, 1.5e-9], 0)
    neighbour = levels(time, [1.2e-9 + 2e-12, 1.5e-9 - 10e-12], 0)
    offset = lane_measure.neighbour_offset(time, neighbour, victim, 0.75 * VDD, WINDOW)
    assert offset == pytest.approx(-4e-12 / UI, abs=1e-6)


def test_neighbour_offset_refuses_no_edge_to_compare():
    time = np.arange(0, 4e-9, 1e-12)
    victim = levels(time, [1.2e-9, 1.5e-9], 0)
    far = levels(time, [1.35e-9], 0)
    with pytest.raises(ValueError):
        lane_measure.neighbour_offset(time, far, victim, 0.75 * VDD, WINDOW)
    with pytest.raises(ValueError):
        lane_measure.neighbour_offset(time, victim, np.zeros_like(time), 0.75 * VDD, WINDOW)
    broken = victim.copy()
    broken[100] = np.nan
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.neighbour_offset(time, victim, broken, 0.75 * VDD, WINDOW)


# ENERGY
def supply_currents():
    time = np.linspace(0, 4e-9, 4001)
    tx = np.full_like(time, -1e-3)
    rx = np.where(time < 2e-9, -0.5e-3, -1.5e-3)
    return time, tx, rx


def test_energy_from_negative_source_currents():
    time, tx, rx = supply_currents()
    # (1 mA + 1 mA) at 0.7 V for 62.5 ps
    assert lane_measure.energy_pj_per_bit(time, [tx, rx], VDD, WINDOW) == pytest.approx(0.0875, rel=1e-3)
    assert lane_measure.energy_pj_per_bit(time, [tx], VDD, WINDOW) == pytest.approx(0.04375, rel=1e-3)
    assert lane_measure.energy_pj_per_bit(time, [rx], VDD, (0.5e-9, 1.5e-9)) == pytest.approx(0.021875, rel=1e-3)


def test_energy_refuses_a_supply_that_absorbs_power():
    time, tx, rx = supply_currents()
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.energy_pj_per_bit(time, [-tx, -rx], VDD, WINDOW)
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.energy_pj_per_bit(time, [tx, -rx], VDD, WINDOW)


def test_energy_refuses_broken_currents():
    time, tx, rx = supply_currents()
    nan = rx.copy()
    nan[2000] = np.nan
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.energy_pj_per_bit(time, [tx, nan], VDD, WINDOW)
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.energy_pj_per_bit(time, [], VDD, WINDOW)
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.energy_pj_per_bit(time, [tx[:-1]], VDD, WINDOW)
    with pytest.raises(ValueError):
        lane_measure.energy_pj_per_bit(time, [tx, rx], VDD, (3e-9, 5e-9))


# WAVEFORM FILE
def write_wave(path, names, rows=3):
    lines = [" ".join(["time", *names])]
    lines += [" ".join([f"{n * 1e-12:e}"] + ["0.0"] * len(names)) for n in range(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_measure_refuses_a_missing_file_or_column(tmp_path):
    info = {"sent": {"v": SENT}, "timing": {"start": 0.0, "word_start": 0.0}}
    with pytest.raises(wave.WaveError):
        lane_measure.measure(tmp_path, info, VDD)
    write_wave(tmp_path / "lane.dat", [name for name in lane_measure.PROBES if name != "i(vrx)"])
    with pytest.raises(wave.WaveError):
        lane_measure.measure(tmp_path, info, VDD)


def test_measure_refuses_a_run_without_words(tmp_path):
    write_wave(tmp_path / "lane.dat", lane_measure.PROBES, rows=50)
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.measure(tmp_path, {"sent": {"v": SENT}, "timing": {"start": 0.0, "word_start": 0.0}}, VDD)


# BLOCK HIERARCHY
def block_tree(tmp_path, monkeypatch, cells):
    (tmp_path / "cells").mkdir()
    for name, text in cells.items():
        (tmp_path / "cells" / f"{name}.sp").write_text(text)
    monkeypatch.setattr(spice, "CELLS", tmp_path / "cells")


TOP = ".subckt top a b vdd vss\nXl a m vdd vss leaf\nXr m b vdd vss rest\n.ends top\n"
LEAF = ".subckt leaf a b vdd vss\nN1 b a vss vss nmos_slvt l=20n nfin=2 $ pull-down\n.ends leaf\n"
REST = ".subckt rest a b vdd vss\nR1 a b {1k*res_scale}\n.ends rest\n"


def test_resolve_refuses_a_block_missing_from_the_cells(tmp_path, monkeypatch):
    block_tree(tmp_path, monkeypatch, {"top": TOP, "leaf": LEAF})
    with pytest.raises(parts.MissingBlock, match="rest"):
        parts.resolve(["top"])


def test_resolve_lists_leaves_before_their_assembly(tmp_path, monkeypatch):
    block_tree(tmp_path, monkeypatch, {"top": TOP, "leaf": LEAF, "rest": REST})
    assert parts.resolve(["top"]) == (["leaf", "rest"], ["top"])


@pytest.mark.parametrize("line", ["B1 b 0 v=v(a)", "e1 b 0 a 0 2", "G1 b 0 a 0 1m", "Vx a 0 0.7", "S1 a b c 0 sw",
                                  "I1 a 0 1u", "W1 a b vx sw", "H1 b 0 vx 1k", "F1 b 0 vx 2", "A1 a b gate",
                                  "U1 a b 0 line"])
def test_check_leaves_refuses_behavioural_elements(line):
    netlist = LEAF + REST.replace("R1 a b {1k*res_scale}", line)
    with pytest.raises(parts.MissingBlock):
        parts.check_leaves(netlist, ["leaf", "rest"])


def test_check_leaves_passes_devices_and_finds_a_missing_cell():
    parts.check_leaves(LEAF + REST + "* V1 in a comment\n", ["leaf", "rest"])
    with pytest.raises(parts.MissingBlock):
        parts.check_leaves(LEAF, ["leaf", "rest"])


def test_lane_run_refuses_a_missing_block_before_simulating(tmp_path, monkeypatch):
    codes = tmp_path / "codes.param"
    write_codes(codes, code_set())
    block_tree(tmp_path, monkeypatch, {"top": TOP, "leaf": LEAF})
    monkeypatch.setattr(parts.resolve, "__defaults__", (["top"],))
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("simulated without every block"))
    with pytest.raises(parts.MissingBlock):
        lane_deck.run(tmp_path, codes)


def test_deck_refuses_leaves_other_than_the_listed_ones(tmp_path, monkeypatch):
    codes = tmp_path / "codes.param"
    write_codes(codes, code_set())
    block_tree(tmp_path, monkeypatch, {"top": TOP, "leaf": LEAF, "rest": REST})
    monkeypatch.setattr(parts.resolve, "__defaults__", (["top"],))
    monkeypatch.setattr(spice, "netlist", lambda *args: pytest.fail("netlist written for the wrong leaves"))
    with pytest.raises(parts.MissingBlock):
        lane_deck.deck(tmp_path, codes, leaf_cells=["leaf"])


def test_deck_tries_the_dc_point_before_the_supply_ramp(tmp_path):
    text, _ = lane_deck.deck(tmp_path, CODES)
    assert not re.search(r"^\s*optran|gminsteps", text, re.M)
    first, command = lane_deck.START.attempts()[0]
    words = command.split()[1:]
    assert first == "dc" and words[:3] == ["1", "0", "1"]  # DC iteration and source stepping first, no gmin stepping
    step, stop, rise = (float(word) for word in words[3:])
    assert step <= 5e-12 and rise >= 100e-12
    assert stop >= 8 * 2.3e-9  # eight time constants of the tap bias at ss_hot
    control = spice.with_start(text, command)
    control = control[control.index(".control"):]
    assert control.index("optran") < control.index("\nrun")


def test_deck_holds_the_receiver_loops_for_its_dc_search(tmp_path):
    text, _ = lane_deck.deck(tmp_path, CODES)
    held = re.findall(r"^\.ic (.*)$", text, re.M)
    assert lane_deck.receiver_start("xrx.", spice.corner_params()["vdd"]).strip() == ".ic " + held[-1]
    assert "v(xrx.xdiv.xflop4.y)=0" in held[-1] and "v(xrx.xcml.x2n)=" in held[-1]


def test_receiver_start_refuses_a_bad_supply():
    with pytest.raises(ValueError):
        lane_deck.receiver_start("", 0.0)
    assert lane_deck.receiver_start("", 0.7) == ".ic v(xcml.x2n)=0.7 v(xdiv.xflop4.y)=0 v(do_qb)=0.7 v(eo_qb)=0.7\n"


def test_deck_shunt_is_too_large_to_load_any_node(tmp_path):
    text, _ = lane_deck.deck(tmp_path, CODES)
    shunt = float(re.search(r"^\.option .*\brshunt=(\S+)", text, re.M).group(1))
    assert 1e10 <= shunt <= 1e11  # under 0.1 nA at the supply, yet large enough to hold idle switch nodes


@pytest.mark.parametrize("lead", [1, 2, 3])
def test_word_compare_starts_a_word_late_and_still_fills(lead):
    when = lane_deck.timing(lead_words=lead)
    assert when["start"] == pytest.approx(lead * WORD)
    assert when["word_start"] == pytest.approx(when["start"] + WORD)
    # the first clk2g rise comes up to a word after word_start, and the last word is read half a word after its rise
    assert when["stop"] > when["word_start"] + 16.5 * WORD


def test_listed_leaves_are_the_lanes_leaves():
    leaves, _ = parts.resolve()
    assert sorted(leaves) == sorted(parts.LEAF_CELLS)


# STATIC CODE SOURCES
def ternary(expression):
    match = re.fullmatch(r"(.*?)\?(.*?):(.*)", expression)
    return f"(({match.group(2)}) if ({match.group(1)}) else ({match.group(3)}))" if match else expression


def python_expression(expression):
    inner = re.sub(r"\(([^()]*\?[^()]*)\)", lambda m: "(" + ternary(m.group(1)) + ")", expression)
    return ternary(inner) if "?" in inner else inner


def source_levels(text, codes):
    """Each code node's level in units of vdd, from the deck's .func and V lines evaluated here."""
    names = {"floor": math.floor, "pow": math.pow, "abs": abs, "vdd": 1.0, **codes}
    for name, arguments, body in re.findall(r"^\.func (\w+)\((.*?)\) \{(.*)\}$", text, re.M):
        names[name] = eval(f"lambda {arguments}: {python_expression(body)}", dict(names))
    found = {}
    for node, expression in re.findall(r"^V\w+ (\w+)_reg 0 \{(.*)\}$", text, re.M):
        found[node] = eval(python_expression(expression), dict(names))
    return found


def code_set(**changes):
    codes = {name: 0 for name in CODE_RANGES}
    codes.update(changes)
    return codes


def write_codes(path, codes):
    lines = ["* codes for a test\n"]
    for group in (TAP_NAMES, TRIM_NAMES.values(), LEVEL_NAMES.values(), ["clock_delay"]):
        lines.append(".param " + " ".join(f"{name}={codes[name]}" for name in group) + "\n")
    Path(path).write_text("".join(lines))


def word(found, names):
    return [found[name] for name in names]


@pytest.mark.parametrize("tap,magnitude,sign", [(13, [1, 0, 1, 1, 0], 1), (-13, [1, 0, 1, 1, 0], 0),
                                                (-31, [1, 1, 1, 1, 1], 0), (16, [0, 0, 0, 0, 1], 1),
                                                (0, [0, 0, 0, 0, 0], 1), (-1, [1, 0, 0, 0, 0], 0)])
def test_tap_codes_as_magnitude_and_sign(tap, magnitude, sign):
    found = source_levels(code_sources(), code_set(tap4=tap, tap1=-7))
    assert word(found, [f"t4_code{b}" for b in range(5)]) == magnitude
    assert (found["t4_sign"], found["t4_signb"]) == (sign, 1 - sign)
    assert word(found, [f"t1_code{b}" for b in range(5)]) == [1, 1, 1, 0, 0]
    assert (found["t1_sign"], found["t1_signb"]) == (0, 1)
    assert word(found, [f"t0_code{b}" for b in range(5)]) == [0] * 5


def test_taps_off_clears_the_magnitude_only():
    found = source_levels(code_sources(taps_on=False), code_set(tap2=-21))
    assert word(found, [f"t2_code{b}" for b in range(5)]) == [0] * 5
    assert (found["t2_sign"], found["t2_signb"]) == (0, 1)


@pytest.mark.parametrize("trim,expected", [(5, [1, 0, 1, 0, 0, 0]), (-5, [1, 1, 0, 1, 1, 1]),
                                           (31, [1, 1, 1, 1, 1, 0]), (-32, [0, 0, 0, 0, 0, 1]),
                                           (-1, [1, 1, 1, 1, 1, 1]), (0, [0] * 6)])
def test_trim_codes_in_twos_complement(trim, expected):
    found = source_levels(code_sources(), code_set(trim_error_odd=trim, trim_data_even=3))
    assert word(found, [f"eo_trim{b}" for b in range(6)]) == expected
    assert word(found, [f"de_trim{b}" for b in range(6)]) == [1, 1, 0, 0, 0, 0]
    assert word(found, [f"do_trim{b}" for b in range(6)]) == [0] * 6


def test_clock_and_level_codes_lsb_first():
    found = source_levels(code_sources(), code_set(clock_delay=42, level_even=13, level_odd=100))
    assert word(found, [f"delay{b}" for b in range(6)]) == [0, 1, 0, 1, 0, 1]
    assert word(found, [f"ee_level{b}" for b in range(7)] + ["ee_level_sign"]) == [1, 0, 1, 1, 0, 0, 0, 0]
    assert word(found, [f"eo_level{b}" for b in range(7)] + ["eo_level_sign"]) == [0, 0, 1, 0, 0, 1, 1, 0]


@pytest.mark.parametrize("even,odd", [(-13, 100), (13, -100), (-127, -1)])
def test_negative_level_as_magnitude_and_sign(even, odd):
    found = source_levels(code_sources(), code_set(level_even=even, level_odd=odd))
    for short, code in (("ee", even), ("eo", odd)):
        bits = word(found, [f"{short}_level{b}" for b in range(7)])
        assert sum(bit * 2**b for b, bit in enumerate(bits)) == abs(code)
        assert found[f"{short}_level_sign"] == int(code < 0)


def test_every_code_port_has_its_source():
    found = source_levels(code_sources(), code_set())
    ports = rx_ports()
    assert len(ports) == len(set(ports)) == 6 * 7 + 4 * 6 + 2 * 8 + 6
    assert sorted(ports) == sorted(found)


def test_read_codes_of_a_written_file(tmp_path):
    codes = code_set(tap0=-31, tap5=31, trim_data_odd=-32, level_even=-127, level_odd=127, clock_delay=63)
    write_codes(tmp_path / "codes.param", codes)
    assert read_codes(tmp_path / "codes.param") == codes


@pytest.mark.parametrize("name,value", [("tap3", 32), ("tap0", -32), ("trim_error_even", -33),
                                        ("trim_data_even", 32), ("level_even", 128), ("level_odd", -128),
                                        ("clock_delay", 64), ("tap2", 2.5), ("clock_delay", None)])
def test_read_codes_refuses_a_bad_code(tmp_path, name, value):
    path = tmp_path / "codes.param"
    write_codes(path, code_set(**{name: value}))
    if value is None:
        path.write_text(path.read_text().replace(f"{name}=None", ""))
    with pytest.raises(ValueError):
        read_codes(path)
    with pytest.raises(ValueError):
        lane_deck.deck(tmp_path, path)


def test_read_codes_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_codes(tmp_path / "codes.param")


# KICKBACK
KICK_PERIOD = 2 * UI
KICK_WINDOW = (1e-9, 3e-9)


def kick_wave(time, height, width=20e-12, at=20e-12):
    """A triangular kick of the given height once every 2 UI."""
    phase = np.mod(time - at, KICK_PERIOD)
    return height * np.clip(1 - np.abs(phase - width) / width, 0, None)


def test_kickback_finds_the_height_of_a_periodic_kick():
    time = np.arange(0, 3.2e-9, 0.25e-12)
    assert lane_measure.kickback_pp(time, kick_wave(time, 3e-3), KICK_PERIOD, KICK_WINDOW) == pytest.approx(3e-3, rel=0.03)
    assert lane_measure.kickback_pp(time, kick_wave(time, -1.5e-3), KICK_PERIOD, KICK_WINDOW) == pytest.approx(1.5e-3, rel=0.03)


def test_kickback_ignores_drift_and_steps_that_do_not_repeat():
    time = np.arange(0, 3.2e-9, 0.25e-12)
    drift = 0.02 * time / 1e-9 + 0.1
    lone = np.where((time > 2.0e-9) & (time < 2.03e-9), 4e-3, 0.0)
    found = lane_measure.kickback_pp(time, kick_wave(time, 3e-3) + drift + lone, KICK_PERIOD, KICK_WINDOW)
    assert found == pytest.approx(3e-3, abs=0.5e-3)


def test_kickback_profile_keeps_the_kick_where_it_falls():
    time = np.arange(0, 3.2e-9, 0.25e-12)
    early = lane_measure.periodic_part(time, kick_wave(time, 3e-3, at=20e-12), KICK_PERIOD, KICK_WINDOW)
    late = lane_measure.periodic_part(time, kick_wave(time, 3e-3, at=80e-12), KICK_PERIOD, KICK_WINDOW)
    assert np.argmax(late) - np.argmax(early) == pytest.approx(60e-12 / (KICK_PERIOD / 125), abs=1)


def test_kickback_of_a_quiet_node_is_zero():
    time = np.arange(0, 3.2e-9, 0.25e-12)
    assert lane_measure.kickback_pp(time, np.full_like(time, 0.28), KICK_PERIOD, KICK_WINDOW) < 1e-12


def test_kickback_refuses_a_short_window_or_a_broken_wave():
    time = np.arange(0, 3.2e-9, 0.25e-12)
    values = kick_wave(time, 3e-3)
    with pytest.raises(BAD):
        lane_measure.kickback_pp(time, values, KICK_PERIOD, (1e-9, 1.4e-9))
    with pytest.raises(BAD):
        lane_measure.kickback_pp(time, values, KICK_PERIOD, (1e-9, 4e-9))
    with pytest.raises(BAD):
        lane_measure.kickback_pp(time, np.where(time > 2e-9, np.nan, values), KICK_PERIOD, KICK_WINDOW)
    with pytest.raises(BAD):
        lane_measure.kickback_pp(time[:1], values[:1], KICK_PERIOD, KICK_WINDOW)


def test_kickback_run_refuses_a_victim_level_before_simulating(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("simulated with a bad victim level"))
    for victim in (2, -1, 0.5):
        with pytest.raises(ValueError):
            lane_deck.kickback_run(tmp_path, CODES, victim)


# SEEDED LANE SLICERS
def seeded_deck(folder):
    folder.mkdir()
    lane_deck.deck(folder, CODES)
    return (folder / "slicers_seeded.spice").read_text(), (folder / "rx_lane_seeded.sp").read_text()


def test_lane_slicers_are_the_characterised_copies(tmp_path):
    library, _ = seeded_deck(tmp_path / "lane")
    parts.shared_files(tmp_path)
    assert library == slicers.library((tmp_path / "cells.spice").read_text())
    assert library.count("delvtrand=") > 100


def test_each_lane_slicer_calls_its_own_unit(tmp_path):
    library, receiver = seeded_deck(tmp_path / "lane")
    calls = {line.split()[0]: line.split()[-1] for line in receiver.splitlines() if line.startswith("X")}
    for short, unit in (("de", 0), ("do", 1), ("ee", 2), ("eo", 3)):
        assert calls[f"Xsa{short}"] == f"slicer_sa_u{unit}"
        assert calls[f"Xtrim{short}"] == f"trim_dac_u{unit}"
        assert calls[f"Xsr{short}"] == f"sr_latch_u{unit}"
    assert calls["Xlevelee"] == "level_dac_u2" and calls["Xleveleo"] == "level_dac_u3"
    assert not {"slicer_sa", "trim_dac", "level_dac", "sr_latch"} & set(calls.values())

    bodies = dict(re.findall(r"^\.subckt (slicer_sa_u\d) .*?\n(.*?)^\.ends", library, re.M | re.S))
    assert bodies["slicer_sa_u0"] != bodies["slicer_sa_u1"]


def test_lane_deck_includes_the_seeded_receiver(tmp_path):
    text, _ = lane_deck.deck(tmp_path, CODES)
    included = re.findall(r"^\.include (\S+)$", text, re.M)
    assert str(tmp_path.resolve() / "slicers_seeded.spice") in included
    assert str(tmp_path.resolve() / "rx_lane_seeded.sp") in included
    assert str(spice.CELLS / "rx_lane.sp") not in included


def test_seeded_slicers_refuse_a_receiver_without_the_instance(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    text = (spice.CELLS / "rx_lane.sp").read_text()
    netlist = "".join((spice.CELLS / f"{cell}.sp").read_text() + "\n"
                      for cell in ("slicer_sa", "trim_dac", "level_dac", "sr_latch"))
    (tmp_path / "cells" / "rx_lane.sp").write_text(re.sub(r"^Xsaeo .*\n", "", text, flags=re.M))
    monkeypatch.setattr(spice, "CELLS", tmp_path / "cells")
    with pytest.raises(parts.MissingBlock):
        slicers.seeded_lane(netlist)


def test_rx_lane_takes_the_code_ports_in_deck_order():
    text = (spice.CELLS / "rx_lane.sp").read_text()
    header = re.search(r"^\.subckt rx_lane (.*?)\n(?!\+)", text, re.M | re.S).group(1)
    ports = header.replace("\n+", " ").split()
    codes = rx_ports()
    assert ports[4:4 + len(codes)] == codes
    assert ports.index("ee_level_sign") == ports.index("ee_level6") + 1


# HAND-RUN CODES
def test_hand_run_trains_on_the_parameter_file_of_its_corner(tmp_path, monkeypatch):
    trained = []
    monkeypatch.setattr(training, "train", lambda folder, params: trained.append(params["corner"]) or (
        None, tmp_path / "codes_trained.param", []))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    for corner in ("ss_hot", "tt"):
        monkeypatch.setenv("PLUX_CORNER", corner)
        assert training.trained_codes(tmp_path) == tmp_path / "codes_trained.param"
    assert trained == ["ss_hot", "tt"]


def test_hand_run_refuses_parameters_of_another_corner_or_none(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "train", lambda *args: pytest.fail("trained on the wrong parameters"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("PLUX_CORNER", "ss_hot")
    with pytest.raises(ValueError, match="parameters of tt"):
        training.trained_codes(tmp_path, CODES.parent / "model_tt.params")
    monkeypatch.setenv("PLUX_CORNER", "x1")
    with pytest.raises(ValueError, match="no parameter file"):
        training.trained_codes(tmp_path)
