import math
import random
import re
from pathlib import Path

import numpy as np
import pytest

from plux import spice, tap_weight
from plux.codes import TAP_CODES as CODES, tap_index

ROOT = Path(__file__).resolve().parents[1]


TAPS = tap_weight.TAPS
CONDITIONS = tap_weight.CONDITIONS
OFFSET = tap_weight.OFFSET


# SYNTHETIC SWEEP
def positive_slope(k):
    return 0.0150 + 0.0002 * k


def negative_slope(k):
    return 0.0120 + 0.0001 * k


def known_weight(k, code):
    return code * (positive_slope(k) if code >= 0 else negative_slope(k))


def known_through(code):
    return 1.5 + 0.002 * code


def known_common(code):
    return 0.274 + 0.0001 * code


def sweep(weight=known_weight, through=known_through, common=known_common):
    """Summing nodes of a linear summer whose common mode moves with the condition, in table order."""
    plus, minus = [], []
    for code in CODES:
        gains = [through(code)] + [through(code) * weight(k, code) for k in range(TAPS)]
        for condition in range(CONDITIONS):
            drive = [0.0] * (1 + TAPS)
            if condition:
                n, side = divmod(condition - 1, 2)
                drive[n] = -OFFSET if side else OFFSET
            output = sum(g * v for g, v in zip(gains, drive))
            level = common(code) + 0.001 * condition
            plus.append(level + output / 2)
            minus.append(level - output / 2)
    return plus, minus


COMMONS = {"front": 0.53125, "stage": 0.49875, "second": 0.4990}


def test_each_input_swings_plus_and_minus_offset_at_its_own_conditions():
    for n in range(1 + TAPS):
        place, value = zip(*tap_weight.offset_pwl(1 + 2 * n, 2 + 2 * n))
        differential = 2 * np.interp(np.arange(CONDITIONS), place, value)
        expected = np.zeros(CONDITIONS)
        expected[1 + 2 * n], expected[2 + 2 * n] = OFFSET, -OFFSET
        assert differential == pytest.approx(expected, abs=1e-12)


def code_blocks(lines):
    return "\n".join(lines).split("reset\n")[1:]


def levels_of(block, k):
    levels = dict(re.findall(rf"alter vlevel{k}_(\w) dc = (\d)", block))
    magnitude = sum(int(levels[str(b)]) << b for b in range(5))
    return magnitude, 1 if levels["s"] == "1" else -1


def test_reference_control_solves_every_slice_off_then_on():
    blocks = code_blocks(tap_weight.reference_control())
    assert len(blocks) == 2
    for code, block in zip((0, 31), blocks):
        for k in range(TAPS):
            assert levels_of(block, k) == (code, 1)
        assert f"op\nwrite tap_weight_solution{tap_index(code)}.raw\ndestroy all\n" in block
    assert not any(line.startswith("dc ") for line in tap_weight.reference_control())


@pytest.mark.parametrize("code", [-31, -1, 0, 17])
def test_code_control_sets_the_code_then_each_run(code):
    lines = tap_weight.code_control(code, [("a.txt", []), ("b.txt", ["alter @n.xtap0.n1[delvtrand] = 1e-3"]),
                                           ("c.txt", ["alter @n.xtap0.n1[delvtrand] = -2e-3"])])
    text = "\n".join(lines)
    assert "reset" not in text
    for k in range(TAPS):
        magnitude, sign = levels_of(text, k)
        assert magnitude == abs(code) and (sign > 0) == (code >= 0)
    assert text.index("alter vlevel5_s") < text.index("wrdata a.txt") < text.index(
        "alter @n.xtap0.n1[delvtrand] = 1e-3") < text.index("wrdata b.txt") < text.index(
        "alter @n.xtap0.n1[delvtrand] = -2e-3") < text.index("wrdata c.txt")
    assert text.count(f"dc Vcondition 0 {CONDITIONS - 1} 1") == 3
    assert lines[0] == ".save v(sump) v(sumn)" and text.index(".save") < text.index(".control")
    wrdata = [line for line in lines if line.startswith("wrdata ")]
    assert len(wrdata) == 3 and all(line.endswith(" v(sump) v(sumn)") for line in wrdata)


