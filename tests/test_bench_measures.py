import math
import random
import re
from pathlib import Path

import numpy as np
import pytest

from plux import decision, delay_stage, mismatch, rx_input, slicer_offset, spice
from plux.codes import TRIM_BITS, signed, twos

BENCH = Path(__file__).resolve().parents[1] / "bench"


# RX_INPUT DC SWEEP
SUPPLY = 0.7
GAIN = 0.6
CURVE = 0.4  # diff = GAIN * x + CURVE * x**2 around the mid level


def sweep(common_p=0.47, common_n=0.50, curve=CURVE):
    tap = SUPPLY * np.linspace(0.6, 1.2, 1201)
    x = tap - rx_input.TAP_MID * SUPPLY
    diff = GAIN * x + curve * x**2
    return tap, common_p + diff / 2, common_n - diff / 2, 1e-3 * tap


def test_rx_figures_on_quadratic_transfer():
    results = rx_input.figures(SUPPLY, *sweep())
    peak = (rx_input.TAP_HIGH + rx_input.CROSSTALK - rx_input.TAP_MID) * SUPPLY  # 0.1295 V either side
    level = (rx_input.TAP_HIGH - rx_input.TAP_MID) * SUPPLY

    assert results["rx_gain_mid"] == pytest.approx(0.6, rel=1e-4)
    assert results["rx_gain_low"] == pytest.approx(GAIN - 2 * CURVE * level, rel=1e-4)  # 0.53
    assert results["rx_gain_high"] == pytest.approx(GAIN + 2 * CURVE * level, rel=1e-4)  # 0.67
    assert results["rx_gain_mismatch_pct"] == pytest.approx(0.14 / 0.6 * 100, rel=1e-3)
    assert results["rx_compression_low_db"] == pytest.approx(-20 * math.log10(1 - CURVE * peak / GAIN), rel=1e-3)
    assert results["rx_compression_high_db"] == pytest.approx(20 * math.log10(1 + CURVE * peak / GAIN), rel=1e-3)
    assert results["rx_incremental_compression_low_db"] == pytest.approx(
        -20 * math.log10(1 - 2 * CURVE * peak / GAIN), rel=1e-3)
    assert results["rx_incremental_compression_high_db"] == pytest.approx(
        20 * math.log10(1 + 2 * CURVE * peak / GAIN), rel=1e-3)
    assert results["rx_output_swing_mv"] == pytest.approx((GAIN * peak + CURVE * peak**2) * 1e3, rel=1e-3)
    assert results["rx_output_cm"] == pytest.approx(0.485, abs=1e-6)
    assert results["rx_current_ma"] == pytest.approx(0.6125, rel=1e-6)


@pytest.mark.parametrize("common_p,common_n", [(0.47, 0.50), (0.50, 0.47)])
def test_rx_load_margin_keeps_the_worse_side(common_p, common_n):
    peak = (rx_input.TAP_HIGH + rx_input.CROSSTALK - rx_input.TAP_MID) * SUPPLY
    excursion = (GAIN * peak + CURVE * peak**2) / 2
    results = rx_input.figures(SUPPLY, *sweep(common_p, common_n))
    assert results["rx_load_margin"] == pytest.approx((SUPPLY - 0.50) / excursion, rel=1e-3)


def test_rx_swapped_outputs_give_negative_gain():
    tap, outp, outn, current = sweep(0.485, 0.485)
    results = rx_input.figures(SUPPLY, tap, outn, outp, current)
    assert results["rx_gain_mid"] == pytest.approx(-0.6, rel=1e-4)


def test_rx_sweep_figures_match_and_refuse_a_moving_supply():
    tap, outp, outn, current = sweep()
    transfer = np.column_stack([tap, np.full_like(tap, SUPPLY), tap, np.full_like(tap, 0.3), outp, outn, current])
    # The mean supply differs from SUPPLY in the last bit, which can move a range end by one sweep point.
    expected = rx_input.figures(SUPPLY, tap, outp, outn, current)
    assert rx_input.sweep_figures(transfer) == pytest.approx(expected, rel=1e-2)
    transfer[600, 1] += 0.01
    with pytest.raises(ValueError):
        rx_input.sweep_figures(transfer)
    with pytest.raises(ValueError):
        rx_input.sweep_figures(transfer[:, :6])


def broken_sweeps():
    tap, outp, outn, current = sweep()
    backwards = tap.copy()
    backwards[[400, 401]] = backwards[[401, 400]]
    nan = outp.copy()
    nan[700] = np.nan
    folding = sweep(curve=-4.0)  # incremental gain turns negative before the top crosstalk peak
    return {
        "backwards tap": (backwards, outp, outn, current),
        "short of the low peak": (tap[200:], outp[200:], outn[200:], current[200:]),
        "short of the high peak": (tap[:900], outp[:900], outn[:900], current[:900]),
        "nan": (tap, nan, outn, current),
        "empty": (tap[:0], outp[:0], outn[:0], current[:0]),
        "unequal": (tap, outp[:-1], outn, current),
        "gain sign change": folding,
    }


@pytest.mark.parametrize("case", list(broken_sweeps()))
def test_rx_figures_refuse_a_broken_sweep(case):
    with pytest.raises(ValueError):
        rx_input.figures(SUPPLY, *broken_sweeps()[case])


# RX_INPUT AC
FREQUENCY = np.logspace(8, 12, 161)  # ac dec 40 100meg 1t


def second_order(corner, quality, gain=0.6):
    u = FREQUENCY / corner
    return np.column_stack([FREQUENCY, gain / np.sqrt((1 - u**2) ** 2 + (u / quality) ** 2)])


def single_pole(corner, gain=0.6):
    return np.column_stack([FREQUENCY, gain / np.sqrt(1 + (FREQUENCY / corner) ** 2)])


def test_bandwidth_of_known_responses():
    assert rx_input.bandwidth(single_pole(20e9)) == pytest.approx(20e9, rel=5e-3)
    assert rx_input.bandwidth(second_order(15e9, 1 / math.sqrt(2))) == pytest.approx(15e9, rel=5e-3)


