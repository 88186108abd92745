import numpy as np
import pytest

from plux import prbs, tx_lane, txdrive
from plux.txdrive import UI

PS = 1e-12
VDD = 0.7
LOW, HIGH = 0.425, 0.625  # about the 0.75 VDD threshold
EDGE = 10 * PS


def pad_wave(bits, latency, step=0.25 * PS):
    """The pad with bit n starting latency after its word's capture edge, and linear 10 ps edges."""
    starts = np.array([txdrive.first_capture(n // 8) + latency + (n % 8) * UI for n in range(len(bits))])
    time = np.arange(0, starts[-1] + 4 * UI, step)
    levels = np.where(np.array(bits) > 0, HIGH, LOW)
    volts = np.full_like(time, levels[0])
    for n in range(1, len(bits)):
        ramp = np.clip((time - starts[n] + EDGE / 2) / EDGE, 0, 1)
        volts = np.where(time >= starts[n] - EDGE / 2, levels[n - 1] + ramp * (levels[n] - levels[n - 1]), volts)
    return time, volts


def clock_wave(time, duty=0.5, period=2 * UI, delay=20 * PS):
    phase = ((time - delay) / period) % 1
    return np.where(phase < duty, HIGH, LOW)


def test_pad_finds_the_latency_levels_and_edges():
    bits = prbs.prbs(7, 8 * tx_lane.WORDS)
    time, volts = pad_wave(bits, 303 * PS)
    pad = tx_lane.Pad(time, volts, bits, VDD)
    assert pad.errors == 0
    assert list(pad.measured) == bits[8 * tx_lane.SKIPPED_WORDS:]
    assert pad.latency == pytest.approx(303 * PS, abs=0.1 * PS)
    assert pad.levels() == pytest.approx((LOW, HIGH))
    assert pad.transition(LOW, HIGH, 1) == pytest.approx(0.6 * EDGE, abs=0.3 * PS)
    assert pad.transition(LOW, HIGH, -1) == pytest.approx(0.6 * EDGE, abs=0.3 * PS)
    assert pad.edge_spread() < 0.3 * PS


def test_pad_counts_flipped_bits():
    bits = prbs.prbs(7, 8 * tx_lane.WORDS)
    sent = list(bits)
    for n in (20, 50, 51):
        sent[n] ^= 1
    time, volts = pad_wave(bits, 303 * PS)
    assert tx_lane.Pad(time, volts, sent, VDD).errors == 3


def test_forwarded_clock_period_duty_and_shift():
    bits = prbs.prbs(7, 8 * tx_lane.WORDS)
    time, volts = pad_wave(bits, 303 * PS)
    pad = tx_lane.Pad(time, volts, bits, VDD)
    period, duty, _ = pad.clock(clock_wave(time, duty=0.45))
    assert period == pytest.approx(2 * UI, abs=0.1 * PS)
    assert duty == pytest.approx(45.0, abs=0.2)
    _, _, shift = pad.clock(clock_wave(time))
    rise = 20 * PS - txdrive.first_capture(0)
    expected = (rise - (pad.phase % UI) + UI / 2) % UI - UI / 2
    assert shift == pytest.approx(expected, abs=1.5 * PS)


def test_a_flat_pad_is_refused():
    bits = prbs.prbs(7, 8 * tx_lane.WORDS)
    time = np.arange(0, 8e-9, PS)
    with pytest.raises(tx_lane.PadError):
        tx_lane.Pad(time, np.full_like(time, HIGH), bits, VDD)


def test_supply_power_over_the_middle_words():
    time = np.arange(0, 8e-9, PS)
    waves = {"time": time, "i(vtx)": np.full_like(time, -2e-3), "i(vfwd)": np.full_like(time, -0.5e-3)}
    assert tx_lane.supply_power(waves, VDD) == pytest.approx((1.4e-3, 0.35e-3))
