from pathlib import Path

import numpy as np
import pytest

from plux import bits, energy, eye, prbs, wave

CASES = Path(__file__).parent / "cases"


# PRBS
@pytest.mark.parametrize("order,lag", [(7, 6), (9, 5), (11, 9)])
def test_prbs_period_weight_and_recurrence(order, lag):
    period = 2**order - 1
    sequence = prbs.prbs(order, 2 * period)
    assert sequence[:period] == sequence[period:]
    assert sum(sequence[:period]) == 2 ** (order - 1)
    for n in range(order, 2 * period):
        assert sequence[n] == sequence[n - order] ^ sequence[n - lag]
    for shift in range(1, period):
        assert sequence[shift:shift + period] != sequence[:period]


def test_prbs_rejects_unknown_order_and_zero_state():
    with pytest.raises(ValueError):
        prbs.prbs(8, 10)
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, state=0)


# WAVEFORM FILES
def test_wave_reads_named_columns():
    data = wave.read(CASES / "wave_good.txt", ["v(b)", "v(a)"])
    assert data["time"][1] == pytest.approx(1e-11)
    assert list(data["v(a)"]) == pytest.approx([0, 0.35, 0.7])
    assert list(data["v(b)"]) == pytest.approx([0.7, 0.35, 0])


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "wave_backwards.txt", "no_such_file.txt"])
def test_wave_refuses_bad_files(name):
    with pytest.raises(wave.WaveError):
        wave.read(CASES / name, ["v(a)"])


def test_wave_refuses_missing_column():
    with pytest.raises(wave.WaveError):
        wave.read(CASES / "wave_good.txt", ["v(c)"])


# BIT SAMPLING AND ALIGNMENT
def test_sample_reads_levels_at_instants():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.7, 0.7, 0.0, 0.0])
    assert bits.sample(time, values, [0.25, 0.75, 1.5, 2.75, 3.5], 0.35) == [0, 1, 1, 0, 0]
    with pytest.raises(ValueError):
        bits.sample(time, values, [4.5], 0.35)


def test_align_finds_shift_and_counts_errors():
    sent = prbs.prbs(7, 200)
    received = sent[5:5 + 127]
    received[10] ^= 1
    received[90] ^= 1
    found = bits.align(sent, received, 40)
    assert (found.shift, found.errors, found.bits) == (5, 2, 127)


def test_align_keeps_the_best_shift_in_either_order():
    sent = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1]
    # shift 1 is exact, shift 3 has errors
    assert bits.align(sent, sent[1:7], 3).shift == 1
    # shift 3 is exact, shift 1 has errors
    assert bits.align(sent, sent[3:9], 3).shift == 3


def test_align_refuses_short_or_bad_input():
    with pytest.raises(ValueError):
        bits.align([0, 1, 0], [0, 1, 0], 2)
    with pytest.raises(ValueError):
        bits.align([0, 1, 2, 0], [0, 1], 1)
    with pytest.raises(ValueError):
        bits.align([0, 1], [], 1)
    with pytest.raises(ValueError):
        bits.align([0, 1, 0], [0, 1], -1)


# EYE
def test_eye_height_is_worst_one_minus_worst_zero():
    time = np.arange(8.0)
    sent = [1, 0, 1, 0, 1, 1, 0, 0]
    diff = np.array([0.10, -0.05, 0.07, -0.02, 0.12, 0.10, -0.08, -0.05])
    assert eye.eye_height(time, diff, time, sent) == pytest.approx(0.09)
    # the worst one and zero exchanged in place
    diff_swapped = np.array([0.07, -0.02, 0.10, -0.05, 0.12, 0.10, -0.08, -0.05])
    assert eye.eye_height(time, diff_swapped, time, sent) == pytest.approx(0.09)
    assert eye.eye_height(time, 2 * diff, time, sent) == pytest.approx(0.18)


def test_eye_height_is_negative_for_inverted_bits():
    time = np.arange(4.0)
    diff = np.array([0.1, -0.1, 0.1, -0.1])
    assert eye.eye_height(time, diff, time, [1, 0, 1, 0]) == pytest.approx(0.2)
    assert eye.eye_height(time, diff, time, [0, 1, 0, 1]) == pytest.approx(-0.2)


def test_eye_height_needs_both_levels_and_matching_lengths():
    time = np.arange(3.0)
    with pytest.raises(ValueError):
        eye.eye_height(time, np.ones(3), time, [1, 1, 1])
    with pytest.raises(ValueError):
        eye.eye_height(time, np.ones(3), time, [1, 0])


def test_crossings_of_a_sine():
    time = np.linspace(0, 2e-9, 20001)
    values = 0.3 * np.cos(2 * np.pi * 1e9 * time) + 0.5
    found = eye.crossings(time, values, 0.5)
    assert found == pytest.approx([0.25e-9, 0.75e-9, 1.25e-9, 1.75e-9], abs=1e-13)
    assert eye.crossings(time, values, 0.65) == pytest.approx([1 / 6 * 1e-9, 5 / 6 * 1e-9, 7 / 6 * 1e-9, 11 / 6 * 1e-9], abs=1e-13)
    assert len(eye.crossings(time, values, 0.9)) == 0


def test_edge_offset_sign_and_scale():
    reference = np.arange(10) * 62.5e-12
    late = reference[2:6] + 6.25e-12
    early = reference[2:6] - 12.5e-12
    assert eye.edge_offset(late, reference, 62.5e-12) == pytest.approx(0.1)
    assert eye.edge_offset(early, reference, 62.5e-12) == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        eye.edge_offset([], reference, 62.5e-12)


# ENERGY
def test_average_power_of_known_currents():
    time = np.linspace(0, 1e-9, 101)
    assert energy.average_power(time, np.full(101, 1e-3), 0.7, 0, 1e-9) == pytest.approx(0.7e-3)
    ramp = np.linspace(0, 2e-3, 101)
    assert energy.average_power(time, ramp, 0.7, 0, 1e-9) == pytest.approx(0.7e-3, rel=1e-4)
    assert energy.average_power(time, ramp, 0.7, 0.5e-9, 1e-9) == pytest.approx(1.05e-3, rel=1e-4)
    assert energy.average_power(time, -ramp, 0.7, 0, 1e-9) == pytest.approx(-0.7e-3, rel=1e-4)


def test_average_power_refuses_window_outside_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy.average_power(time, np.ones(11), 0.7, 0, 2e-9)
    with pytest.raises(ValueError):
        energy.average_power(time, np.ones(11), 0.7, 0.8e-9, 0.2e-9)


def test_energy_per_bit():
    assert energy.energy_per_bit(22.6e-3, 62.5e-12) == pytest.approx(1.4125e-12)
    with pytest.raises(ValueError):
        energy.energy_per_bit(1e-3, 0)