def test_peaking_of_known_responses():
    # second order, Q = 1: peak Q / sqrt(1 - 1 / 4Q^2)
    assert rx_input.peaking(second_order(30e9, 1.0)) == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=5e-3)
    assert rx_input.peaking(single_pole(20e9)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_ac_figures_keep_the_worst_level(reverse):
    responses = [single_pole(10e9), second_order(30e9, 1.0), single_pole(25e9)]
    if reverse:
        responses.reverse()
    results = rx_input.ac_figures(responses)
    assert results["rx_bandwidth_ghz"] == pytest.approx(10, rel=5e-3)
    assert results["rx_peaking_db"] == pytest.approx(1.249, abs=5e-3)


def broken_responses():
    flat = np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 0.6)])
    nan = single_pole(20e9)
    nan[80, 1] = np.nan
    return {
        "never falls": flat,
        "nan": nan,
        "empty": np.zeros((0, 2)),
        "one row": single_pole(20e9)[:1],
        "one column": single_pole(20e9)[:, :1],
        "zero gain": np.column_stack([FREQUENCY, np.zeros_like(FREQUENCY)]),
    }


@pytest.mark.parametrize("case", list(broken_responses()))
def test_ac_measures_refuse_a_broken_response(case):
    with pytest.raises(ValueError):
        rx_input.ac_figures([single_pole(20e9), broken_responses()[case]])
    if case != "never falls":
        with pytest.raises(ValueError):
            rx_input.peaking(broken_responses()[case])


def test_ac_figures_refuse_no_response():
    with pytest.raises(ValueError):
        rx_input.ac_figures([])


# RX_INPUT TABLES
def test_table_reads_wrdata(tmp_path):
    path = tmp_path / "ac0.txt"
    path.write_text("frequency gain\n1e8 0.6\n2e8 0.59\n4e8 0.55\n")
    data = rx_input.table(path, 2, 3)
    assert data.shape == (3, 2)
    assert data[2, 1] == pytest.approx(0.55)


@pytest.mark.parametrize("text,error", [
    ("frequency gain\n1e8 0.6\n2e8 nan\n", spice.SimulationError),
    ("frequency gain\n1e8\n2e8\n", spice.SimulationError),
    ("frequency gain\n1e8 0.6\n", spice.SimulationError),
    ("frequency gain\n1e8 0.6\n2e8 garbled\n", ValueError),
    ("", spice.SimulationError),
])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_table_refuses_bad_files(tmp_path, text, error):
    path = tmp_path / "ac0.txt"
    path.write_text(text)
    with pytest.raises(error):
        rx_input.table(path, 2, 2)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        rx_input.table(tmp_path / "transfer.txt", 7, 10)


# DELAY STAGE
def stage_values():
    """Measures of a deck in which stage n delays the rising edge by 28+n ps and the falling by 32+2n ps."""
    values = {}
    for n, stage in enumerate(delay_stage.STAGES):
        values[f"rise_{stage}"] = (28 + n) * 1e-12
        values[f"fall_{stage}"] = (32 + 2 * n) * 1e-12
        values[f"gain_{stage}"] = 0.9 + 0.01 * n
        for node, step in ((delay_stage.DRIVERS[stage], 0.1), (stage, 0.1 * (0.9 + 0.01 * n))):
            values[f"low0_{stage}_{node}"] = -step / 2
            values[f"high_{stage}_{node}"] = step / 2
            values[f"low1_{stage}_{node}"] = -step / 2
    return values


def test_stage_figures_give_both_edges_of_every_stage_in_order():
    delays, gains = delay_stage.stage_figures(stage_values())
    assert [(s, e) for s, e, _ in delays] == [(s, e) for s in delay_stage.STAGES for e in ("rise", "fall")]
    assert [d for _, _, d in delays] == pytest.approx(
        [28e-12, 32e-12, 29e-12, 34e-12, 30e-12, 36e-12, 31e-12, 38e-12, 32e-12, 40e-12], rel=1e-12)
    assert gains == pytest.approx([0.9, 0.91, 0.92, 0.93, 0.94])


@pytest.mark.parametrize("name,value", [("rise_b1", None), ("gain_v", None), ("fall_a2", math.nan),
                                        ("rise_a1", -3e-12), ("fall_v", 0.0), ("high_a2_a1", None),
                                        ("low1_v_v", math.nan)])
def test_stage_figures_refuse_missing_or_bad_measures(name, value):
    values = stage_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises((KeyError, ValueError)):
        delay_stage.stage_figures(values)


@pytest.mark.parametrize("node", ["driver", "stage"])
def test_stage_figures_refuse_a_stage_that_turns_its_step_over(node):
    values = stage_values()
    name = f"a2_{'a1' if node == 'driver' else 'a2'}"
    values[f"low0_{name}"], values[f"high_{name}"] = values[f"high_{name}"], values[f"low0_{name}"]
    with pytest.raises(ValueError):
        delay_stage.stage_figures(values)


def fake_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "header", lambda folder: tmp_path / "header.spice")
    monkeypatch.setattr(spice, "netlist", lambda folder, cells: tmp_path / "cells.spice")
    return delay_stage.deck(tmp_path)


def test_delay_deck_times_each_stage_from_its_own_driver_on_its_own_line(monkeypatch, tmp_path):
    text = fake_deck(monkeypatch, tmp_path)
    starts = {"a": (100, 600), "b": (1100, 1600), "v": (2100, 2600)}  # ps, rising and falling source edges
    for stage, driver in delay_stage.DRIVERS.items():
        rise, fall = starts[delay_stage.LINE_OF[stage]]
        for edge, start in (("rise", rise), ("fall", fall)):
            line = next(line for line in text.splitlines() if line.startswith(f"meas tran {edge}_{stage} "))
            mid = f"{edge[0]}mid_{stage}"
            assert re.search(rf"trig d_{driver} val=\$&{mid}_{driver} td={start}\.0p cross=1 ", line)
            assert re.search(rf"targ d_{stage} val=\$&{mid}_{stage} td={start}\.0p cross=1$", line)
        # the levels come from the settled ends of the stage's own line's pattern
        for level, at in (("low0", rise), ("high", fall), ("low1", fall + 500)):
            assert f"meas tran {level}_{stage}_{driver} find d_{driver} at={at}.0p" in text
    assert delay_stage.differential("a1") == "v(xcan.a1p)-v(xcan.a1n)"
    assert delay_stage.differential("ia") == "v(ap)-v(an)"
    assert text.endswith("op\nprint v(ap) v(an) v(xcan.a1p) v(xcan.a1n)\n.endc\n.end\n")


