import math
import re
from pathlib import Path

import numpy as np
import pytest

from plux import canceller, characterise, lane_deck, model_file, slicers, spice, training, txdrive
from plux import crosstalk as study
from plux.codes import CODE_RANGES

CASES = Path(__file__).resolve().parent / "cases"


# PARAMETER FILE

def known_params(points=5):
    grid = np.arange(points)
    return {
        "corner": "tt", "ui_ps": 62.5, "grid_ps": 2.0, "origin_ps": -4.0, "points": points,
        "response": {name: list(0.001 * (k + 1) * np.sin(grid + k)) for k, name in enumerate(model_file.RESPONSES)},
        "zero_level_mv": -46.5, "tap_zero_mv": [-46.8, -46.3, -46.2, -46.8, -46.3, -46.2],
        **{f"tap_weight {t}": [0.0134 * c * (1 + 0.01 * t) for c in range(-31, 32)] for t in range(6)},
        "sample_ps": [80.0 + 1.3 * c for c in range(64)], "odd_skew_ps": 0.3,
        "trim_step_mv": 2.08, "level_step_mv": -2.7, "level_step_negative_mv": 2.4,
        "slicer_offset_mv": [-1.7, 13.0, -4.8, -5.8],
        "noise_mv_rms": 1.0, "jitter_ui_rms": 0.02,
    }


def test_parameter_round_trip(tmp_path):
    params = known_params()
    path = tmp_path / "tt.params"
    model_file.write(path, params)
    back = model_file.read(path)
    assert back["corner"] == "tt" and back["points"] == 5
    for name in model_file.RESPONSES:
        assert back["response"][name] == pytest.approx(params["response"][name], rel=1e-6, abs=1e-12)
    for name in ("tap_zero_mv", "sample_ps", "slicer_offset_mv", "tap_weight 3"):
        assert back[name] == pytest.approx(params[name], rel=1e-6)
    assert back["level_step_mv"] == pytest.approx(-2.7)
    assert back["level_step_negative_mv"] == pytest.approx(2.4)
    assert model_file.weight(back, 3, -31) == pytest.approx(-0.0134 * 31 * 1.03, rel=1e-6)


def test_parameter_file_order(tmp_path):
    path = tmp_path / "tt.params"
    model_file.write(path, known_params())
    keys = [" ".join(line.split()[:2]) if line.startswith(("response", "tap_weight")) else line.split()[0]
            for line in path.read_text().splitlines()]
    assert keys[:6] == ["plux-model", "corner", "ui_ps", "grid_ps", "origin_ps", "points"]
    assert keys[6] == "response victim" and keys[-1] == "jitter_ui_rms"


def written(tmp_path, change):
    path = tmp_path / "bad.params"
    model_file.write(path, known_params())
    lines = change(path.read_text().splitlines())
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: [l for l in lines if not l.startswith("trim_step_mv")], "trim_step_mv"),
    (lambda lines: lines + [lines[7]], "twice"),
    (lambda lines: [l.replace("2.08", "2.o8") for l in lines], "number"),
    (lambda lines: [l.replace("-46.5", "nan") for l in lines], "finite"),
    (lambda lines: [l if not l.startswith("response fext_a") else " ".join(l.split()[:-1]) for l in lines],
     "fext_a"),
    (lambda lines: lines[1:], "plux-model"),
    (lambda lines: lines + ["spare 1"], "unknown"),
    (lambda lines: [], "plux-model"),
])
def test_parameter_file_refused(tmp_path, change, message):
    with pytest.raises(model_file.ParameterError, match=message):
        model_file.read(written(tmp_path, change))


def test_parameter_file_missing(tmp_path):
    with pytest.raises(model_file.ParameterError, match="no parameter file"):
        model_file.read(tmp_path / "none.params")


def test_parameter_writer_refuses_short_set(tmp_path):
    params = known_params()
    params["sample_ps"] = params["sample_ps"][:-1]
    with pytest.raises(model_file.ParameterError, match="sample_ps"):
        model_file.write(tmp_path / "short.params", params)
    params = known_params()
    del params["noise_mv_rms"]
    with pytest.raises(model_file.ParameterError, match="noise_mv_rms"):
        model_file.check(params)


# CANCELLER FIGURES