def reference(on):
    """Solutions with each slice node marked by its own state, shared nodes apart."""
    nodes = {"sump": 0.27 + 0.01 * on, "foldp": 0.5, "c2_3": 0.7 * on, "level4_s": 1.0, "s3": 0.7, "sb0": 0.0}
    for k in range(TAPS):
        for b in range(5):
            nodes[f"xtap{k}.sa{b}"] = 0.2 if on else 0.5
            nodes[f"xtap{k}.codeb{b}"] = 0.0 if on else 0.7
    return nodes


@pytest.mark.parametrize("code", [0, 1, -1, 21, -21, 31])
def test_start_takes_each_slice_from_the_reference_in_its_state(code):
    found = dict(tap_weight.start(code, reference(False), reference(True)))
    assert found["sump"] == 0.27 and found["foldp"] == 0.5
    assert not {"c2_3", "level4_s", "s3", "sb0"} & set(found)
    for k in range(TAPS):
        for b in range(5):
            on = (abs(code) >> b) & 1
            assert found[f"xtap{k}.sa{b}"] == (0.2 if on else 0.5)
            assert found[f"xtap{k}.codeb{b}"] == (0.0 if on else 0.7)


def test_start_refuses_unlike_references():
    on = reference(True)
    del on["foldp"]
    with pytest.raises(spice.SimulationError):
        tap_weight.start(5, reference(False), on)


def test_deck_starts_from_the_given_solution():
    lines = tap_weight.circuit("h.spice", "c.spice", COMMONS, [("sump", 0.27), ("xtap0.sa0", 0.5066989632)])
    assert lines[-3:] == ["* START", ".nodeset v(sump)=0.27", ".nodeset v(xtap0.sa0)=0.506698963"]
    assert not any(line.startswith(".nodeset") for line in tap_weight.circuit("h.spice", "c.spice", COMMONS))


def test_front_taps_take_the_receiver_common_mode_and_the_rest_the_stage_one():
    lines = tap_weight.circuit("h.spice", "c.spice", COMMONS)
    assert "Vcmfront cm_front 0 0.53125" in lines and "Vcmstage cm_stage 0 0.49875" in lines
    sources = {line.split()[0]: line.split()[2] for line in lines if line.startswith("B")}
    assert sources["Bthp"] == sources["Bthn"] == "cm_stage"
    for k in range(TAPS):
        expected = "cm_front" if k in (0, 3) else "cm_stage"
        assert sources[f"Bt{k}p"] == sources[f"Bt{k}n"] == expected


# SOLUTION FILES
RAW = """Title: * tap weight testbench
Date: Sun Dec 20 04:03:56  2026
Plotname: DC transfer characteristic
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\ti(vsupply)\tcurrent
\t2\tv(sump)\tvoltage
\t3\tv(n.xtap0.npaira0#t)\tvoltage
\t4\tv(xtap0.sa0)\tvoltage
Values:
 0\t0.000000000000000e+00
\t-1.2e-03
\t2.731e-01
\t2.5e+01
\t5.066e-01
 1\t1.000000000000000e+00
\t-1.2e-03
\t2.741e-01
\t2.5e+01
\t5.067e-01
"""


def test_read_solution_keeps_the_first_point_of_each_node(tmp_path):
    path = tmp_path / "solution.raw"
    path.write_text(RAW)
    assert tap_weight.read_solution(path) == [("sump", pytest.approx(0.2731)), ("xtap0.sa0", pytest.approx(0.5066))]


@pytest.mark.parametrize("text", [None, "", RAW.replace("2.731e-01", "2.7x1e-01"), RAW.replace("\t5.066e-01\n", ""),
                                  RAW.replace("2.731e-01", "nan"), RAW.replace(" 0\t0.0000", " 1\t0.0000"),
                                  RAW.replace("v(sump)", "i(vsump)").replace("v(xtap0.sa0)", "v(n.x#t)")])