def pwl_points(text, line):
    source = re.search(rf"^Vs{line} s{line} 0 dc 0 ac 1 pwl\((.*)\)$", text, re.M).group(1).split()
    times = [float(t[:-1]) * 1e-12 for t in source[0::2]]
    levels = [float(re.fullmatch(r"\{(\d)\*vdd\}", v).group(1)) for v in source[1::2]]
    return times, levels


def test_delay_deck_drives_each_line_alone_through_the_channel(monkeypatch, tmp_path):
    text = fake_deck(monkeypatch, tmp_path)
    spans = []
    for line in ("a", "b", "v"):
        times, levels = pwl_points(text, line)
        assert levels == [0, 0, 1, 1, 0]
        # 11 ps from 10 to 90 % of a linear ramp, and eight UI of 62.5 ps high
        assert times[2] - times[1] == pytest.approx(11e-12 / 0.8)
        assert times[3] - times[1] == pytest.approx(8 * 62.5e-12)
        spans.append((times[1], times[3] + 8 * 62.5e-12))
        assert re.search(rf"^Rs{line} s{line} tx_{line} 50$", text, re.M)
        assert f"Xpadt{line} tx_{line} 0 pad_esd" in text
        assert re.search(rf"^Xin{line} tap_{line} vref {line}p {line}n vdd_rx 0 rx_input$", text, re.M)
    # each line is under test only while the other two lie low
    assert all(spans[k][1] <= spans[k + 1][0] + 1e-15 for k in range(2))
    assert "Xtrace tx_a tx_v tx_b rx_a rx_v rx_b 0 trace3" in text
    assert text.count(" slicer_sa\n") == 4 and text.count(" trim_dac\n") == 1
    assert f".option rshunt={spice.SHUNT_OHMS:.0e}\n" in text


def test_delay_deck_sets_the_typical_codes(monkeypatch, tmp_path):
    text = fake_deck(monkeypatch, tmp_path)
    # tap 1 at -7: magnitude bits 1, 1, 1, 0, 0, sign low and signb high
    for port, level in zip(["code0", "code1", "code2", "code3", "code4", "sign", "signb"], [1, 1, 1, 0, 0, 0, 1]):
        assert f"Vt1_{port} t1_{port}_reg 0 {{{level}*vdd}}" in text
    # tap 3 at +8
    for port, level in zip(["code0", "code1", "code2", "code3", "code4", "sign", "signb"], [0, 0, 0, 1, 0, 1, 0]):
        assert f"Vt3_{port} t3_{port}_reg 0 {{{level}*vdd}}" in text


def test_delay_common_modes_from_the_operating_point():
    log = "v(ap) = 5.40e-01\nv(an) = 5.50e-01\nv(xcan.a1p) = 5.60e-01\nv(xcan.a1n) = 5.20e-01\n"
    assert delay_stage.common_modes(log) == {"input": pytest.approx(0.545), "output": pytest.approx(0.54)}
    with pytest.raises(spice.SimulationError):
        delay_stage.common_modes(log.replace("v(an) = 5.50e-01\n", ""))
    with pytest.raises((spice.SimulationError, ValueError)):
        delay_stage.common_modes(log.replace("5.50e-01", "nan"))


def test_delay_measure_reads_one_deck(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, expect=()):
        decks.append((text, tuple(expect)))
        return "v(ap) = 5.4e-01\nv(an) = 5.4e-01\nv(xcan.a1p) = 4.9e-01\nv(xcan.a1n) = 4.7e-01\n"
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "measures", lambda log: stage_values())
    monkeypatch.setattr(delay_stage, "deck", lambda folder: "the deck")
    delays, gains, commons = delay_stage.measure(tmp_path)
    assert [text for text, _ in decks] == ["the deck"]
    assert set(decks[0][1]) == set(stage_values())
    assert commons == {"input": pytest.approx(0.54), "output": pytest.approx(0.48)}
    assert gains == pytest.approx([0.9, 0.91, 0.92, 0.93, 0.94])


# LATCH DECISIONS
def test_states_split_at_half_supply():
    values = {"q0": 0.36, "q1": 0.34, "q2": 0.69, "q3": 0.01}
    assert decision.states(values, ["q0", "q1", "q2", "q3"], 0.7) == [True, False, True, False]
    assert decision.states(values, ["q1", "q0"], 0.7) == [False, True]


def test_states_refuse_missing_or_bad_levels():
    with pytest.raises(KeyError):
        decision.states({"q0": 0.7}, ["q0", "q1"], 0.7)
    with pytest.raises(ValueError):
        decision.states({"q0": math.nan}, ["q0"], 0.7)
    with pytest.raises(ValueError):
        decision.states({}, [], 0.7)


# SLICER MISMATCH
NETLIST = """* leaf cells
.subckt slicer_sa inp inn clk q vdd vss
N1 x inp tail vdd pmos_slvt l=20n nfin=4 $ input pair
N2 y inn tail vdd pmos_slvt l=20n nfin=1
Cw1 x 0 {0.15f*wire_scale}
.ends slicer_sa

.SUBCKT trim_dac c0 refp vdd vss
N5 refp c0 vss vss nmos_lvt l=20n nfin=16
.ENDS

.subckt level_dac c0 refp vdd vss
N6 refp c0 vss vss nmos_lvt l=20n nfin=9
.ends level_dac

.subckt sr_latch s r q vdd vss
N7 q s vss vss nmos_slvt l=20n nfin=2
.ends sr_latch
"""


class SigmaRandom:
    """Draws exactly one sigma, so each delvtrand shows the sigma it was given."""

    def gauss(self, mean, sigma):
        assert mean == 0
        return sigma