def test_reduction_of_a_factor_of_two():
    zero = np.array([0.0, 2e-3, -8e-3, 1e-3])
    trained = zero / 2
    assert canceller.reduction_db(zero, trained) == pytest.approx(6.0206, abs=1e-4)
    assert canceller.reduction_db(trained, zero) == pytest.approx(-6.0206, abs=1e-4)


def test_reduction_takes_the_peak_magnitude():
    zero = np.array([1e-3, -10e-3, 2e-3])
    trained = np.array([1e-3, 1e-3, -1e-3])
    assert canceller.reduction_db(zero, trained) == pytest.approx(20.0)
    assert canceller.reduction_db(-zero, trained) == pytest.approx(20.0)


def test_worse_level_in_both_orders():
    assert canceller.worse([13.0, 9.5]) == 9.5
    assert canceller.worse([9.5, 13.0]) == 9.5


@pytest.mark.parametrize("zero, trained", [([], [1.0]), ([1.0, np.nan], [1.0]), ([0.0, 0.0], [1.0]),
                                           ([1.0], [0.0])])
def test_reduction_refuses_bad_input(zero, trained):
    with pytest.raises(canceller.CancellerError):
        canceller.reduction_db(zero, trained)


def test_worse_refuses_bad_input():
    for values in ([1.0], [1.0, float("nan")], [1.0, 2.0, 3.0]):
        with pytest.raises(canceller.CancellerError):
            canceller.worse(values)


def test_canceller_deck_shunt_holds_the_nodes_without_loading_them(tmp_path):
    codes = {name: 0 for name in CODE_RANGES}
    path = tmp_path / "codes_zero.param"
    canceller.write_codes(path, codes, False)
    text = canceller.deck(tmp_path, path, True, "zero_active")
    shunt = float(re.search(r"^\.option .*\brshunt=(\S+)", text, re.M).group(1))
    assert 1e10 <= shunt <= 1e11  # under 0.1 nA at the supply, yet large enough to hold idle switch nodes


def test_difference_on_a_common_grid():
    time_a = np.linspace(0, 1e-9, 11)
    time_b = np.linspace(0, 1e-9, 21)
    grid = np.linspace(0.1e-9, 0.9e-9, 9)
    result = canceller.difference((time_a, 3 * time_a), (time_b, time_b), grid)
    assert result == pytest.approx(2 * grid)
    with pytest.raises(canceller.CancellerError):
        canceller.difference((time_a, time_a), (time_b, time_b), np.array([0.0, 2e-9]))


def test_kickback_amplitude_on_a_ramp():
    time = np.arange(0, 2e-9, 0.5e-12)
    ripple = 3e-3 * np.sin(2 * np.pi * time / 125e-12)
    found = canceller.kickback(time, -0.05 + 2e-3 * time / 1e-9 + ripple)
    assert found == pytest.approx(6e-3, rel=0.01)
    assert canceller.kickback(time, -0.05 + ripple / 2) == pytest.approx(3e-3, rel=0.01)
    with pytest.raises(canceller.CancellerError):
        canceller.kickback(time[:600], ripple[:600])
    with pytest.raises(canceller.CancellerError):
        canceller.kickback(time, ripple * np.nan)


# CHARACTERISATION

def test_superposition_of_known_pulses():
    responses = {name: np.zeros(characterise.POINTS) for name in model_file.RESPONSES}
    grid = characterise.ORIGIN + characterise.GRID * np.arange(characterise.POINTS)
    responses["victim"] = np.where((grid >= 0) & (grid < 62.5e-12), 0.1, 0.0)
    responses["fext_a"] = np.where((grid >= 0) & (grid < 10e-12), -0.01, 0.0)
    responses["tap_a0"] = np.where((grid >= 0) & (grid < 10e-12), 0.1, 0.0)
    weights = [[0.0125 * c for c in range(-31, 32)] for _ in range(6)]
    time = np.array([5e-12, 67.5e-12, 130e-12, 192.5e-12])
    bits = {"v": [1, 0, 1, 1], "a": [1, 1, 0, 0], "b": [0, 0, 0, 0]}
    y = characterise.superpose(responses, -0.05, [-0.04] * 6, weights, {"tap0": 8}, bits, {line: 0.0 for line in "vab"},
                               time)
    base = -0.05 + 0.1 * -0.04
    assert y == pytest.approx([base + 0.1 - 0.01 + 0.01, base - 0.01 + 0.01, base + 0.1, base + 0.1])