def test_read_solution_refuses_a_bad_file(tmp_path, text):
    path = tmp_path / "solution.raw"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError):
        tap_weight.read_solution(path)


# WEIGHTS, COMMON MODE AND THROUGH GAIN
def test_sweep_figures_recover_a_known_summer():
    weights, common, through = tap_weight.sweep_figures(*sweep())
    assert len(weights) == TAPS
    for k in range(TAPS):
        assert weights[k] == pytest.approx([known_weight(k, c) for c in CODES], abs=1e-12)
    assert weights[2][tap_index(-5)] == pytest.approx(-5 * 0.0122)
    assert weights[2][tap_index(5)] == pytest.approx(5 * 0.0154)
    assert through == pytest.approx([known_through(c) for c in CODES], rel=1e-12)
    assert common == pytest.approx([known_common(c) for c in CODES], abs=1e-12)


def test_sweep_figures_refuse_a_dead_through_path():
    plus, minus = sweep(through=lambda code: 0.0 if code == 7 else 1.5)
    with pytest.raises(spice.SimulationError, match="code 7"):
        tap_weight.sweep_figures(plus, minus)
    plus, minus = sweep(through=lambda code: -1.5)
    with pytest.raises(spice.SimulationError):
        tap_weight.sweep_figures(plus, minus)


def broken_sweeps():
    plus, minus = sweep()
    nan = list(plus)
    nan[400] = math.nan
    infinite = list(minus)
    infinite[3] = math.inf
    return {
        "nan": (nan, minus),
        "infinite": (plus, infinite),
        "one code short": (plus[:-CONDITIONS], minus[:-CONDITIONS]),
        "one point short": (plus, minus[:-1]),
        "empty": ([], []),
    }


@pytest.mark.parametrize("case", list(broken_sweeps()))
def test_sweep_figures_refuse_a_broken_sweep(case):
    with pytest.raises(ValueError):
        tap_weight.sweep_figures(*broken_sweeps()[case])


# WRDATA TABLE
def write_table(path, plus, minus, sweep_value=lambda n: n % CONDITIONS):
    path.write_text("".join(f" {sweep_value(n):.10e}  {p:.10e}  {sweep_value(n):.10e}  {m:.10e} \n"
                            for n, (p, m) in enumerate(zip(plus, minus))))
    return path


def test_read_table_returns_both_nodes(tmp_path):
    plus, minus = sweep()
    read_plus, read_minus = tap_weight.read_table(write_table(tmp_path / "run.txt", plus, minus))
    assert read_plus == pytest.approx(plus, abs=1e-12)
    assert read_minus == pytest.approx(minus, abs=1e-12)


def broken_tables(tmp_path):
    plus, minus = sweep()
    nan = list(plus)
    nan[100] = math.nan
    table = write_table(tmp_path / "good.txt", plus, minus).read_text().splitlines(keepends=True)
    garbled = table[:50] + [table[50].replace("e-01", "e-0x", 1)] + table[51:]
    three_columns = table[:9] + [" ".join(table[9].split()[:3]) + "\n"] + table[10:]
    return {
        "missing file": None,
        "empty": "",
        "one code short": "".join(table[:-CONDITIONS]),
        "one code extra": "".join(table + table[:CONDITIONS]),
        "garbled": "".join(garbled),
        "three columns": "".join(three_columns),
        "nan": write_table(tmp_path / "nan.txt", nan, minus).read_text(),
        "sweep out of step": write_table(tmp_path / "shift.txt", plus, minus,
                                         lambda n: (n + 1) % CONDITIONS).read_text(),
    }


@pytest.mark.parametrize("case", ["missing file", "empty", "one code short", "one code extra", "garbled",
                                  "three columns", "nan", "sweep out of step"])
def test_read_table_refuses_a_bad_file(tmp_path, case):
    text = broken_tables(tmp_path)[case]
    path = tmp_path / "run.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError):
        tap_weight.read_table(path)