def test_subcircuits_by_lowercase_name():
    cells = mismatch.subcircuits(NETLIST)
    assert sorted(cells) == ["level_dac", "slicer_sa", "sr_latch", "trim_dac"]
    assert cells["trim_dac"].startswith(".SUBCKT trim_dac") and cells["trim_dac"].endswith(".ENDS")
    assert "N5" in cells["trim_dac"] and "N6" not in cells["trim_dac"]


def test_mismatch_sigma_follows_fin_count():
    text = mismatch.with_mismatch(mismatch.subcircuits(NETLIST)["slicer_sa"], "slicer_sa_3_data",
                                       SigmaRandom())
    lines = text.splitlines()
    assert lines[0] == ".subckt slicer_sa_3_data inp inn clk q vdd vss"
    assert lines[-1] == ".ends slicer_sa_3_data"
    assert lines[1] == "N1 x inp tail vdd pmos_slvt l=20n nfin=4 delvtrand=5.000000e-03 $ input pair"
    assert lines[2] == "N2 y inn tail vdd pmos_slvt l=20n nfin=1 delvtrand=1.000000e-02"
    assert "delvtrand" not in lines[3]


def test_mismatch_draws_have_the_stated_spread():
    body = ".subckt unit a vss\n" + "".join(
        f"N{i} a a vss vss nmos_slvt l=20n nfin=4\n" for i in range(4000)) + ".ends unit"
    draws = [float(v) for v in re.findall(r"delvtrand=(\S+)", mismatch.with_mismatch(
        body, "unit_1", random.Random(1)))]
    assert len(draws) == 4000
    assert np.std(draws) == pytest.approx(0.005, rel=0.05)
    assert abs(np.mean(draws)) < 0.0005


@pytest.mark.parametrize("body", [
    ".subckt unit a vss\nN1 a a vss vss nmos_slvt l=20n\n.ends unit",
    ".subckt unit a vss\nN1 a a vss vss nmos_slvt l=20n nfin=2\nN2 a a vss vss nmos_slvt\n.ends unit",
    ".subckt unit a vss\nR1 a vss 100\n.ends unit",
])
def test_mismatch_refuses_a_device_without_fins(body):
    with pytest.raises(ValueError):
        mismatch.with_mismatch(body, "unit_1", SigmaRandom())


def test_mismatch_library_has_every_unit_and_repeats_per_seed():
    cells = mismatch.subcircuits(NETLIST)
    library = slicer_offset.mismatch_library(cells)
    names = [text.split()[1] for text in library]
    seeds = len(slicer_offset.SEEDS)
    assert len(names) == len(set(names)) == seeds * 7
    assert "level_dac_1_error" in names and "level_dac_1_data" not in names
    assert library == slicer_offset.mismatch_library(cells)
    assert library[0].replace("_1_", "_2_") != library[7]


def test_mismatch_library_refuses_a_missing_cell():
    cells = mismatch.subcircuits(NETLIST)
    del cells["sr_latch"]
    with pytest.raises(ValueError):
        slicer_offset.mismatch_library(cells)


# SLICER OFFSET SEARCHES
def comparator(thresholds_mv):
    calls = []

    def decide(inputs_mv, step):
        calls.append(step)
        return [value > threshold for value, threshold in zip(inputs_mv, thresholds_mv)]
    return decide, calls


def test_bisect_offsets_find_each_threshold():
    thresholds = [-37.3, 0.4, 12.9, -76.0, 61.0]
    decide, calls = comparator(thresholds)
    found = slicer_offset.bisect_offsets(decide, len(thresholds), 80.0, 7)
    assert calls == list(range(7))
    for value, threshold in zip(found, thresholds):
        assert abs(value - threshold) <= 80.0 / 2**7


@pytest.mark.parametrize("threshold", [95.0, -95.0])
def test_bisect_offsets_refuse_an_offset_outside_the_span(threshold):
    decide, _ = comparator([1.0, threshold])
    with pytest.raises(ValueError):
        slicer_offset.bisect_offsets(decide, 2, 80.0, 7)


def test_bisect_offsets_refuse_a_short_answer():
    decide, _ = comparator([1.0])
    with pytest.raises(ValueError):
        slicer_offset.bisect_offsets(decide, 2, 80.0, 7)


def test_successive_approximation_centres_each_threshold():
    step_mv = 2.0
    offsets = [-7.3, 7.3, 0.5, -63.0, 70.0]

    def decide(codes, bit):
        return [0.0 > offset + step_mv * signed(code, TRIM_BITS) for offset, code in zip(offsets, codes)]
    codes = slicer_offset.successive_approximation(decide, len(offsets))
    assert [signed(code, TRIM_BITS) for code in codes] == [3, -4, -1, 31, -32]
    for offset, code in zip(offsets[:3], codes):
        assert -step_mv <= offset + step_mv * signed(code, TRIM_BITS) < 0


def test_successive_approximation_refuses_a_short_answer():
    with pytest.raises(ValueError):
        slicer_offset.successive_approximation(lambda codes, bit: [True], 2)