def check_case(gain, offset=0.003):
    """Responses and a check run whose through path has the given gain against the responses."""
    grid = characterise.ORIGIN + characterise.GRID * np.arange(characterise.POINTS)
    responses = {name: np.zeros(characterise.POINTS) for name in model_file.RESPONSES}
    responses["victim"] = 0.1 * np.exp(-((grid - 100e-12) / 40e-12) ** 2)
    responses["fext_a"] = -0.01 * np.exp(-((grid - 60e-12) / 20e-12) ** 2)
    responses["fext_b"] = 0.5 * responses["fext_a"]
    for i in range(3):
        responses[f"tap_a{i}"] = 0.05 * np.exp(-((grid - 60e-12 - 31.25e-12 * i) / 20e-12) ** 2)
        responses[f"tap_b{i}"] = responses[f"tap_a{i}"].copy()
    weights = [[0.0125 * c for c in range(-31, 32)] for _ in range(6)]
    delays = {"v": 20e-12, "a": 21e-12, "b": 19e-12}
    time = np.arange(0.0, characterise.check_stop(), 1e-12)
    starts = {line: characterise.SLOT0 + delays[line] for line in "vab"}
    scaled = dict(responses, **{name: gain * responses[name] for name in ("victim", "fext_a", "fext_b")})
    diff = characterise.superpose(scaled, -0.05 + offset, [-0.004] * 6, weights, characterise.CHECK_CODES,
                                  characterise.check_levels(), starts, time)
    check = {"time": time, "v(sump)": diff / 2, "v(sumn)": -diff / 2}
    return check, responses, -0.05, [-0.004] * 6, weights, delays


@pytest.mark.parametrize("gain", [0.8, 1.2])
def test_prbs_through_gain_of_a_known_run(gain):
    assert characterise.prbs_through_gain(*check_case(gain)) == pytest.approx(gain, rel=1e-3)


def test_superposition_error_counts_the_held_out_bits_only():
    check, responses, zero_level, tap_zero, weights, delays = check_case(1.0, offset=0.0)
    time = check["time"]
    run = (time > characterise.slot_time(characterise.FIRST_SLOT)) & (time < time[-1])
    quiet = (time > 20e-12) & (time < characterise.slot_time(characterise.FIRST_SLOT))
    diff = check["v(sump)"] - check["v(sumn)"]
    excursion = np.max(np.abs(diff[run] - np.mean(diff[quiet])))
    fitted = characterise.slot_time(characterise.FIRST_SLOT + 4)
    held = characterise.slot_time(characterise.FIRST_SLOT + characterise.CHECK_FIT_BITS + 2)
    for place, size, expected in ((fitted, 0.004, 0.0), (held, 0.002, 0.002), (held, -0.003, 0.003)):
        bump = np.where(np.abs(time - place) < 2e-12, size, 0.0)
        bent = dict(check, **{"v(sump)": check["v(sump)"] + bump / 2, "v(sumn)": check["v(sumn)"] - bump / 2})
        error, _ = characterise.superposition_error(bent, responses, zero_level, tap_zero, weights, delays)
        assert error == pytest.approx(100 * expected / excursion, abs=1e-6)
    short = {name: values[time < held - 200e-12] for name, values in check.items()}
    with pytest.raises(characterise.CharacteriseError):
        characterise.superposition_error(short, responses, zero_level, tap_zero, weights, delays)


def test_prbs_through_gain_refuses_a_broken_run():
    check, *rest = check_case(0.9)
    with pytest.raises(characterise.CharacteriseError):
        characterise.prbs_through_gain(dict(check, **{"v(sump)": check["v(sump)"] * np.nan}), *rest)
    with pytest.raises(characterise.CharacteriseError):
        characterise.prbs_through_gain(dict(check, **{"v(sump)": 0 * check["time"], "v(sumn)": 0 * check["time"]}),
                                       *rest)
    responses = {name: np.zeros(characterise.POINTS) for name in model_file.RESPONSES}
    with pytest.raises(characterise.CharacteriseError):
        characterise.prbs_through_gain(check, responses, *rest[1:])