def fake_spice(monkeypatch, write):
    decks = []

    def run(deck_text, folder, name, expect=()):
        decks.append(deck_text)
        for data in re.findall(r"^wrdata (\S+) ", deck_text, re.M):
            write(Path(folder) / data)
        for raw in re.findall(r"^write (\S+)$", deck_text, re.M):
            (Path(folder) / raw).write_text(RAW.replace("5.066e-01", f"{0.5 + 0.001 * len(decks):.4f}"))
        return ""
    monkeypatch.setattr(tap_weight.spice, "run", run)
    return decks


def test_simulate_runs_every_code_from_the_references(monkeypatch, tmp_path):
    (tmp_path / "tap_weight_seed5.txt").write_text("stale\n")
    slopes = {"tap_weight_nominal.txt": 0.0150, "tap_weight_seed5.txt": 0.0130}
    decks = fake_spice(monkeypatch, lambda path: None)
    monkeypatch.setattr(tap_weight, "read_table", lambda path: sweep(
        weight=lambda k, code: code * slopes[Path(path).name]))
    results = tap_weight.simulate(tmp_path, "h.spice", "c.spice", COMMONS, {"seed5": ["alter @n.xbias.n1[delvtrand] = 0"]})
    assert len(decks) == 1 + len(CODES)
    assert "write tap_weight_solution31.raw" in decks[0] and "write tap_weight_solution62.raw" in decks[0]
    assert ".nodeset" not in decks[0] and ".save" not in decks[0]
    for deck in decks[1:]:
        assert deck.count("alter @n.xbias.n1[delvtrand] = 0") == 1
        assert deck.index("wrdata tap_weight_nominal.txt") < deck.index("alter @n.xbias.n1[delvtrand] = 0") < \
            deck.index("wrdata tap_weight_seed5.txt")
        assert ".nodeset v(sump)=0.2731" in deck
    assert len(results) == 2
    assert results[0][0][5][tap_index(31)] == pytest.approx(31 * 0.0150)
    assert results[1][0][5][tap_index(31)] == pytest.approx(31 * 0.0130)


def test_simulate_refuses_a_run_that_wrote_nothing(monkeypatch, tmp_path):
    (tmp_path / "tap_weight_nominal.txt").write_text("stale\n")
    fake_spice(monkeypatch, lambda path: None if path.name.endswith("nominal.txt") else write_table(path, *sweep()))
    with pytest.raises(spice.SimulationError, match="tap_weight_nominal"):
        tap_weight.simulate(tmp_path, "h.spice", "c.spice", COMMONS, {"seed5": []})


def test_simulate_refuses_a_missing_solution(monkeypatch, tmp_path):
    (tmp_path / "tap_weight_solution31.raw").write_text(RAW)
    monkeypatch.setattr(tap_weight.spice, "run", lambda deck_text, folder, name, expect=(): "")
    with pytest.raises(spice.SimulationError, match="solution"):
        tap_weight.simulate(tmp_path, "h.spice", "c.spice", COMMONS, {"seed5": []})


# STEPS AND REACH
def row(weight):
    return [weight(c) for c in CODES]


def linear(step, offset=0.0):
    return row(lambda c: offset + step * c)


def with_step(base, code, size):
    """Set the step into code to size, keeping every other step."""
    values = list(base)
    n = tap_index(code)
    shift = size - (values[n] - values[n - 1])
    for i in range(n, len(values)):
        values[i] += shift
    return values


def test_figures_of_an_asymmetric_tap():
    nonmonotonic, positive, negative, smallest = tap_weight.figures([row(lambda c: known_weight(0, c))])
    assert nonmonotonic == [0]
    assert positive == pytest.approx([31 * 0.0150])
    assert negative == pytest.approx([31 * 0.0120])
    assert smallest == pytest.approx(0.0120 / (31 * (0.0150 + 0.0120) / 62))