def test_offset_unit_polarity_trim_bits_and_source():
    data = slicer_offset.unit_lines(0, slicer_offset.Unit("seed 1 data", "_1_data"), 10.0, 5, 0.7).splitlines()
    assert data[0].endswith(f" {slicer_offset.COMMON_MODE + 0.005:.7f}") and data[0].startswith("Vp0 sp0 ")
    assert data[1].endswith(f" {slicer_offset.COMMON_MODE - 0.005:.7f}") and data[1].startswith("Vn0 sn0 ")
    assert data[2:6] == ["Rp0 sp0 inp0 {725*res_scale}", "Rn0 sn0 inn0 {725*res_scale}",
                         "Cwp0 inp0 0 {2f*wire_scale}", "Cwn0 inn0 0 {2f*wire_scale}"]
    assert data[6] == "Xtrim0 hi 0 hi 0 0 0 refp0 refn0 vdda 0 trim_dac_1_data"
    assert not any("level_dac" in line for line in data)
    assert data[-1] == "Nlnq0 lq0 q0 0 0 nmos_slvt l=20n nfin=2"
    error = slicer_offset.unit_lines(1, slicer_offset.Unit("seed 1 error", "_1_error", 0), -4.0, 32, 0.7)
    assert "Xtrim1 0 0 0 0 0 hi refp1 refn1 vdda 0 trim_dac_1_error" in error
    assert "Xlevel1 0 0 0 0 0 0 0 0 refp1 refn1 vdda 0 level_dac_1_error" in error
    nominal = slicer_offset.unit_lines(2, slicer_offset.Unit("trim +31 level 127", level=127), 0.0, 31, 0.7)
    assert "Xtrim2 hi hi hi hi hi 0 refp2 refn2 vdda 0 trim_dac\n" in nominal
    assert "Xlevel2 hi hi hi hi hi hi hi 0 refp2 refn2 vdda 0 level_dac\n" in nominal
    assert "Xslicer2 inp2 inn2 refp2 refn2 clk sq2 sqb2 vdd 0 slicer_sa\n" in nominal
    negative = slicer_offset.unit_lines(3, slicer_offset.Unit("trim -32 level -100", level=-100), 0.0, 32, 0.7)
    assert "Xlevel3 0 0 hi 0 0 hi hi hi refp3 refn3 vdda 0 level_dac\n" in negative


def test_offset_deck_reads_the_first_decision_of_every_unit():
    units = [slicer_offset.Unit("a", "_1_data"), slicer_offset.Unit("b", level=3)]
    text = slicer_offset.deck_text("h.spice", "lib.spice", "c.spice", units, [1.0, -2.0], [0, 63], 0.7,
                                   slicer_offset.LOW)
    assert slicer_offset.read_time() == pytest.approx(10e-12 + 7.5e-12 + 60e-12)
    assert "PULSE({vdd} 0 1.0000e-11 1.5000e-11 1.5000e-11 4.7500e-11 1.2500e-10)" in text
    checks = re.findall(r"^\.meas tran q(\d) find v\(q(\d)\) at=(\S+)$", text, re.M)
    assert [(a, b) for a, b, _ in checks] == [("0", "0"), ("1", "1")]
    assert all(float(at) == pytest.approx(slicer_offset.read_time(), rel=1e-4) for _, _, at in checks)
    assert re.search(r"^\.tran 1p (\S+) 0 1\.0e-12$", text, re.M)
    assert "Rck ck clk 10" in text


def test_cold_deck_sets_every_latch_and_warm_deck_carries_it_in_its_node_set():
    units = [slicer_offset.Unit("a", "_1_data"), slicer_offset.Unit("b", level=3)]
    cold = slicer_offset.deck_text("h", "l", "c", units, [0.0, 0.0], [0, 0], 0.7, slicer_offset.HIGH)
    assert re.findall(r"^\.ic .*$", cold, re.M) == [".ic v(q0)=0.7 v(qb0)=0", ".ic v(q1)=0.7 v(qb1)=0"]
    assert ".nodeset" not in cold
    warm = slicer_offset.deck_text("h", "l", "c", units, [0.0, 0.0], [0, 0], 0.7, slicer_offset.HIGH,
                                   {"q0": 0.7, "qb0": 0.0})
    assert ".ic " not in warm
    assert re.findall(r"^\.nodeset .*$", warm, re.M) == [".nodeset v(q0)=0.7", ".nodeset v(qb0)=0"]


def test_latch_lines():
    assert slicer_offset.latch_lines(1, slicer_offset.LOW, 0.665) == [".ic v(q0)=0 v(qb0)=0.665"]
    assert slicer_offset.latch_lines(2, slicer_offset.HIGH, 0.7)[1] == ".ic v(q1)=0.7 v(qb1)=0"
    for state in (2, -1, None):
        with pytest.raises(ValueError):
            slicer_offset.latch_lines(1, state, 0.7)


def test_latch_states_read_from_the_initial_solution():
    solution = {"q0": 0.69, "q1": 0.01, "qb0": 0.01, "q2": 0.36}
    assert slicer_offset.latch_states(solution, 3, 0.7) == [True, False, True]
    with pytest.raises(spice.SimulationError):
        slicer_offset.latch_states(solution, 4, 0.7)


def decks_with_start(monkeypatch, latch_level, state):
    """A Slicers whose ngspice run returns one unit with the given initial latch level and a low decision."""
    slicers = object.__new__(slicer_offset.Slicers)
    slicers.header, slicers.library, slicers.netlist, slicers.vdd = "h", "l", "c", 0.7
    slicers.start = lambda units, trims, start_state: {}
    log = f"Initial Transient Solution\n----   -------\nq0    {latch_level}\n\nq0 = 1.0e-05\n"
    monkeypatch.setattr(slicer_offset.spice, "run", lambda text, folder, name, expect: log)
    slicers.folder = None
    return slicers.decide([slicer_offset.Unit("a")], [0.0], [0], "d", state)


def test_decision_from_a_latch_in_its_set_state(monkeypatch):
    assert decks_with_start(monkeypatch, 0.7, slicer_offset.HIGH) == [False]
    assert decks_with_start(monkeypatch, 0.0, slicer_offset.LOW) == [False]


@pytest.mark.parametrize("level,state", [(0.0, 1), (0.7, 0), (0.35, 1)])
def test_decision_refused_when_a_latch_left_its_set_state(monkeypatch, level, state):
    with pytest.raises(spice.SimulationError):
        decks_with_start(monkeypatch, level, state)


LOG = """Circuit: slicer offset and trim, seeded mismatch
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
vn1#branch                        -7.8134e-14
refp0                                 0.281276
xtrim0.sb                             0.550185
q1                                   0.351
xlatch1.qbs                           0.69
n.xslicer0.ninp#t                     25

No. of Data Rows : 145
q0                  =  7.000278e-01
"""


def test_initial_solution_reads_node_voltages_only():
    assert spice.initial_solution(LOG) == {"vdd": 0.7, "refp0": 0.281276, "xtrim0.sb": 0.550185,
                                                   "q1": 0.351, "xlatch1.qbs": 0.69}