def test_rising_crossing_and_window():
    time = np.linspace(0, 1e-9, 1001)
    values = np.where(time > 0.3e-9, 0.7, 0.35) + 0.0 * time
    values = np.interp(time, [0, 0.3e-9, 0.32e-9, 1e-9], [0.35, 0.35, 0.7, 0.7])
    assert characterise.rising_crossing(time, values, 0.525, 0.1e-9) == pytest.approx(0.31e-9, abs=1e-13)
    with pytest.raises(characterise.CharacteriseError):
        characterise.rising_crossing(time, values, 0.525, 0.5e-9)
    with pytest.raises(characterise.CharacteriseError):
        characterise.window(time, values, 0.9e-9)


def test_phase_mean_across_the_wrap():
    ui = txdrive.UI
    assert characterise.phase_mean([2 * ui - 1e-12, 1e-12]) == pytest.approx(0.0, abs=1e-15) or \
        characterise.phase_mean([2 * ui - 1e-12, 1e-12]) == pytest.approx(2 * ui, abs=1e-15)
    assert characterise.phase_mean([30e-12, 32e-12, 30e-12 + 2 * ui]) == pytest.approx(30.6667e-12, abs=1e-15)


def test_sample_times_centre_the_range_on_the_peak():
    ui = txdrive.UI
    delays = [c * 1.3e-12 for c in range(64)]
    times = characterise.sample_times(20e-12, delays, 300e-12)
    assert times[1] - times[0] == pytest.approx(1.3e-12)
    middle = times[0] + delays[-1] / 2
    assert abs(middle - 300e-12) <= ui
    assert (times[0] - 20e-12) % (2 * ui) == pytest.approx(0.0, abs=1e-15) or \
        (times[0] - 20e-12) % (2 * ui) == pytest.approx(2 * ui, abs=1e-15)


def test_weight_table_from_known_gains():
    groups = characterise.weight_groups()
    step = characterise.WEIGHT_STEP
    rows = []
    for group in groups:
        copies = len(group) * 2
        block = np.zeros((4, copies + 1))
        for point, (tap_input, through_input) in enumerate([(-step, -step), (step, -step), (-step, step),
                                                            (step, step)]):
            block[point, 0] = tap_input
            for k, code in enumerate(group):
                for c, scale in enumerate((1.0, 1.1)):
                    through = 2.0
                    block[point, 1 + 2 * k + c] = 0.01 * scale * code * through * tap_input + through * through_input
        rows.append(block)
    weights, through = characterise.weight_table(np.vstack(rows))
    assert weights["front"][31 + 16] == pytest.approx(0.16)
    assert weights["stage"][31 - 31] == pytest.approx(-0.31 * 1.1)
    assert through == pytest.approx(2.0)


def test_weight_rows_refuse_garbled_data(tmp_path):
    path = tmp_path / "weights.dat"
    path.write_text(" v-sweep of0\n 1.0 2.0\n")
    with pytest.raises(characterise.CharacteriseError, match="rows"):
        characterise.weight_rows(path)
    path.write_text(" v-sweep of0\n 1.0 x2.0\n")
    with pytest.raises(characterise.CharacteriseError, match="garbled"):
        characterise.weight_rows(path)
    with pytest.raises(characterise.CharacteriseError, match="no weight data"):
        characterise.weight_rows(tmp_path / "none.dat")


def test_slicer_figures_from_known_thresholds():
    thresholds = [1.0, -2.0, 3.0, -4.0, 50.0, -46.0, 0.5, 65.3, -31.9]
    offsets, trim, level, level_negative = characterise.slicer_figures(thresholds)
    assert offsets == [1.0, -2.0, 3.0, -4.0]
    assert trim == pytest.approx(96.0 / (2 * slicers.TRIM_PROBE))
    assert level == pytest.approx(64.8 / slicers.LEVEL_PROBE)
    assert level_negative == pytest.approx(32.4 / slicers.LEVEL_PROBE)
    with pytest.raises(characterise.CharacteriseError):
        characterise.slicer_figures([1.0, 2.0])
    with pytest.raises(characterise.CharacteriseError):
        characterise.slicer_figures(thresholds[:-1])


