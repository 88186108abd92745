import math
import random
import re

import numpy as np
import pytest

from plux import clock_path, spice
from plux.codes import DELAY_CODES

PS = 1e-12
PERIOD = clock_path.PERIOD
VDD = 0.7
BROKEN = (spice.SimulationError, ValueError)


# CLOCK PATH
def clock_measures():
    start = 14 * PERIOD + 3 * PS
    return {
        "ck_rise14": start, "ck_rise15": start + PERIOD, "ck_fall14": start + 62.0 * PS,
        # ckp falls first, so its 14th fall comes before its 14th rise
        "ckp_rise14": start + 20 * PS, "ckp_rise15": start + 20 * PS + PERIOD, "ckp_fall14": start - 40.5 * PS,
        "ckn_fall14": start + 20.8 * PS + PERIOD, "ckn_rise14": start - 40.8 * PS,
        "clk_current": -380e-6,
        "sclk_even_fall14": 14 * PERIOD + 40 * PS, "sclk_odd_fall14": 15 * PERIOD + 102.5 * PS,
    }


def test_clock_figures_known_edges():
    figures, phases = clock_path.clock_figures(clock_measures(), VDD)
    assert list(figures) == ["ck_duty_error_ps", "ckp_duty_error_ps", "ckp_ckn_skew_rise_ps",
                             "ckp_ckn_skew_fall_ps", "clock_path_uw"]
    assert figures["ck_duty_error_ps"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["ckp_duty_error_ps"] == pytest.approx(2.0, abs=1e-6)
    assert figures["ckp_ckn_skew_rise_ps"] == pytest.approx(0.8, abs=1e-6)
    assert figures["ckp_ckn_skew_fall_ps"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["clock_path_uw"] == pytest.approx(266.0)
    assert phases["even"] == pytest.approx(40 * PS, abs=1e-18)
    assert phases["odd"] == pytest.approx(102.5 * PS, abs=1e-18)


def test_clock_figures_swapped_edges_flip_the_duty_error():
    m = clock_measures()
    m["ck_rise14"], m["ck_fall14"] = m["ck_fall14"], m["ck_rise14"]
    m["ck_rise15"] = m["ck_rise14"] + PERIOD
    figures, _ = clock_path.clock_figures(m, VDD)
    assert figures["ck_duty_error_ps"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("name,value", [
    ("ck_fall14", None), ("ckn_rise14", None), ("clk_current", None), ("sclk_odd_fall14", None),
    ("ckp_fall14", math.nan), ("ck_rise15", 16 * PERIOD + 3 * PS), ("ckp_rise15", 14 * PERIOD),
    ("clk_current", 0.0), ("clk_current", 2e-4), ("clk_current", math.nan),
])
def test_clock_figures_refuse_missing_or_bad_measures(name, value):
    m = clock_measures()
    if value is None:
        del m[name]
    else:
        m[name] = value
    with pytest.raises(BROKEN):
        clock_path.clock_figures(m, VDD)


def test_supply_power():
    assert clock_path.supply_power_uw(-140e-6, VDD) == pytest.approx(98.0)
    for current in (0.0, 1e-6, math.nan):
        with pytest.raises(ValueError):
            clock_path.supply_power_uw(current, VDD)


def test_fold_into_one_period():
    assert clock_path.fold(PERIOD + 0.8 * PS) == pytest.approx(0.8 * PS)
    assert clock_path.fold(-PERIOD - 0.3 * PS) == pytest.approx(-0.3 * PS)
    assert clock_path.fold(70 * PS) == pytest.approx(-55 * PS)


# LATCH DELAY
def latch_measures():
    m = {}
    for p, base, delays in [("e", 40 * PS, [27, 28, 29, 30]), ("o", 102.5 * PS, [25, 26, 27, 28])]:
        for k, delay in enumerate(delays, start=1):
            clock = (6 + k) * PERIOD + base
            m[f"t{p}_{k}"] = clock
            m[f"b{p}_{k}"] = clock + delay * PS
    m["be_2"] -= PERIOD  # latch crossing counted one cycle early
    return m


def test_latch_delay_mean_of_both_phases():
    assert clock_path.latch_delay(latch_measures()) == pytest.approx(27.5 * PS, abs=1e-18)


@pytest.mark.parametrize("name,value", [("bo_4", None), ("te_1", None), ("be_3", math.nan)])
def test_latch_delay_refuses_missing_or_bad_measures(name, value):
    m = latch_measures()
    if value is None:
        del m[name]
    else:
        m[name] = value
    with pytest.raises(BROKEN):
        clock_path.latch_delay(m)


# WORDS
def word_measures(words):
    rng = random.Random(3)
    levels = {}
    for outputs in clock_path.OUTPUTS.values():
        for net in outputs:
            for k in range(1, words + 1):
                levels[f"{net}_w{k}"] = rng.choice([0.02, 0.68])
    return levels


def test_sample_words_in_output_order():
    m = word_measures(3)
    sampled = clock_path.sample_words(m, 3, VDD / 2)
    assert sorted(sampled) == ["de", "do", "ee", "eo"]
    for name, outputs in clock_path.OUTPUTS.items():
        assert sampled[name] == [[int(m[f"{net}_w{k}"] > 0.35) for net in outputs] for k in (1, 2, 3)]
    assert len(sampled["ee"][0]) == 1


@pytest.mark.parametrize("name,value", [("qo2_w2", None), ("err_even_w3", None), ("qe0_w1", math.nan)])
def test_sample_words_refuse_missing_or_bad_levels(name, value):
    m = word_measures(3)
    if value is None:
        del m[name]
    else:
        m[name] = value
    with pytest.raises(BROKEN):
        clock_path.sample_words(m, 3, VDD / 2)
    with pytest.raises(ValueError):
        clock_path.sample_words(word_measures(3), 0, VDD / 2)


def capture(bits, offset, words, width, position, flips=()):
    """Words as a demux would give them for a stream sent with the given bit offset."""
    sampled = []
    for k in range(words):
        word = []
        for i in range(width):
            n = offset + 4 * k + position + i
            word.append(bits[n] ^ (n in flips) if 0 <= n < len(bits) else 0)
        sampled.append(word)
    return sampled


RANDOM = random.Random(5)
BITS = [RANDOM.randint(0, 1) for _ in range(4 * 38)]


@pytest.mark.parametrize("offset", [-8, -3, 0, 5, 7])
def test_align_finds_the_sent_offset(offset):
    sampled = capture(BITS, offset, 36, 4, 0)
    assert clock_path.align(sampled, BITS, 4, 0, 3) == (offset, 0, len(list(
        clock_path.slots(sampled, BITS, offset, 4, 0, 3))))


def test_align_counts_the_wrong_bits():
    sampled = capture(BITS, -3, 36, 4, 0, flips={20, 21, 90})
    assert clock_path.align(sampled, BITS, 4, 0, 3) == (-3, 3, 132)
    sampled = capture(BITS, -4, 36, 1, 2, flips={50})
    assert clock_path.align(sampled, BITS, 4, 2, 3) == (-4, 1, 33)


@pytest.mark.parametrize("sampled,bits,skip", [([], BITS, 3), (capture(BITS, 0, 3, 4, 0), BITS, 3),
                                               (capture(BITS, 0, 36, 4, 0), [], 3)])
def test_align_refuses_no_overlap(sampled, bits, skip):
    with pytest.raises(ValueError):
        clock_path.align(sampled, bits, 4, 0, skip)


def test_word_lag_between_streams():
    phases = {"even": 40 * PS, "odd": 102.5 * PS}
    assert clock_path.word_lag(phases, -3, -3) == pytest.approx(62.5 * PS)
    assert clock_path.word_lag(phases, -4, -3) == pytest.approx(187.5 * PS)
    assert clock_path.word_lag(phases, -3, -4) == pytest.approx(-62.5 * PS)


NETS = ["qe0", "qe1", "qo0", "qo1"]


@pytest.mark.parametrize("order", [NETS, NETS[::-1]])
def test_settle_time_keeps_the_latest(order):
    rise = 3.2e-9
    m = {"word_rise": rise, "qe0_settle": rise + 8 * PS, "qe1_settle": rise + 4 * PERIOD + 3 * PS,
         "qo0_settle": rise - 4 * PERIOD + 10 * PS, "qo1_settle": rise + 9.5 * PS}
    assert clock_path.settle_time(m, order) == pytest.approx(10 * PS, abs=1e-18)


@pytest.mark.parametrize("name,value", [("word_rise", None), ("qo1_settle", None), ("qe1_settle", math.nan)])
def test_settle_time_refuses_missing_or_bad_measures(name, value):
    rise = 3.2e-9
    m = {"word_rise": rise, **{f"{net}_settle": rise + 8 * PS for net in NETS}}
    if value is None:
        del m[name]
    else:
        m[name] = value
    with pytest.raises(BROKEN):
        clock_path.settle_time(m, NETS)
    with pytest.raises(ValueError):
        clock_path.settle_time({"word_rise": rise}, [])


# SETUP AND HOLD
TOGGLES = [n % 2 for n in range(48)]


def ramp_up(n):
    return (n - 24) * 5 * PS


def ramp_down(n):
    return (24 - n) * 5 * PS


@pytest.mark.parametrize("ramp,failing", [
    (ramp_up, [20, 35, -15, -40]),
    (ramp_down, [35, 20, -40, -15]),
])
def test_margins_keep_the_smallest_failing_offset(ramp, failing):
    offsets = [ramp(n) for n in range(48)]
    flips = {offsets.index(r * PS) for r in failing}
    sampled = capture(TOGGLES, -3, 10, 4, 0, flips)
    setup, hold = clock_path.margins(sampled, TOGGLES, -3, offsets, 4, 0, 3)
    assert setup == pytest.approx(20 * PS)
    assert hold == pytest.approx(15 * PS)


def test_margins_keep_setup_and_hold_apart():
    offsets = [ramp_up(n) for n in range(48)]
    late_only = capture(TOGGLES, -3, 10, 4, 0, {offsets.index(30 * PS)})  # bits 9 to 36, -75 to 60 ps
    assert clock_path.margins(late_only, TOGGLES, -3, offsets, 4, 0, 3) == pytest.approx((30 * PS, 75 * PS))
    early_only = capture(TOGGLES, -3, 10, 4, 0, {offsets.index(-30 * PS)})
    assert clock_path.margins(early_only, TOGGLES, -3, offsets, 4, 0, 3) == pytest.approx((60 * PS, 30 * PS))


def test_margins_without_failure_report_the_bench_span():
    lead, step, span = 16, 2 * PS, 70 * PS
    count = 4 * (23 + 2)
    ramp = [min(span, -span + max(0, n - lead) * step) for n in range(count)]
    bits = [n % 2 for n in range(count)]
    for offset, width, position in [(-3, 4, 0), (-4, 1, 2)]:
        sampled = capture(bits, offset, 23, width, position)
        assert clock_path.margins(sampled, bits, offset, ramp, 4, position, 3) == pytest.approx((span, span))


def test_margins_refuse_a_ramp_they_do_not_cover():
    offsets = [ramp_up(n) for n in range(48)]
    short = capture(TOGGLES, -3, 6, 4, 0)  # bits 9 to 23, all before zero offset
    with pytest.raises(ValueError):
        clock_path.margins(short, TOGGLES, -3, offsets, 4, 0, 3)
    with pytest.raises(ValueError):
        clock_path.margins([], TOGGLES, -3, offsets, 4, 0, 3)
    offsets[30] = math.nan
    with pytest.raises(ValueError):
        clock_path.margins(capture(TOGGLES, -3, 10, 4, 0), TOGGLES, -3, offsets, 4, 0, 3)


# DELAY LINE
LEAD, SLOT = 4, 4


def delay_measures(delay=lambda code: (48 + 1.35 * code) * PS, spread=2 * PS):
    """ck edges and cko edges for the code stepping of the delay run; rise is slower than fall by spread."""
    m = {}
    cycles = LEAD + DELAY_CODES * SLOT
    for c in range(1, cycles + 1):
        code = min(max(0, (c - 1 - LEAD) // SLOT), DELAY_CODES - 1)
        m[f"ck_rise{c}"] = c * PERIOD + 3 * PS
        m[f"ck_fall{c}"] = c * PERIOD + 65.5 * PS
        m[f"cko_rise{c}"] = m[f"ck_rise{c}"] + delay(code) + spread / 2
        m[f"cko_fall{c}"] = m[f"ck_fall{c}"] + delay(code) - spread / 2
    return m


def test_code_delays_average_both_edges():
    delays = clock_path.code_delays(delay_measures(), LEAD, SLOT)
    assert np.array(delays) / PS == pytest.approx(48 + 1.35 * np.arange(64), abs=1e-6)


def test_code_delays_follow_a_rise_only_shift():
    m = delay_measures(spread=0)
    for name in [k for k in m if k.startswith("cko_rise")]:
        m[name] += 4 * PS
    delays = clock_path.code_delays(m, LEAD, SLOT)
    assert np.array(delays) / PS == pytest.approx(50 + 1.35 * np.arange(64), abs=1e-6)


@pytest.mark.parametrize("change", ["no cko", "no ck edge", "nan cko", "nan ck"])
def test_code_delays_refuse_missing_or_bad_edges(change):
    m = delay_measures()
    if change == "no cko":
        m = {k: v for k, v in m.items() if not (k.startswith("cko_fall") and v > 200 * PERIOD)}
    elif change == "no ck edge":
        del m[f"ck_rise{LEAD + 10 * SLOT + 2}"]
    elif change == "nan cko":
        m["cko_rise100"] = math.nan
    else:
        m[f"ck_fall{LEAD + 2}"] = math.nan
    with pytest.raises(BROKEN):
        clock_path.code_delays(m, LEAD, SLOT)


def table(steps):
    return list(48 * PS + np.concatenate([[0.0], np.cumsum(steps)]) * PS)


@pytest.mark.parametrize("large,small", [(10, 40), (40, 10)])
def test_delay_figures_keep_the_extreme_steps(large, small):
    steps = np.full(63, 1.35)
    steps[large], steps[small] = 2.0, 0.9
    figures = clock_path.delay_figures(table(steps))
    assert list(figures) == ["delay_code0_ps", "delay_range_ps", "delay_step_max_ps", "delay_step_min_ps",
                             "delay_step_mean_ps"]
    assert figures["delay_code0_ps"] == pytest.approx(48.0)
    assert figures["delay_range_ps"] == pytest.approx(61 * 1.35 + 2.9)
    assert figures["delay_step_max_ps"] == pytest.approx(2.0)
    assert figures["delay_step_min_ps"] == pytest.approx(0.9)
    assert figures["delay_step_mean_ps"] == pytest.approx((61 * 1.35 + 2.9) / 63)


def test_delay_figures_show_a_backward_step():
    steps = np.full(63, 1.35)
    steps[31] = -0.2
    assert clock_path.delay_figures(table(steps))["delay_step_min_ps"] == pytest.approx(-0.2)
    falling = clock_path.delay_figures(table(np.full(63, 1.35))[::-1])
    assert falling["delay_range_ps"] == pytest.approx(-63 * 1.35)
    assert falling["delay_step_max_ps"] == pytest.approx(-1.35)


@pytest.mark.parametrize("case", ["short", "empty", "nan", "zero", "negative"])
def test_delay_figures_refuse_a_broken_table(case):
    delays = table(np.full(63, 1.35))
    if case == "short":
        delays = delays[:-1]
    elif case == "empty":
        delays = []
    elif case == "nan":
        delays[20] = math.nan
    elif case == "zero":
        delays[0] = 0.0
    else:
        delays[5] = -1 * PS
    with pytest.raises(ValueError):
        clock_path.delay_figures(delays)


# DRIVERS
def test_code_sources_lsb_first():
    assert clock_path.code_sources(5, VDD).splitlines() == [
        "Vcode0 code0 0 0.7", "Vcode1 code1 0 0.0", "Vcode2 code2 0 0.7",
        "Vcode3 code3 0 0.0", "Vcode4 code4 0 0.0", "Vcode5 code5 0 0.0"]
    for code in (64, -1):
        with pytest.raises(ValueError):
            clock_path.code_sources(code, VDD)


def test_stream_bit_starts_at_its_offset():
    bits = [0, 1, 1, 0, 1]
    offsets = [0.0, 27 * PS, -43 * PS, 30 * PS, 5 * PS]
    text = clock_path.stream("de", bits, 40 * PS, offsets, VDD)
    words = re.search(r"^Vde de_src 0 PWL\((.*)\)$", text, re.M).group(1).split()
    time, value = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    for n in range(1, len(bits)):
        start = 40 * PS + n * PERIOD + offsets[n]
        assert np.interp(start + 6 * PS, time, value) == pytest.approx(bits[n] * VDD)
        assert np.interp(start - 6 * PS, time, value) == pytest.approx(bits[n - 1] * VDD)
    assert "Rde de_src de 2000" in text


def test_stream_refuses_overlapping_bits():
    with pytest.raises(ValueError):
        clock_path.stream("de", [0, 1, 0], 40 * PS, [0.0, 0.0, -PERIOD], VDD)


def test_word_figures_in_print_order():
    found = {"de": (-3, 0, 132), "do": (-3, 1, 132), "ee": (-4, 0, 33), "eo": (-4, 2, 33)}
    m = {"word_rise": 3.2e-9, **{f"{net}_settle": 3.2e-9 + 8 * PS for net in NETS + ["qe2", "qe3", "qo2", "qo3"]},
         "dig_current": -100e-6, "clk_current": -400e-6}
    phases = {"even": 40 * PS, "odd": 102.5 * PS}
    figures = list(clock_path.word_figures(phases, 36, found, m, VDD))
    assert figures[:4] == [("words_checked", 33), ("de_bit_offset", -3), ("de_errors", 0), ("de_bits_checked", 132)]
    assert [name for name, _ in figures[4:13]] == [f"{stream}_{figure}" for stream in ("do", "ee", "eo")
                                                   for figure in ("bit_offset", "errors", "bits_checked")]
    assert dict(figures[13:]) == pytest.approx({"odd_q0_after_even_q0_ps": 62.5, "word_settle_after_clk2g_rise_ps": 8.0,
                                                "word_path_uw": 70.0, "clock_path_with_data_uw": 280.0})