@pytest.mark.parametrize("log", ["", LOG.replace("Initial Transient Solution", "Operating point"),
                                 LOG.replace("0.281276", "nan"), LOG.replace("vdd                                        0.7\n", "").replace(
                                     "refp0", "refp0#branch").replace("xtrim0.sb ", "x#").replace("q1 ", "q#").replace(
                                     "xlatch1.qbs ", "x#b").replace("n.xslicer0.ninp#t", "n#t")])
def test_initial_solution_refuses_a_bad_log(log):
    with pytest.raises(spice.SimulationError):
        spice.initial_solution(log)


def test_renumbered_copies_one_unit_to_another():
    solution = spice.initial_solution(LOG)
    assert slicer_offset.renumbered(solution, 0, 17) == {"refp17": 0.281276, "xtrim17.sb": 0.550185}
    assert slicer_offset.renumbered(solution, 1, 3) == {"q3": 0.351, "xlatch3.qbs": 0.69}


def test_nodesets_cover_every_node_given():
    assert slicer_offset.nodeset_lines({"refp0": 0.281276, "q0": 0.349089, "xtrim0.sb": 0.55}) == [
        ".nodeset v(q0)=0.349089", ".nodeset v(refp0)=0.281276", ".nodeset v(xtrim0.sb)=0.55"]


def reference_template():
    """Reference units 0 to 3 and two nominal units (4, 5), each node marked by the unit it came from."""
    template = {"vdd": 0.7, "clk": 0.7}
    refp = {0: 0.280, 1: 0.279, 2: 0.311, 3: 0.285, 4: 0.250, 5: 0.300}
    for unit in range(6):
        template[f"refp{unit}"] = refp[unit]
        template[f"refn{unit}"] = 0.56 - refp[unit]
        template[f"xslicer{unit}.tail"] = 0.27 + 0.001 * unit
        for b in range(6):
            template[f"xtrim{unit}.codeb{b}"] = 0.0 if unit == 1 else 0.7
    return template


@pytest.mark.parametrize("order", [1, -1])
def test_composed_start_takes_each_trim_bit_from_its_state(order):
    seeded = [slicer_offset.Unit("a", "_1_data"), slicer_offset.Unit("b", "_1_error", 0)]
    nominal = [slicer_offset.Unit("trim +31"), slicer_offset.Unit("trim -32")]
    units = (seeded + nominal)[::order]
    trims = ([twos(5, TRIM_BITS), twos(-31, TRIM_BITS), 0, 0])[::order]
    references = [slicer_offset.unit_reference(unit, nominal) for unit in units]
    assert references == [0, 3, 4, 5][::order]
    found = slicer_offset.composed(reference_template(), references, trims)
    index = {unit.label: n for n, unit in enumerate(units)}
    a, b, top, bottom = (index[name] for name in ("a", "b", "trim +31", "trim -32"))
    assert found["vdd"] == 0.7 and found["clk"] == 0.7
    assert [found[f"xtrim{a}.codeb{bit}"] for bit in range(6)] == [0.0, 0.7, 0.0, 0.7, 0.7, 0.7]
    assert [found[f"xtrim{b}.codeb{bit}"] for bit in range(6)] == [0.0, 0.7, 0.7, 0.7, 0.7, 0.0]
    assert found[f"refp{a}"] == pytest.approx(0.280 + 5 / 31 * 0.031)
    assert found[f"refn{a}"] == pytest.approx(0.280 - 5 / 31 * 0.031)
    assert found[f"refp{b}"] == pytest.approx(0.285 - 0.031)
    assert found[f"xslicer{b}.tail"] == pytest.approx(0.273)
    assert found[f"refp{top}"] == 0.250 and found[f"refp{bottom}"] == 0.300
    assert found[f"xslicer{bottom}.tail"] == pytest.approx(0.275)
    assert len(found) == 2 + 4 * (3 + 6)


def test_nominal_units_and_their_codes():
    units = slicer_offset.nominal_units()
    assert [unit.level for unit in units] == [None] * 5 + [0, 127, 127, -127, -127]
    assert all(unit.suffix == "" for unit in units)
    assert [signed(code, TRIM_BITS) for code in slicer_offset.nominal_trims()] == [-32, -1, 0, 1, 31, 0, 0, 31,
                                                                                      0, -32]
    low, high = slicer_offset.nominal_brackets()
    assert low[0] == pytest.approx(-80 - 4 * 32) and high[0] == pytest.approx(80)
    assert low[4] == pytest.approx(-80) and high[4] == pytest.approx(80 + 4 * 31)
    assert high[-3] == pytest.approx(80 + 4 * 158) and high[-4] == pytest.approx(80 + 4 * 127)
    assert low[-3] == pytest.approx(-80) and low[-4] == pytest.approx(-80)
    assert low[-5] == pytest.approx(-80) and high[-5] == pytest.approx(80)
    assert low[-2] == pytest.approx(-80 - 4 * 127) and high[-2] == pytest.approx(80)
    assert low[-1] == pytest.approx(-80 - 4 * 159) and high[-1] == pytest.approx(80)


def test_bisect_brackets_each_unit_in_its_own_span():
    thresholds = [-150.2, 0.3, 371.9]
    decide, calls = comparator(thresholds)
    low, high = slicer_offset.bisect(decide, [-210.0, -80.0, -80.0], [80.0, 80.0, 720.0], 7)
    assert calls == list(range(7))
    for a, b, threshold, width in zip(low, high, thresholds, (290.0, 160.0, 800.0)):
        assert a < threshold <= b
        assert b - a == pytest.approx(width / 2**7)


@pytest.mark.parametrize("low,high", [([-1.0, 5.0], [1.0, 5.0]), ([-1.0], [1.0, 2.0]), ([2.0], [1.0])])
def test_bisect_refuses_a_bad_bracket(low, high):
    decide, _ = comparator([0.0] * len(low))
    with pytest.raises(ValueError):
        slicer_offset.bisect(decide, low, high, 4)


