import math
import re

import numpy as np
import pytest

from plux import txdrive

VDD = 0.7
PS = 1e-12


def seconds(text):
    assert text.endswith("p")
    return float(text[:-1]) * PS


def level(text):
    value = text.strip("{}").replace("vdd", str(VDD))
    factors = [float(f) for f in value.split("*")]
    return math.prod(factors)


def crossings(time, value, rising):
    """Times where a waveform crosses half supply in one direction, by linear interpolation."""
    above = value > VDD / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (VDD / 2 - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# CLOCKS
def pulse(text, phase):
    match = re.search(rf"^Vck{phase} ck{phase}_src 0 pulse\((.*)\)$", text, re.M)
    low, high, delay, rise, fall, width, period = match.group(1).split()
    low, high = level(low), level(high)
    delay, rise, fall, width, period = (seconds(v) for v in (delay, rise, fall, width, period))
    time = np.arange(0, 1.2e-9, 0.01 * PS)
    tau = np.where(time < delay, -1.0, (time - delay) % period)
    value = np.select(
        [tau < 0, tau < rise, tau < rise + width, tau < rise + width + fall],
        [low, low + (high - low) * tau / rise, high, high - (high - low) * (tau - rise - width) / fall],
        low)
    return time, value


@pytest.mark.parametrize("edge", [15 * PS, 10 * PS])
def test_clock_phases_in_quadrature_at_half_duty(edge):
    text, nodes = txdrive.clock_sources(t_edge=edge)
    first_rise = {0: 107.5, 90: 170.0, 180: 232.5, 270: 295.0}  # ps, 15 ps edges
    for phase, start in first_rise.items():
        time, value = pulse(text, phase)
        rises, falls = crossings(time, value, True), crossings(time, value, False)
        expected = start - 7.5 + edge / PS / 2
        assert rises[:4] / PS == pytest.approx(expected + 250 * np.arange(4), abs=0.02)
        assert (falls[falls > rises[0]][:4] - rises[:4]) / PS == pytest.approx(np.full(4, 125.0), abs=0.02)
        assert re.search(rf"^Rck{phase} ck{phase}_src ck{phase}_in 50$", text, re.M)
        assert nodes[f"ck{phase}_in"] == f"ck{phase}_in"


def test_clock_phases_start_in_quadrature():
    text, _ = txdrive.clock_sources()
    start = {phase: pulse(text, phase)[1][0] for phase in (0, 90, 180, 270)}
    assert start == {0: 0.0, 90: 0.0, 180: VDD, 270: VDD}


def test_first_capture_on_every_other_ck0_rise():
    time, value = pulse(txdrive.clock_sources()[0], 0)
    rises = crossings(time, value, True)
    assert txdrive.first_capture(0) == pytest.approx(107.5 * PS)
    assert txdrive.first_capture(1) == pytest.approx(607.5 * PS)
    assert txdrive.first_capture(2) == pytest.approx(rises[4], abs=0.02 * PS)
    assert txdrive.first_capture(1) == pytest.approx(rises[2], abs=0.02 * PS)


@pytest.mark.parametrize("k", [-1, 0.5, math.nan])
def test_first_capture_refuses_a_bad_word(k):
    with pytest.raises(ValueError):
        txdrive.first_capture(k)


def test_clock_sources_refuse_an_edge_longer_than_half_a_period():
    for edge in (0.0, 125 * PS, -5 * PS):
        with pytest.raises(ValueError):
            txdrive.clock_sources(t_edge=edge)


def test_clock_prefix_names_every_node():
    text, nodes = txdrive.clock_sources(prefix="n")
    assert nodes["ck90_in"] == "nck90_in"
    assert re.search(r"^Vnck90 nck90_src 0 pulse", text, re.M)


# WORDS
def pwl(text, prefix, b):
    words = re.search(rf"^V{prefix}d{b} {prefix}d{b}_src 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return np.array([seconds(w) for w in words[0::2]]), np.array([level(w) for w in words[1::2]])


WORDS = [
    [1, 0, 0, 0, 0, 0, 0, 0],
    [0, 1, 1, 0, 1, 0, 0, 1],
    [0, 0, 0, 0, 0, 0, 0, 1],
    [1, 1, 0, 1, 0, 1, 1, 0],
    [1, 0, 1, 1, 0, 0, 1, 1],
]


def test_word_bits_d0_first_at_each_capture():
    text, nodes = txdrive.word_sources("w", sum(WORDS, []))
    for b in range(8):
        time, value = pwl(text, "w", b)
        assert np.all(np.diff(time) > 0)
        assert nodes[f"d{b}"] == f"wd{b}"
        assert re.search(rf"^Rwd{b} wd{b}_src wd{b} 200$", text, re.M)
        for k, word in enumerate(WORDS):
            capture = txdrive.first_capture(k)
            for instant in (capture - 240 * PS, capture, capture + 36 * PS, capture + 240 * PS):
                assert np.interp(instant, time, value) == pytest.approx(word[b] * VDD)


def test_word_changes_half_a_word_from_its_capture_edges():
    text, _ = txdrive.word_sources("w", sum(WORDS, []))
    for b in range(8):
        time, value = pwl(text, "w", b)
        fine = np.arange(0, txdrive.first_capture(len(WORDS)), 0.01 * PS)
        wave = np.interp(fine, time, value)
        changes = np.sort(np.concatenate([crossings(fine, wave, True), crossings(fine, wave, False)]))
        expected = [txdrive.first_capture(k) - 250 * PS for k in range(1, len(WORDS))
                    if WORDS[k][b] != WORDS[k - 1][b]]
        assert changes / PS == pytest.approx(np.array(expected) / PS, abs=0.02)
    for k in range(1, len(WORDS)):
        change = txdrive.first_capture(k) - txdrive.WORD_PERIOD / 2
        assert txdrive.first_capture(k) - change == pytest.approx(250 * PS)
        assert change - txdrive.first_capture(k - 1) == pytest.approx(250 * PS)


@pytest.mark.parametrize("bits", [[], [1, 0, 1], [0] * 12, [0] * 7 + [2], [0] * 7 + [math.nan], [0] * 7 + [None]])
def test_word_sources_refuse_broken_bits(bits):
    with pytest.raises(ValueError):
        txdrive.word_sources("w", bits)


def test_word_sources_refuse_an_edge_longer_than_a_word():
    with pytest.raises(ValueError):
        txdrive.word_sources("w", [0] * 8, t_edge=600 * PS)


# CONTROL BITS AND DIVIDER
def test_code_sources_levels_and_resistors():
    text, nodes = txdrive.code_sources("x", {"seg_en0": 1, "seg_en1": 0, "mid": 1})
    assert text.splitlines() == [
        "* CONTROL BITS",
        "Vxseg_en0 xseg_en0_reg 0 {1*vdd}", "Rxseg_en0 xseg_en0_reg xseg_en0 {1000*res_scale}",
        "Vxseg_en1 xseg_en1_reg 0 {0*vdd}", "Rxseg_en1 xseg_en1_reg xseg_en1 {1000*res_scale}",
        "Vxmid xmid_reg 0 {1*vdd}", "Rxmid xmid_reg xmid {1000*res_scale}"]
    assert nodes == {"seg_en0": "xseg_en0", "seg_en1": "xseg_en1", "mid": "xmid"}


@pytest.mark.parametrize("value", [2, 0.5, "0", None, math.nan])
def test_code_sources_refuse_a_level_that_is_not_a_bit(value):
    with pytest.raises(ValueError):
        txdrive.code_sources("x", {"seg_en0": 1, "mid": value})


def test_divider_start_holds_clk2g_low():
    assert txdrive.divider_start("xtxv", "clk2g_v", 0.665) == ".ic v(clk2g_v)=0 v(xtxv.xdiv.qb)=0.665\n"


@pytest.mark.parametrize("vdd", [0.0, -0.7, math.nan, math.inf])
def test_divider_start_refuses_a_bad_supply(vdd):
    with pytest.raises(ValueError):
        txdrive.divider_start("xlane", "clk2g", vdd)


def test_divider_hold_holds_y_at_the_supply():
    assert txdrive.divider_hold("xtxa", 0.735) == ".ic v(xtxa.xdiv.y)=0.735\n"


@pytest.mark.parametrize("vdd", [0.0, -0.7, float("nan")])
def test_divider_hold_refuses_a_bad_supply(vdd):
    with pytest.raises(ValueError):
        txdrive.divider_hold("xlane", vdd)