def test_slicer_deck_sets_the_level_sign():
    text = characterise.slicer_deck("h.spice", "n.spice", "l.spice", [0.0] * len(slicers.UNITS), 0.7)
    assert "Xlevel7 0 0 0 hi hi 0 0 0 refp7 refn7 vdda 0 level_dac\n" in text
    assert "Xlevel8 0 0 0 hi hi 0 0 hi refp8 refn8 vdda 0 level_dac\n" in text
    assert "Xlevel6 0 0 0 0 0 0 0 0 refp6 refn6 vdda 0 level_dac\n" in text


def test_lone_responses_from_a_known_run():
    time = np.arange(0, characterise.lone_stop() + 1e-12, 1e-12)
    data = {"time": time}
    slots = characterise.lone_slots()
    diff = np.full_like(time, -0.04)
    for line in "vab":
        start = characterise.slot_time(slots[line]) + 20e-12
        data[f"v(tx_{line})"] = np.where((time >= start) & (time < start + txdrive.UI), 0.7, 0.35)
        height = {"v": 0.06, "a": -0.005, "b": -0.004}[line]
        diff = diff + np.where((time >= start + 100e-12) & (time < start + 160e-12), height, 0.0)
    data["v(sump)"], data["v(sumn)"] = diff / 2, -diff / 2
    responses, level, delays = characterise.lone_responses(data, {line: (0.35, 0.7) for line in "vab"})
    assert level == pytest.approx(-0.04)
    assert delays["v"] == pytest.approx(20e-12, abs=1.5e-12)
    grid = characterise.ORIGIN + characterise.GRID * np.arange(characterise.POINTS)
    inside = (grid > 105e-12) & (grid < 155e-12)
    assert responses["v"][inside] == pytest.approx(0.06)
    assert responses["a"][inside] == pytest.approx(-0.005)
    assert np.max(np.abs(responses["b"][grid < 90e-12])) == 0



def known_step(time, start, height, tau):
    return np.where(time >= start, height * (1 - np.exp(-(time - start) / tau)), 0.0)


def test_bit_from_a_known_step():
    grid = characterise.ORIGIN + characterise.GRID * np.arange(characterise.POINTS)
    ui, tau = txdrive.UI, 40e-12
    bit = characterise.bit_from_step(known_step(grid, 0.0, 0.002, tau))
    expected = known_step(grid, 0.0, 0.002, tau) - known_step(grid, ui, 0.002, tau)
    assert np.max(np.abs(bit - expected)) < 2e-5
    assert np.sum(bit) * characterise.GRID == pytest.approx(0.002 * ui, rel=0.01)
    assert bit[np.searchsorted(grid, ui)] > 0.0015
    assert grid[np.argmax(bit)] == pytest.approx(ui, abs=characterise.GRID)


def test_bit_from_step_refuses_bad_input():
    with pytest.raises(characterise.CharacteriseError):
        characterise.bit_from_step(np.zeros(characterise.POINTS - 1))
    step = np.zeros(characterise.POINTS)
    step[400] = np.nan
    with pytest.raises(characterise.CharacteriseError):
        characterise.bit_from_step(step)


def step_run(lines="ab"):
    time = np.arange(0, characterise.step_stop() + 1e-12, 1e-12)
    data = {"time": time, "v(tx_v)": np.full_like(time, 0.35)}
    slots = characterise.step_slots()
    diff = np.full_like(time, -0.04)
    heights = {"a": 0.002, "b": -0.003}
    for line, extra in (("a", 20e-12), ("b", 25e-12)):
        start = characterise.slot_time(slots[line]) + extra
        data[f"v(tx_{line})"] = np.where((time >= start) & (line in lines), 0.7, 0.35)
        if line in lines:
            diff = diff + known_step(time, start + 100e-12, heights[line], 40e-12)
    data["v(sump)"], data["v(sumn)"] = diff / 2, -diff / 2
    return data


def test_step_windows_from_a_known_run():
    steps = characterise.step_windows(step_run(), {line: (0.35, 0.7) for line in "vab"})
    grid = characterise.ORIGIN + characterise.GRID * np.arange(characterise.POINTS)
    assert steps["a"] == pytest.approx(known_step(grid, 100e-12, 0.002, 40e-12), abs=5e-5)
    assert steps["b"] == pytest.approx(known_step(grid, 100e-12, -0.003, 40e-12), abs=5e-5)
    bit = characterise.bit_from_step(steps["b"])
    assert np.sum(bit) * characterise.GRID == pytest.approx(-0.003 * txdrive.UI, rel=0.01)