def test_figures_count_every_step_that_fails_to_rise():
    base = linear(0.0147)
    flat = with_step(base, 0, 0.0)
    dip = list(base)
    dip[tap_index(5)] = dip[tap_index(4)] - 0.001
    backwards = list(reversed(base))
    assert tap_weight.figures([base, flat, dip, backwards])[0] == [0, 1, 1, 62]
    assert tap_weight.figures([backwards, dip, flat, base])[0] == [62, 1, 1, 0]
    assert tap_weight.figures([flat])[3] == pytest.approx(0.0)


def test_figures_of_an_inverted_tap():
    nonmonotonic, positive, negative, smallest = tap_weight.figures([linear(-0.0147)])
    assert nonmonotonic == [62]
    assert positive == pytest.approx([0.4557])
    assert negative == pytest.approx([0.4557])
    assert smallest == pytest.approx(-1.0)


def test_figures_keep_the_smallest_step_of_any_tap():
    base = linear(0.0147)
    half = with_step(with_step(base, 3, 0.5 * 0.0147), 20, 1.5 * 0.0147)
    most = with_step(with_step(base, -9, 0.8 * 0.0147), 10, 1.2 * 0.0147)
    for order in ([half, most, base], [base, most, half]):
        assert tap_weight.figures(order)[3] == pytest.approx(0.5)
    assert tap_weight.figures([most, base])[3] == pytest.approx(0.8)


def broken_weights():
    base = linear(0.0147)
    nan = list(base)
    nan[40] = math.nan
    return {
        "no taps": [],
        "empty tap": [base, []],
        "one code short": [base, base[:-1]],
        "one code extra": [base + [0.5]],
        "nan": [base, nan],
        "infinite": [[math.inf] + base[1:]],
        "stuck tap": [base, [0.01] * len(CODES)],
    }


@pytest.mark.parametrize("case", list(broken_weights()))
def test_figures_refuse_bad_weights(case):
    with pytest.raises(ValueError):
        tap_weight.figures(broken_weights()[case])


# PRINTED FIGURES
def parse(lines):
    pairs = [re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines]
    return [(name, float(value)) for name, value in pairs]


def tap_rows():
    return [row(lambda c, k=k: known_weight(k, c) + 1e-5 * c * c * (k == 0)) for k in range(TAPS)]