def nominal_thresholds(offset=0.4, trim_step=2.1, level_step=2.6, negative_step=2.4):
    trim = [offset + trim_step * code for code in slicer_offset.TRIM_CODES]
    level = [offset + trim_step * trim_code + (level_step if level_code >= 0 else negative_step) * level_code
             for trim_code, level_code in slicer_offset.LEVEL_CODES]
    return trim + level


def test_dac_figures_of_linear_dacs():
    found = slicer_offset.dac_figures(nominal_thresholds())
    assert found == pytest.approx({
        "offset_code0_mv": 0.4, "trim_step_mv": 2.1, "trim_step_near_zero_mv": 2.1,
        "trim_span_negative_mv": -67.2, "trim_span_positive_mv": 65.1,
        "level_step_mv": 2.6, "level_span_mv": 330.2, "level_with_trim_mv": 395.3,
        "level_step_negative_mv": 2.4, "level_span_negative_mv": -304.8, "level_with_trim_negative_mv": -372.0})


def test_dac_figures_tell_trim_from_level():
    found = slicer_offset.dac_figures(nominal_thresholds(trim_step=1.5, level_step=2.9, negative_step=2.2))
    assert found["trim_step_mv"] == pytest.approx(1.5) and found["level_step_mv"] == pytest.approx(2.9)
    assert found["level_with_trim_mv"] == pytest.approx(31 * 1.5 + 127 * 2.9)
    assert found["level_step_negative_mv"] == pytest.approx(2.2)
    assert found["level_with_trim_negative_mv"] == pytest.approx(-32 * 1.5 - 127 * 2.2)
    with pytest.raises(ValueError):
        slicer_offset.dac_figures(nominal_thresholds()[:-1])


def fake_slicers(thresholds, nominal, memory_mv=0.0):
    slicers = object.__new__(slicer_offset.Slicers)
    slicers.seeded = [slicer_offset.Unit(label, f"_{n}_data") for n, label in enumerate(thresholds)]
    slicers.nominal = slicer_offset.nominal_units()
    calls = []

    def decide(units, inputs_mv, trims, name, state=slicer_offset.LOW):
        calls.append((name, len(units)))
        memory = [memory_mv[unit.label] if isinstance(memory_mv, dict) else memory_mv for unit in units]
        limits = [shift * state + (thresholds[unit.label] if unit.label in thresholds
                                   else nominal[slicers.nominal.index(unit)]) for shift, unit in zip(memory, units)]
        return [value > limit for value, limit in zip(inputs_mv, limits)]
    slicers.decide = decide
    return slicers, calls


@pytest.mark.parametrize("order", [1, -1])
def test_trimmed_search_widens_only_for_a_slicer_outside_the_window(order):
    thresholds = dict(list({"seed 0": -1.3, "seed 1": 9.7, "seed 2": 0.4}.items())[::order])
    slicers, calls = fake_slicers(thresholds, [], memory_mv=0.5)
    after_high, after_low = slicers.trimmed([0, 0, 0])
    cell = slicer_offset.WIDE_SPAN_MV / 2**slicer_offset.WIDE_STEPS
    assert after_low == pytest.approx(list(thresholds.values()), abs=cell)
    assert after_high == pytest.approx([value + 0.5 for value in thresholds.values()], abs=cell)
    steps, wide = slicer_offset.TRIMMED_STEPS, slicer_offset.WIDE_STEPS
    assert calls == [(f"trimmed_low{n}", 3) for n in range(steps)] + [
        (f"trimmed_low_wide{n}", 1) for n in range(wide)] + [
        (f"trimmed_high{n}", 3) for n in range(slicer_offset.MEMORY_STEPS)]


def test_trimmed_search_widens_after_a_high_decision_only_where_the_memory_is_outside_its_bracket():
    slicers, calls = fake_slicers({"seed 0": -1.3, "seed 1": -0.2}, [], memory_mv={"seed 0": 0.5, "seed 1": 1.4})
    after_high, after_low = slicers.trimmed([0, 0])
    assert after_high == pytest.approx([-0.8, 1.2], abs=0.0625)
    assert [name for name, count in calls if count == 1] == [
        f"trimmed_high_wide{n}" for n in range(slicer_offset.WIDE_STEPS)]


@pytest.mark.parametrize("memory", [0.37, 0.5, 0.63, 0.75])
def test_trimmed_search_after_a_high_decision_ends_in_the_cell_of_the_whole_window(memory):
    thresholds = {f"seed {n}": value for n, value in enumerate([-2.71, -1.3, -0.93, -0.2, -0.04, -1.77])}
    slicers, _ = fake_slicers(thresholds, [], memory_mv=memory)
    after_high, _ = slicers.trimmed([0] * len(thresholds))
    count = len(thresholds)
    low, high = slicer_offset.bisect(lambda middle, step: [value > limit + memory for value, limit in zip(
        middle, thresholds.values())], [slicer_offset.TRIMMED_LOW_MV] * count, [slicer_offset.TRIMMED_HIGH_MV] * count,
        slicer_offset.TRIMMED_STEPS)
    assert after_high == [(a + b) / 2 for a, b in zip(low, high)]


def test_memory_brackets_sit_on_the_grid_above_the_low_cell():
    low, high = slicer_offset.memory_brackets([-1.8125, 0.9375, -15.9375])
    assert low == [-1.75, 1.0, -15.875] and high == [-0.75, 2.0, -14.875]
    grid = [(value - slicer_offset.TRIMMED_LOW_MV) / 0.125 for value in low + high]
    assert grid == [round(value) for value in grid]


def test_trimmed_search_keeps_the_resolution_between_its_ends():
    assert (slicer_offset.TRIMMED_HIGH_MV - slicer_offset.TRIMMED_LOW_MV) / 2**slicer_offset.TRIMMED_STEPS == 0.125
    assert slicer_offset.TRIMMED_LOW_MV < -2.5 and slicer_offset.TRIMMED_HIGH_MV > 0.5


