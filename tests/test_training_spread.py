import numpy as np
import pytest

from benchload import load
from plux import model_file, spread, training
from test_link import CASES, known_params


# PERTURBATIONS

def test_upper_codes_move_and_lower_stay():
    params = known_params()
    for shift in (0.001, -0.1):
        moved = spread.shift_upper(params, shift)
        assert moved["sample_ps"][:32] == params["sample_ps"][:32]
        assert np.allclose(np.subtract(moved["sample_ps"][32:], params["sample_ps"][32:]), shift, atol=1e-12)
    assert params["sample_ps"][40] == pytest.approx(80.0 + 1.3 * 40)


def test_only_the_largest_sample_is_scaled():
    params = known_params()
    response = params["response"]["fext_a"]
    top = int(np.argmax(np.abs(response)))
    moved = spread.scale_peak(params, "fext_a", 1.5)
    assert moved["response"]["fext_a"][top] == pytest.approx(1.5 * response[top])
    others = [k for k in range(len(response)) if k != top]
    assert [moved["response"]["fext_a"][k] for k in others] == [response[k] for k in others]
    assert params["response"]["fext_a"][top] == response[top]


def test_every_perturbation_is_named_once():
    names = [name for name, _ in spread.perturbations(known_params())]
    assert names[0] == "nominal" and len(set(names)) == len(names) == 7


def test_adapt_phases_step_back_from_the_centre():
    params = known_params()
    assert spread.adapt_phases(params, 41, 12) == pytest.approx([102.1, 117.7, 133.3, 148.9])


def test_adapt_phases_wrap_by_one_ui_at_either_end():
    params = known_params()
    assert spread.adapt_phases(params, 60, 12)[3] == pytest.approx(80.0 + 1.3 * 24 + 62.5)
    assert spread.adapt_phases(params, 10, 12)[:2] == pytest.approx([80.0 + 1.3 * 34 - 62.5, 80.0 + 1.3 * 46 - 62.5])
    assert spread.adapt_phases(params, 10, 12)[2] == pytest.approx(80.0 + 1.3 * 10)


def test_quarter_follows_the_delay_step():
    params = known_params()
    assert spread.quarter_codes(params) == 12
    params["sample_ps"] = [80.0 + 1.7 * c for c in range(64)]
    assert spread.quarter_codes(params) == 9
    params["sample_ps"] = [80.0 + 0.1 * c for c in range(64)]
    assert spread.quarter_codes(params) == 16


def test_falling_delay_table_fails():
    params = known_params()
    params["sample_ps"] = list(reversed(params["sample_ps"]))
    with pytest.raises(ValueError):
        spread.quarter_codes(params)


def test_centred_phases_are_symmetric_about_the_clock_code():
    params = known_params()
    assert spread.adapt_phases(params, 41, 12, centred=True) == pytest.approx([109.9, 125.5, 141.1, 156.7])
    assert spread.adapt_phases(params, 41, 12, phases=2, step=2, centred=True) == pytest.approx([117.7, 148.9])
    assert spread.adapt_phases(params, 41, 12, phases=3, centred=True) == spread.adapt_phases(params, 41, 12, phases=3)


def test_centred_phases_round_an_odd_quarter_down():
    params = known_params()
    assert spread.adapt_phases(params, 41, 5, phases=2, centred=True) == pytest.approx([80.0 + 1.3 * 38,
                                                                                        80.0 + 1.3 * 43])


def test_centred_phases_wrap_by_one_ui():
    params = known_params()
    assert spread.adapt_phases(params, 60, 12, centred=True)[3] == pytest.approx(80.0 + 1.3 * 30 + 62.5)
    assert spread.adapt_phases(params, 10, 12, centred=True)[0] == pytest.approx(80.0 + 1.3 * 40 - 62.5)


def test_phase_sets_fit_the_register_and_list_odd_counts_once():
    sets = spread.phase_sets()
    assert (4, 1, True) in sets and (4, 1, False) in sets
    assert (3, 1, False) in sets and (3, 1, True) not in sets
    assert all(phases * step <= 8 for phases, step, _ in sets)
    assert len(set(sets)) == len(sets)


# SCORE

def linear_scorer():
    crosstalk = np.array([2.0, -2.0, 1.0])
    taps = np.zeros((3, 6))
    taps[:, 0] = -crosstalk
    table = [[0.1 * code for code in range(-31, 32)] for _ in range(6)]
    return spread.Scorer(crosstalk, taps, table)


def test_half_cancellation_gives_six_db_and_the_wrong_sign_loses():
    score = linear_scorer()
    assert score([5, 0, 0, 0, 0, 0]) == pytest.approx(20 * np.log10(2))
    assert score([-5, 0, 0, 0, 0, 0]) == pytest.approx(-20 * np.log10(1.5))
    assert score([0, 9, -9, 3, 3, 3]) == pytest.approx(0.0)


def test_worst_and_median_in_either_order():
    assert spread.summary([12.0, 9.0, 15.0]) == (9.0, 12.0)
    assert spread.summary([15.0, 9.0, 12.0]) == (9.0, 12.0)
    with pytest.raises(ValueError):
        spread.summary([])


def test_code_span_is_the_widest_tap():
    rows = [("nominal", 1, [8, -6, -3, 9, -6, -3], 41, 14.0), ("nominal", 2, [8, -5, -3, 9, -6, -1], 41, 12.0)]
    assert spread.code_span(rows) == 2
    assert spread.code_span(list(reversed(rows))) == 2
    assert spread.code_span(rows[:1]) == 0


def test_changed_copies_are_counted_against_the_same_seed():
    rows = [("nominal", 1, [8, -6, -3, 9, -6, -3], 41, 14.0), ("nominal", 2, [8, -5, -3, 9, -6, -3], 41, 12.0),
            ("shifted", 1, [8, -5, -3, 9, -6, -3], 41, 12.0), ("shifted", 2, [8, -5, -3, 9, -6, -3], 41, 12.0)]
    assert spread.changed(rows) == 1
    assert spread.changed(list(reversed(rows))) == 1


def test_changed_copy_without_a_nominal_training_fails():
    with pytest.raises(KeyError):
        spread.changed([("shifted", 3, [0] * 6, 41, 0.0)])


# FAILURES

def test_missing_model_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "MODEL", tmp_path / "no_model")
    with pytest.raises(training.ModelError):
        spread.trained(tmp_path, known_params(), 1)


def test_garbled_parameter_file_fails(monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["training_spread.py", str(CASES / "model_bad_garbled_number.params")])
    assert load("training_spread").main() == 1
    assert "training_spread" in capsys.readouterr().err


def test_phase_report_scores_every_set_at_each_clock_code(monkeypatch):
    params = model_file.read(CASES / "model_tt.params")
    monkeypatch.setattr(spread, "trained", lambda folder, moved, seed: ([0] * 6, 41 + seed % 2))
    lines = spread.phase_report(params, [1, 2]).splitlines()
    assert "clock codes [41, 42], quarter 12 codes" in lines[0]
    rows = [line.split() for line in lines[2:]]
    assert len(rows) == 2 * len(spread.phase_sets())
    assert {row[3] for row in rows} == {"41", "42"}