def test_nominal_report_lines_and_codes():
    through = [known_through(c) for c in CODES]
    common = [known_common(c) for c in CODES]
    found = parse(tap_weight.nominal_report(tap_rows(), common, through))
    names = [name for name, _ in found]
    assert names == (["nonmonotonic_steps"] * 6 + ["weight_per_code"] * 6 + ["weight_per_code_spread_pct"]
                     + ["reach_positive"] * 6 + ["reach_negative"] * 6
                     + ["tap_code_weight"] * 5 + ["smallest_step_lsb", "sum_cm_min", "sum_cm_max", "through_gain"])
    values = [value for _, value in found]
    assert values[:6] == [0] * 6
    assert values[6:12] == pytest.approx([0.0135 + 0.00015 * k for k in range(TAPS)], abs=1e-6)
    assert values[12] == pytest.approx(100 * 0.00075 / 0.013875, abs=0.01)
    values = values[:6] + values[13:]
    assert values[6:12] == pytest.approx([31 * positive_slope(k) + 0.00961 * (k == 0) for k in range(TAPS)], abs=1e-4)
    assert values[12:18] == pytest.approx([31 * negative_slope(k) - 0.00961 * (k == 0) for k in range(TAPS)], abs=1e-4)
    assert values[18:23] == pytest.approx([0.01501, 0.03004, 0.04509, 0.06016, 0.07525], abs=1e-5)
    assert values[24:] == pytest.approx([0.2709, 0.2771, 1.438], abs=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_code_weights_spread_takes_the_largest_and_smallest_tap(reverse):
    rows = [linear(step) for step in (0.0150, 0.0120, 0.0135, 0.0150, 0.0138, 0.0141)]
    if reverse:
        rows.reverse()
    per_code, spread = tap_weight.code_weights(rows)
    assert per_code == pytest.approx([r[-1] / 31 for r in rows])
    assert spread == pytest.approx(100 * 0.0030 / (sum((0.0150, 0.0120, 0.0135, 0.0150, 0.0138, 0.0141)) / 6))


@pytest.mark.parametrize("rows", [[], [[0.0] * 63] * 6, [[math.nan] * 63] * 6, [[0.0] * 62] * 6])
def test_code_weights_refuse_bad_rows(rows):
    with pytest.raises(ValueError):
        tap_weight.code_weights(rows)


@pytest.mark.parametrize("reverse", [False, True])
def test_nominal_report_keeps_the_worst_code(reverse):
    through = [2.0] * len(CODES)
    through[10], through[50] = 1.7, 1.9
    common = [0.274] * len(CODES)
    common[5], common[60] = 0.26, 0.29
    if reverse:
        through.reverse()
        common.reverse()
    found = dict(parse(tap_weight.nominal_report(tap_rows(), common, through)))
    assert found["through_gain"] == pytest.approx(1.7)
    assert found["sum_cm_min"] == pytest.approx(0.26)
    assert found["sum_cm_max"] == pytest.approx(0.29)


@pytest.mark.parametrize("part,change", [
    ("common", lambda values: values[:-1]),
    ("common", lambda values: values[:5] + [math.nan] + values[6:]),
    ("through", lambda values: []),
    ("through", lambda values: values + [2.0]),
    ("through", lambda values: [math.nan] + values[1:]),
])
def test_nominal_report_refuses_bad_lists(part, change):
    lists = {"common": [0.274] * len(CODES), "through": [2.0] * len(CODES)}
    lists[part] = change(lists[part])
    with pytest.raises(ValueError):
        tap_weight.nominal_report(tap_rows(), lists["common"], lists["through"])


@pytest.mark.parametrize("reverse", [False, True])
def test_seed_report_sums_steps_and_keeps_the_worst_tap(reverse):
    base = linear(0.0147)
    taps = [
        row(lambda c: known_weight(0, c)),
        with_step(row(lambda c: 0.0146 * c), 0, -0.002),
        with_step(with_step(linear(0.0149), 8, 0.0), 9, 0.6 * 0.0149),
        base,
    ]
    if reverse:
        taps.reverse()
    found = parse(tap_weight.seed_report(taps))
    assert [name for name, _ in found] == ["nonmonotonic_steps", "reach_positive", "reach_negative",
                                           "smallest_step_lsb"]
    values = [value for _, value in found]
    assert values[0] == 2
    assert values[1] == pytest.approx(0.4526 - 0.0166, abs=1e-4)
    assert values[2] == pytest.approx(0.3720, abs=1e-4)
    assert values[3] == pytest.approx(-0.002 / ((0.0146 * 62 - 0.0166) / 62), abs=1e-3)


def test_seed_report_refuses_no_taps():
    with pytest.raises(ValueError):
        tap_weight.seed_report([])


# SEEDED MISMATCH
NETLIST = """* leaf cells
.subckt tap_bias nbias vdd vss
N1 nbias nbias vss vss nmos_lvt l=20n nfin=4 $ mirror
R1 vdd nbias {400*res_scale}
.ends tap_bias

.SUBCKT sum_fold foldp foldn outp outn vdd vss
N1 foldp g vdd vdd pmos_slvt l=20n nfin=16
N2 foldn g vdd vdd pmos_slvt l=20n nfin=1
Cw1 foldp vss {2f*wire_scale}
.ENDS

.subckt through_gm inp inn foldp foldn vss nbias vdd
N1 foldp inp t vss nmos_slvt l=20n nfin=2
.ends through_gm

.subckt tap_cell inp inn c0 c1 c2 c3 c4 s sb foldp foldn vss nbias vdd
Na foldp inp t vss nmos_slvt l=20n nfin=4
Nb foldn inn t vss nmos_slvt l=20n nfin=9
.ends tap_cell
"""


def expected_alters(seed):
    draw = random.Random(seed)
    cells = {"tap_bias": [("n1", 4)], "sum_fold": [("n1", 16), ("n2", 1)], "through_gm": [("n1", 2)],
             "tap_cell": [("na", 4), ("nb", 9)]}
    instances = [("xbias", "tap_bias"), ("xfold", "sum_fold"), ("xthrough", "through_gm")]
    instances += [(f"xtap{k}", "tap_cell") for k in range(TAPS)]
    return [f"alter @n.{instance}.{name}[delvtrand] = {draw.gauss(0.0, 0.010 / math.sqrt(fins)):.6e}"
            for instance, cell in instances for name, fins in cells[cell]]


def test_devices_by_lowercase_cell():
    assert tap_weight.devices(NETLIST) == {
        "tap_bias": [("n1", 4)], "sum_fold": [("n1", 16), ("n2", 1)], "through_gm": [("n1", 2)],
        "tap_cell": [("na", 4), ("nb", 9)]}


def test_mismatch_draws_one_shift_per_device_of_each_instance():
    lines = tap_weight.mismatch(11, NETLIST)
    assert lines == expected_alters(11)
    assert len(lines) == 4 + 6 * 2
    shifts = {re.match(r"alter (\S+) = (\S+)$", line).groups() for line in lines}
    tap_shifts = [value for target, value in shifts if target.endswith(".na[delvtrand]")]
    assert len(set(tap_shifts)) == TAPS
    assert tap_weight.mismatch(11, NETLIST) == lines
    assert tap_weight.mismatch(23, NETLIST) != lines


def test_mismatch_sigma_follows_fin_count():
    body = "".join(f"Nf{i} a b t vss nmos_slvt l=20n nfin=4\nNs{i} a b t vss nmos_slvt l=20n nfin=1\n"
                   for i in range(500))
    netlist = re.sub(r"(\.subckt tap_cell [^\n]*\n).*?(\.ends tap_cell)", lambda m: m.group(1) + body + m.group(2),
                     NETLIST, flags=re.S)
    four, one = [], []
    for line in tap_weight.mismatch(3, netlist):
        found = re.match(r"alter @n\.xtap\d\.(\w+)\[delvtrand\] = (\S+)$", line)
        if found:
            (four if found.group(1).startswith("nf") else one).append(float(found.group(2)))
    assert len(four) == len(one) == 500 * TAPS
    assert np.std(four) == pytest.approx(0.005, rel=0.05)
    assert np.std(one) == pytest.approx(0.010, rel=0.05)
    assert abs(np.mean(one)) < 0.001


def test_mismatch_reaches_every_device_of_the_real_cells():
    netlist = "".join((ROOT / "cells" / f"{cell}.sp").read_text() + "\n" for cell in tap_weight.CELLS)
    found = tap_weight.devices(netlist)
    lines = tap_weight.mismatch(41, netlist)
    targets = [line.split()[1] for line in lines]
    assert len(targets) == len(set(targets))
    assert len(lines) == (len(found["tap_bias"]) + len(found["sum_fold"]) + len(found["through_gm"])
                          + TAPS * len(found["tap_cell"]))
    for k in range(TAPS):
        assert sum(target.startswith(f"@n.xtap{k}.") for target in targets) == len(found["tap_cell"]) > 0


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("nfin=9", ""),
    NETLIST.replace("nfin=16", "nfin=0"),
    NETLIST.replace(".subckt through_gm", ".subckt through_copy"),
    NETLIST.replace("N1 foldp inp t vss nmos_slvt l=20n nfin=2\n", ""),
    NETLIST + ".subckt tap_bias nbias vdd vss\nN1 nbias nbias vss vss nmos_lvt l=20n nfin=4\n.ends\n",
])
def test_mismatch_refuses_a_bad_netlist(netlist):
    with pytest.raises(ValueError):
        tap_weight.mismatch(11, netlist)