def test_untrimmed_brackets_follow_the_calibration_code():
    codes = [twos(code, TRIM_BITS) for code in (11, -6, 0, 31, -32)]
    low, high = slicer_offset.untrimmed_brackets(codes, 2.0)
    assert low == pytest.approx([-27.5, 6.25, -6.25, -67.5, 57.5])
    assert high == pytest.approx([-17.5, 16.25, 3.75, -57.5, 67.5])
    for a, code in zip(low, (11, -6, 0, 31, -32)):
        assert a < -(code + 0.5) * 2.0 < a + 10.0
        assert ((a + 80.0) / 1.25) == pytest.approx(round((a + 80.0) / 1.25))


def test_untrimmed_brackets_stay_inside_the_span():
    low, high = slicer_offset.untrimmed_brackets([twos(-32, TRIM_BITS), twos(31, TRIM_BITS)], 2.6)
    assert low == pytest.approx([70.0, -80.0]) and high == pytest.approx([80.0, -70.0])


@pytest.mark.parametrize("step", [0.0, -2.0, float("nan"), float("inf")])
def test_untrimmed_brackets_refuse_a_bad_step(step):
    with pytest.raises(ValueError):
        slicer_offset.untrimmed_brackets([0], step)


@pytest.mark.parametrize("order", [1, -1])
def test_untrimmed_search_widens_only_for_a_slicer_outside_its_bracket(order):
    items = [("seed 0", -23.3, 11), ("seed 1", 11.1, -6), ("seed 2", 40.0, 0)][::order]
    slicers, calls = fake_slicers({label: value for label, value, _ in items}, [])
    found = slicers.untrimmed([twos(code, TRIM_BITS) for _, _, code in items], 2.0)
    assert found == pytest.approx([value for _, value, _ in items], abs=0.625)
    steps = slicer_offset.UNTRIMMED_NARROW_STEPS
    assert calls[:steps] == [(f"untrimmed{n}", 3) for n in range(steps)]
    assert calls[steps:] == [(f"untrimmed_wide{n}", 1) for n in range(slicer_offset.UNTRIMMED_STEPS)]


def test_untrimmed_search_refuses_an_offset_outside_the_span():
    slicers, _ = fake_slicers({"seed 0": -2.0, "seed 1": 95.0}, [])
    with pytest.raises(ValueError):
        slicers.untrimmed([0, 0], 2.0)


def test_trimmed_search_keeps_the_threshold_after_each_latch_state_apart():
    slicers, calls = fake_slicers({"seed 0": -1.3, "seed 1": -0.2}, [], memory_mv=0.5)
    after_high, after_low = slicers.trimmed([0, 0])
    assert after_high == pytest.approx([-0.8, 0.3], abs=0.0625)
    assert after_low == pytest.approx([-1.3, -0.2], abs=0.0625)


def test_dac_units_take_the_mean_of_both_latch_states():
    nominal = [2.0 * code for code in slicer_offset.TRIM_CODES] + [2.0 * trim + 2.5 * level
                                                                    for trim, level in slicer_offset.LEVEL_CODES]
    slicers, _ = fake_slicers({}, nominal, memory_mv=0.6)
    assert slicers.dac_units() == pytest.approx([value + 0.3 for value in nominal], abs=0.3)
    assert slicers.dac_units()[2] == pytest.approx(0.3, abs=0.06)


def test_dac_units_are_searched_in_decks_of_their_own():
    nominal = [2.0 * code for code in slicer_offset.TRIM_CODES] + [2.0 * trim + 2.5 * level
                                                                    for trim, level in slicer_offset.LEVEL_CODES]
    slicers, calls = fake_slicers({"seed 0": 1.0}, nominal)
    assert slicers.dac_units() == pytest.approx(nominal, abs=0.3)
    assert {count for _, count in calls} == {len(slicers.nominal)}
    names = [name for name, _ in calls]
    assert names == [f"dac_{search}_{label}{n}" for label, coarse in (("low", slicer_offset.DAC_COARSE_STEPS),
                                                                       ("high", 2))
                     for search, steps in (("coarse", coarse), ("fine", slicer_offset.DAC_FINE_STEPS))
                     for n in range(steps)]


def test_dac_units_search_the_whole_span_again_when_the_memory_leaves_two_coarse_cells():
    nominal = [2.0 * code for code in slicer_offset.TRIM_CODES] + [2.0 * trim + 2.5 * level
                                                                    for trim, level in slicer_offset.LEVEL_CODES]
    slicers, calls = fake_slicers({}, nominal, memory_mv=5.0)
    assert slicers.dac_units() == pytest.approx([value + 2.5 for value in nominal], abs=0.3)
    names = [name for name, _ in calls]
    coarse = slicer_offset.DAC_COARSE_STEPS
    assert names[coarse + slicer_offset.DAC_FINE_STEPS:] == (
        ["dac_coarse_high0", "dac_coarse_high1"] + [f"dac_coarse_high_whole{n}" for n in range(coarse)]
        + [f"dac_fine_high{n}" for n in range(slicer_offset.DAC_FINE_STEPS)])


def test_dac_units_after_a_high_decision_end_in_the_cell_of_the_whole_search():
    nominal = [0.3 + 2.1 * code for code in slicer_offset.TRIM_CODES] + [
        0.3 + 2.1 * trim + 2.7 * level for trim, level in slicer_offset.LEVEL_CODES]
    for memory in (0.4, 0.7):
        slicers, _ = fake_slicers({}, nominal, memory_mv=memory)
        found = slicers.dac_units()
        whole = []
        for state in (slicer_offset.LOW, slicer_offset.HIGH):
            def decide(middle, step, state=state):
                return [value > limit + memory * state for value, limit in zip(middle, nominal)]
            low, high = slicer_offset.bisect(decide, *slicer_offset.nominal_brackets(), slicer_offset.DAC_COARSE_STEPS)
            low, high = [a - (b - a) for a, b in zip(low, high)], [b + (b - a) for a, b in zip(low, high)]
            low, high = slicer_offset.bisect(decide, low, high, slicer_offset.DAC_FINE_STEPS)
            whole.append([(a + b) / 2 for a, b in zip(low, high)])
        assert found == [(a + b) / 2 for a, b in zip(*whole)]