def test_step_windows_refuse_a_missing_step():
    with pytest.raises(characterise.CharacteriseError):
        characterise.step_windows(step_run("a"), {line: (0.35, 0.7) for line in "vab"})


def test_step_levels_hold_the_victim_low():
    levels = characterise.step_levels()
    slots = characterise.step_slots()
    assert not any(levels["v"])
    assert slots["b"] - slots["a"] == characterise.SPACING_SLOTS
    for line in "ab":
        assert levels[line].index(1) == slots[line]
        assert all(levels[line][slots[line]:])


def test_runs_end_after_their_last_window():
    last = characterise.ORIGIN + characterise.GRID * (characterise.POINTS - 1) + 30e-12
    assert characterise.lone_stop() > characterise.slot_time(max(characterise.lone_slots().values())) + last
    assert characterise.step_stop() > characterise.slot_time(max(characterise.step_slots().values())) + last
    held_end = characterise.slot_time(characterise.FIRST_SLOT + characterise.CHECK_FIT_BITS + characterise.CHECK_HELD_BITS)
    assert held_end < characterise.check_stop() < characterise.slot_time(characterise.FIRST_SLOT + characterise.CHECK_BITS)

# LINK

def test_eye_bits_text():
    text = training.eye_bits_text({"v": [0, 1, 1, 0], "a": [1, 0, 0, 1, 1], "b": [1, 1, 1, 1]}, 1, 2)
    assert text.splitlines() == ["v 0110", "a 1001", "b 1111", "compare 1 2"]
    with pytest.raises(ValueError):
        training.eye_bits_text({"v": [0, 1], "a": [0, 1], "b": [0, 1]}, 1, 2)


