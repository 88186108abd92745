import re

import numpy as np
import pytest

from plux import slicer_deck, slicers
from plux.codes import bits


def pwl(text, node):
    words = re.search(rf"^Vin{node} s{node} 0 PWL\((.*)\)$", text, re.M).group(1).split()
    return np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)


def test_sample_time_is_mid_falling_edge():
    assert slicer_deck.sample_time(0) == pytest.approx(107.5e-12)
    assert slicer_deck.sample_time(3) == pytest.approx(482.5e-12)


def test_data_sources_hold_each_level_at_its_sample():
    levels = [0.15, -0.005, 0.005, -0.15]
    text = slicer_deck.data_sources(levels, 0.28)
    time_p, value_p = pwl(text, "p")
    time_n, value_n = pwl(text, "n")
    assert np.all(np.diff(time_p) > 0) and np.array_equal(time_p, time_n)
    for k, level in enumerate(levels):
        instant = slicer_deck.sample_time(k)
        positive, negative = np.interp(instant, time_p, value_p), np.interp(instant, time_n, value_n)
        assert positive - negative == pytest.approx(level, abs=1e-9)
        assert (positive + negative) / 2 == pytest.approx(0.28, abs=1e-9)


def test_data_sources_refuse_no_level():
    with pytest.raises(ValueError):
        slicer_deck.data_sources([], 0.28)


def test_code_sources_lsb_first():
    assert slicer_deck.code_sources("t", bits(5, 3)).splitlines() == [
        "Vt0 t0 0 {vdd*1}", "Vt1 t1 0 {vdd*0}", "Vt2 t2 0 {vdd*1}"]


@pytest.mark.parametrize("threshold,guess", [(3.3, 0.0), (-50.7, 0.0), (181.0, 190.0), (140.2, 100.0)])
def test_flip_point_finds_threshold(threshold, guess):
    found = slicer_deck.flip_point(lambda mv: mv > threshold, guess, 12.0, 9)
    assert found == pytest.approx(threshold, abs=0.08)  # 72 mV bracket after two widenings


@pytest.mark.parametrize("answer", [True, False])
def test_flip_point_refuses_a_stuck_decision(answer):
    with pytest.raises(ValueError):
        slicer_deck.flip_point(lambda mv: answer, 0.0, 12.0, 9)


def test_timing_figures():
    values = {"slicer2": 21e-12, "slicer3": 23e-12, "latch2": 35e-12, "latch3": 38e-12,
              "slicer_current": -40e-6, "dac_current": -12e-6}
    assert slicer_deck.timing_figures(values, 0.7) == pytest.approx({
        "slicer_clk_to_q_rise_ps": 21.0, "slicer_clk_to_q_fall_ps": 23.0,
        "latch_clk_to_q_rise_ps": 35.0, "latch_clk_to_q_fall_ps": 38.0,
        "slicer_latch_current_ua": 40.0, "trim_dac_current_ua": 12.0, "slicer_latch_power_uw": 28.0})
    del values["latch3"]
    with pytest.raises(KeyError):
        slicer_deck.timing_figures(values, 0.7)


def test_trim_figures():
    trim = {-32: -60.0, -1: -0.5, 0: 1.5, 1: 3.6, 31: 66.0}
    assert slicers.trim_figures(trim) == pytest.approx({
        "offset_code0_mv": 1.5, "trim_step_mv": 2.0, "trim_step_near_zero_mv": 2.05,
        "trim_span_negative_mv": -61.5, "trim_span_positive_mv": 64.5})
    assert slicers.trim_step(-60.0, 66.0) == pytest.approx(2.0)
    del trim[1]
    with pytest.raises(KeyError):
        slicers.trim_figures(trim)


def test_level_figures():
    level = {0: 1.0, 1: 3.2, 64: 161.0, 127: 319.0}
    assert slicer_deck.level_figures(level, 385.0, 1.5) == pytest.approx({
        "level_step_mv": 318.0 / 127, "level_step_first_mv": 2.2, "level_step_lower_half_mv": 2.5,
        "level_span_mv": 318.0, "level_with_trim_mv": 383.5})
    del level[64]
    with pytest.raises(KeyError):
        slicer_deck.level_figures(level, 385.0, 1.5)


def test_negative_level_figures():
    level = {0: 1.0, -1: -1.4, -64: -151.0, -127: -303.8}
    assert slicer_deck.negative_level_figures(level, -372.0, 1.5) == pytest.approx({
        "level_step_negative_mv": 304.8 / 127, "level_step_negative_first_mv": 2.4,
        "level_step_negative_lower_half_mv": 2.375, "level_span_negative_mv": -304.8,
        "level_with_trim_negative_mv": -373.5})
    del level[-1]
    with pytest.raises(KeyError):
        slicer_deck.negative_level_figures(level, -372.0, 1.5)


@pytest.mark.parametrize("level,bits", [(-100, "0 0 1 0 0 1 1 1"), (100, "0 0 1 0 0 1 1 0"), (0, "0 0 0 0 0 0 0 0")])
def test_slicer_deck_drives_level_magnitude_and_sign(tmp_path, level, bits):
    text = slicer_deck.deck(tmp_path, [0.0] * 3, 0, level=level)
    found = re.findall(r"^Vl(\d) l\d 0 \{vdd\*(\d)\}$", text, re.M)
    assert " ".join(value for _, value in sorted(found, key=lambda item: int(item[0]))) == bits
    assert "Xlevel l0 l1 l2 l3 l4 l5 l6 l7 refp refn vdda 0 level_dac" in text