def test_eye_error_in_both_directions():
    assert training.error_pct(12.0, 10.0) == pytest.approx(20.0)
    assert training.error_pct(8.0, 10.0) == pytest.approx(20.0)
    assert training.error_pct(20.0, 10.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        training.error_pct(5.0, -1.0)


def test_model_figures_and_failures(tmp_path, monkeypatch):
    figures = training.figures_of("corner = tt\nvertical_opening_mv = 15.8\nflags = none\ntap0 = -3\n")
    assert figures == [("vertical_opening_mv", 15.8), ("tap0", -3.0)]
    assert training.one(figures, "tap0") == -3.0
    with pytest.raises(training.ModelError):
        training.one(figures, "eye_height_mv")
    with pytest.raises(training.ModelError):
        training.figures_of("training stopped\n")
    monkeypatch.setattr(training, "MODEL", tmp_path / "plux_model")
    with pytest.raises(training.ModelError, match="no model binary"):
        training.model("train")
    script = tmp_path / "plux_model"
    script.write_text("#!/bin/sh\necho 'bad params' >&2\nexit 2\n")
    script.chmod(0o755)
    with pytest.raises(training.ModelError, match="bad params"):
        training.model("train")


# DESIGN STUDY

def test_minimax_recovers_known_weights():
    rng = np.random.default_rng(3)
    taps = rng.normal(size=(400, 3))
    truth = np.array([0.1, -0.08, -0.02])
    crosstalk = -taps @ truth
    assert study.minimax(crosstalk, taps) == pytest.approx(truth, abs=1e-6)


def test_minimax_lowers_the_peak_below_least_squares():
    rng = np.random.default_rng(5)
    taps = rng.normal(size=(300, 2))
    crosstalk = rng.normal(size=300) + np.where(np.arange(300) == 7, 6.0, 0.0)
    peak_fit = study.peak(crosstalk + taps @ study.minimax(crosstalk, taps))
    squares = study.peak(crosstalk + taps @ study.least_squares(crosstalk, taps, np.arange(300)))
    assert peak_fit < squares


def test_codes_nearest_on_each_row():
    table = [[0.013 * c for c in range(-31, 32)], [0.015 * c for c in range(-31, 32)]]
    assert study.to_codes([0.104, -0.046], table) == [8, -3]
    assert study.to_codes([-0.046, 0.104], table) == [-4, 7]


def test_sampling_instants_of_both_clocks():
    time = np.arange(0, 1e-9, 0.5e-12)
    even = np.where((time % 125e-12) < 62.5e-12, 0.7, 0.0)
    odd = np.where(((time + 62.5e-12) % 125e-12) < 62.5e-12, 0.7, 0.0)
    data = {"time": time, "v(ck_even)": even, "v(ck_odd)": odd}
    found = canceller.instants(data, 0.7, (0.2e-9, 0.9e-9))
    assert np.diff(found) == pytest.approx(np.full(len(found) - 1, 62.5e-12), abs=1e-12)
    with pytest.raises(canceller.CancellerError):
        canceller.instants(data, 0.7, (0.2e-9, 0.3e-9))


def test_windows_lie_on_either_side_of_the_step():
    low, high = canceller.windows()["low"], canceller.windows()["high"]
    assert low[1] <= canceller.STEP + 60e-12 < high[0] < high[1]
    assert high[1] - high[0] > 1e-9 and low[1] - low[0] > 1e-9


def test_study_sample_rows_follow_the_phases():
    time = np.arange(0, 1000.0, 1.0)
    rows = study.sample_rows(time, 100.0, 4, 16.0, 64.0)
    assert np.unique(time[rows] % 64) == pytest.approx([12, 28, 44, 60])
    single = study.sample_rows(time, 100.0, 1, 0.0, 64.0)
    assert np.unique(time[single] % 64) == pytest.approx([36])


def test_canceller_starts_as_the_lane_does(monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", lambda text, folder, name, start, holds: calls.append((start, holds)) or "log")
    assert canceller.simulate(".end\n", "folder", "run") == "log"
    vdd = spice.corner_params()["vdd"]
    assert calls == [(lane_deck.START, f".ic v(xtxa.xdiv.y)={vdd:g}\n.ic v(xtxb.xdiv.y)={vdd:g}\n")]
    assert not lane_deck.START.gmin


def level_dac_port_count():
    header = (spice.CELLS / "level_dac.sp").read_text().splitlines()[0].split()
    assert header[:2] == [".subckt", "level_dac"]
    return len(header) - 2


def test_canceller_level_dacs_take_every_port():
    lines = [line.split() for line in canceller.receiver().splitlines() if line.startswith("Xlevel")]
    assert [words[0] for words in lines] == ["Xlevelee", "Xleveleo"]
    for words in lines:
        unit = slicers.LANE_UNITS[words[0][-2:]]
        assert words[-1] == f"level_dac_u{unit}" and len(words) - 2 == level_dac_port_count()
        assert words[8] == f"{words[0][-2:]}_level_sign"


def test_canceller_slicers_are_the_lane_seeded_copies(tmp_path):
    text = canceller.deck(tmp_path, tmp_path / "codes.param", True, "zero_active")
    library = tmp_path / "slicers_seeded.spice"
    assert f".include {library}\n" in text
    defined = set(re.findall(r"^\.subckt (\S+)", library.read_text(), re.M))
    used = {}
    for words in (line.split() for line in text.splitlines()):
        if words and words[0][:-2] in ("Xtrim", "Xlevel", "Xsa", "Xsr") and words[0][-2:] in slicers.LANE_UNITS:
            used[words[0]] = words[-1]
    assert len(used) == 14
    for name, cell in used.items():
        assert cell.endswith(f"_u{slicers.LANE_UNITS[name[-2:]]}") and cell in defined
    _, lane_receiver = slicers.seeded_lane((tmp_path / "cells.spice").read_text())
    for name, cell in used.items():
        assert re.search(rf"^{name}\s.*\s{cell}\s*$", lane_receiver, re.M)


def test_characterisation_level_dacs_take_every_port():
    text = characterise.slicer_deck("h.spice", "n.spice", "l.spice", [0.0] * len(slicers.UNITS), 0.7)
    lines = [line.split() for line in text.splitlines() if line.startswith("Xlevel")]
    assert len(lines) == sum(kind == "error" for kind, *_ in slicers.UNITS)
    assert all(len(words) - 2 == level_dac_port_count() for words in lines)


def test_canceller_deck_leaves_its_start_to_the_helper(tmp_path):
    text = canceller.deck(tmp_path, tmp_path / "codes.param", True, "zero_active")
    assert not re.search(r"^\s*optran|gminsteps", text, re.M)
    assert spice.with_start(text, "optran 1 0 1 5e-12 2e-08 2e-10").count("optran") == 1
