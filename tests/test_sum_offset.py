import math
import re
from pathlib import Path

import pytest

from plux import sum_offset

SLICERS = len(sum_offset.SLICERS)

CANCELLER = """.subckt canceller vp vn ap an
+ sump sumn vdd vss
* DELAY LINES
Xdla1 ap an a1p a1n vdd vss dl_stage
Xtap0 ap an foldp foldn vss tap_cell
Xtap1 a1p a1n foldp foldn vss tap_cell
Xfold foldp foldn sump sumn vdd vss sum_fold
.ends canceller
"""

CELLS = {
    "dl_stage": ".subckt dl_stage inp inn outp outn vdd vss\nN1 outp inp vss vss nmos_slvt l=20n nfin=4\n.ends",
    "tap_cell": ".subckt tap_cell inp inn foldp foldn vss\nN1 foldp inp vss vss nmos_slvt l=20n nfin=1\n.ends",
    "sum_fold": ".subckt sum_fold foldp foldn outp outn vdd vss\nN1 foldp foldp vdd vdd pmos_slvt l=20n nfin=16\n"
                "R1 outp vss 1k\n.ends",
    "rx_term": ".subckt rx_term pad tap vdd\nR1 pad tap 25\nR2 tap vdd 25\n.ends",
    "rx_vref": ".subckt rx_vref vref vdd vss\nR1 vdd vref 2k\n.ends",
    "pad_esd": ".subckt pad_esd pad vss\nN1 pad vss vss vss nmos_rvt l=20n nfin=64\n.ends",
    "rx_input": ".subckt rx_input in vref outp outn vdd vss\nN1 outn in vss vss nmos_rvt l=20n nfin=128\n.ends",
    "slicer_sa": ".subckt slicer_sa inp inn refp refn clk q qb vdd vss\nN1 q inp vdd vdd pmos_slvt l=20n nfin=6\n.ends",
    "sr_latch": ".subckt sr_latch s r q qb vdd vss\nN1 q s vss vss nmos_rvt l=20n nfin=2\n.ends",
    "trim_dac": ".subckt trim_dac c0 c1 c2 c3 c4 c5 refp refn vdd vss\nN1 refp c0 vdd vdd pmos_lvt l=20n nfin=1\n.ends",
    "level_dac": ".subckt level_dac c0 c1 c2 c3 c4 c5 c6 sign refp refn vdd vss\nN1 refp c0 vss vss nmos_lvt l=20n nfin=1\n"
                 ".ends",
}


# CANCELLER COPY AND MISMATCH
def test_assembly_instances_join_continuation_lines():
    found = sum_offset.assembly_instances(CANCELLER, "canceller")
    assert found == [("xdla1", "ap an a1p a1n vdd vss", "dl_stage", ""),
                     ("xtap0", "ap an foldp foldn vss", "tap_cell", ""),
                     ("xtap1", "a1p a1n foldp foldn vss", "tap_cell", ""),
                     ("xfold", "foldp foldn sump sumn vdd vss", "sum_fold", "")]


def test_assembly_instances_keep_an_instance_parameter_apart_from_the_cell():
    text = CANCELLER.replace("a1p a1n vdd vss dl_stage", "a1p a1n vdd vss dl_stage cfin=62")
    found = sum_offset.assembly_instances(text, "canceller")
    assert found[0] == ("xdla1", "ap an a1p a1n vdd vss", "dl_stage", "cfin=62")


def test_seed_library_gives_a_copy_the_instance_fin_count():
    cells = {**CELLS, "dl_stage": ".subckt dl_stage inp inn outp outn vdd vss params: cfin=38\n"
                                  "N1 outp inp vss vss nmos_slvt l=20n nfin=4\n"
                                  "Nc vss inp vss vss nmos_slvt l=20n nfin={cfin}\n.ends"}
    text = CANCELLER.replace("a1p a1n vdd vss dl_stage", "a1p a1n vdd vss dl_stage cfin=62")
    library, _ = sum_offset.seed_library(11, cells, text)
    canceller = next(body for body in library if body.startswith(".subckt canceller_11"))
    assert "xdla1 ap an a1p a1n vdd vss dl_stage_11_cxdla1\n" in canceller
    copy = next(body for body in library if body.startswith(".subckt dl_stage_11_cxdla1"))
    assert re.search(r"^Nc vss inp vss vss nmos_slvt l=20n nfin=62 delvtrand=", copy, re.M)
    assert "{cfin}" not in copy


def test_assembly_instances_refuse_a_node_after_a_parameter():
    text = CANCELLER.replace("a1p a1n vdd vss dl_stage", "a1p a1n vdd cin=6.9f vss dl_stage")
    with pytest.raises(ValueError):
        sum_offset.assembly_instances(text, "canceller")


@pytest.mark.parametrize("text", [CANCELLER.replace("canceller", "other"), CANCELLER.replace("Xfold", "Nfold"),
                                  ".subckt canceller a b\n.ends canceller\n"])
def test_assembly_instances_refuse_a_bad_assembly(text):
    with pytest.raises(ValueError):
        sum_offset.assembly_instances(text, "canceller")


def test_seed_library_gives_every_instance_its_own_draws():
    library, top = sum_offset.seed_library(11, CELLS, CANCELLER)
    names = [text.split()[1] for text in library]
    assert len(names) == len(set(names))
    assert "tap_cell_11_cxtap0" in names and "tap_cell_11_cxtap1" in names
    assert top["xtermv"] == "rx_term" and top["xvref"] == "rx_vref"
    assert top["xinv"] == "rx_input_11_xinv" and top["xsaeo"] == "slicer_sa_11_saeo"
    assert "xlevelee" in top and "xlevelde" not in top
    canceller = next(text for text in library if text.startswith(".subckt canceller_11"))
    assert canceller.splitlines()[1] == "+ sump sumn vdd vss"
    assert "xtap1 a1p a1n foldp foldn vss tap_cell_11_cxtap1" in canceller
    assert canceller.endswith(".ends canceller_11")
    draws = {name: re.search(r"delvtrand=(\S+)", text).group(1) for name, text in zip(names, library)
             if "delvtrand" in text}
    assert draws["tap_cell_11_cxtap0"] != draws["tap_cell_11_cxtap1"]
    assert len(draws) == len(library) - 1
    again, _ = sum_offset.seed_library(11, CELLS, CANCELLER)
    other, _ = sum_offset.seed_library(23, CELLS, CANCELLER)
    assert again == library and other != [text.replace("_23_", "_11_") for text in library]


def test_seed_library_refuses_a_missing_cell():
    cells = dict(CELLS)
    del cells["sum_fold"]
    with pytest.raises(ValueError):
        sum_offset.seed_library(11, cells, CANCELLER)


def test_the_real_canceller_and_cells_are_all_drawn():
    root = Path(__file__).resolve().parents[1]
    netlist = "".join((root / "cells" / f"{cell}.sp").read_text() + "\n" for cell in sum_offset.CELLS)
    cells = sum_offset.subcircuits(netlist)
    library, top = sum_offset.seed_library(41, cells, (root / "cells" / "canceller.sp").read_text())
    canceller = next(text for text in library if text.startswith(".subckt canceller_41"))
    instances = [[word for word in line.split() if "=" not in word][-1] for line in canceller.splitlines()
                 if line.startswith("x")]
    assert len(instances) == 15 and len(set(instances)) == 15
    devices = sum(len(re.findall(r"^N\S+ .*delvtrand=", text, re.M)) for text in library)
    expected = sum(len(re.findall(r"^N", cells[cell], re.M)) for cell in
                   ["dl_stage"] * 5 + ["tap_cell"] * 7 + ["through_gm", "sum_fold", "tap_bias"]
                   + ["pad_esd", "rx_input"] * 3 + ["slicer_sa", "sr_latch", "trim_dac"] * 4 + ["level_dac"] * 2)
    assert devices == expected > 1000


# DECK
def test_deck_codes_clocks_and_reads():
    _, top = sum_offset.seed_library(11, CELLS, CANCELLER)
    text = sum_offset.deck("h.spice", "c.spice", "lib.spice", 11, top, [-32, 31, 1, -1], 0.7,
                           sum_offset.decision_analysis())
    bits = {name: [float(v) for v in re.findall(rf"^Vt{name}\d t{name}\d 0 (\S+)$", text, re.M)]
            for name, _, _ in sum_offset.SLICERS}
    assert bits == {"de": [0, 0, 0, 0, 0, 0.7], "do": [0.7] * 5 + [0], "ee": [0.7] + [0] * 5, "eo": [0.7] * 6}
    assert "Xc vp vn ap an bp bn " + " ".join(["0 0 0 0 0 hi 0"] * 6) + " sump sumn vdd 0 canceller_11" in text
    assert "xsaee sump sumn ee_refp ee_refn ck_even ee_q ee_qb vdd 0 slicer_sa_11_saee" in text
    assert "xsado sump sumn do_refp do_refn ck_odd do_q do_qb vdd 0 slicer_sa_11_sado" in text
    assert "Rck_even ck_even_source ck_even {100*res_scale}" in text
    assert "Rlinev linev padv {50*res_scale}" in text and "Vlinev linev 0 {vdd/2}" in text
    reads = dict(re.findall(r"^\.meas tran (\w+) find v\(\w+_bit\) at=(\S+)$", text, re.M))
    assert sorted(reads) == sorted(f"{name}_{k}" for name in ("de", "do", "ee", "eo")
                                   for k in range(1, sum_offset.DECISIONS + 1))
    assert float(reads["de_1"]) == pytest.approx(5e-12 + 125e-12 + 7.5e-12 + 60e-12)
    assert float(reads["do_1"]) - float(reads["de_1"]) == pytest.approx(62.5e-12)
    assert float(reads["ee_1"]) == float(reads["de_1"]) and float(reads["eo_1"]) == float(reads["do_1"])
    assert sum_offset.read_time(2, "ck_even") - sum_offset.read_time(1, "ck_even") == pytest.approx(125e-12)
    stop = float(re.search(r"^\.tran 1p (\S+) 0 2\.0e-12$", text, re.M).group(1))
    assert stop == pytest.approx(sum_offset.read_time(sum_offset.DECISIONS, "ck_odd") + 1e-12)


def solution(code):
    """A circuit solution whose trim nodes tell the code they came from."""
    nodes = {"sump": 0.275, "sumn": 0.27}
    for name, _, _ in sum_offset.SLICERS:
        nodes[f"{name}_refp"] = 0.28 + 0.001 * code
        nodes[f"{name}_refn"] = 0.28 - 0.001 * code
        for b in range(6):
            nodes[f"xtrim{name}.codeb{b}"] = 0.0 if (code >> b) & 1 else 0.7
    return nodes


def test_composed_start_follows_each_trim_bit_and_code():
    references = [solution(code) for code in sum_offset.START_CODES]
    found = sum_offset.composed(references, [5, -32, 31, 0])
    assert [found[f"xtrimde.codeb{b}"] for b in range(6)] == [0.0, 0.7, 0.0, 0.7, 0.7, 0.7]
    assert [found[f"xtrimdo.codeb{b}"] for b in range(6)] == [0.7] * 5 + [0.0]
    assert [found[f"xtrimeo.codeb{b}"] for b in range(6)] == [0.7] * 6
    assert found["de_refp"] == pytest.approx(0.285) and found["de_refn"] == pytest.approx(0.275)
    assert found["do_refp"] == pytest.approx(0.28 - 0.032) and found["ee_refn"] == pytest.approx(0.28 - 0.031)
    assert found["sump"] == 0.275


def test_trim_range_from_the_references():
    references = [solution(code) for code in sum_offset.START_CODES]
    values = sum_offset.reference_outputs(references)
    assert values["ref_ee_high"] == pytest.approx(0.062) and values["ref_ee_low"] == pytest.approx(-0.064)
    assert sum_offset.trim_range(values) == pytest.approx((-0.064, 0.062))


# CALIBRATION
def slicers_with(offsets_mv, step_mv=2.0):
    """Noiseless slicers: high when the input-referred offset lies above the trimmed threshold."""
    calls = []

    def decide(codes, bit):
        calls.append((bit, list(codes)))
        return [[offset > step_mv * code] * sum_offset.DECISIONS for offset, code in zip(offsets_mv, codes)]
    return decide, calls


def test_calibration_trials_start_at_code_zero_with_bit_five():
    decide, calls = slicers_with([7.3, -7.3])
    sum_offset.calibrate(decide, 2)
    assert [bit for bit, _ in calls] == [5, 4, 3, 2, 1, 0]
    assert calls[0][1] == [0, 0]
    assert calls[1][1] == [16, -16]


def test_calibration_centres_each_threshold():
    offsets = [-7.3, 7.3, 0.5, 0.0, 61.0, -61.0]
    decide, _ = slicers_with(offsets)
    codes = sum_offset.calibrate(decide, len(offsets))
    assert codes == [-4, 3, 0, -1, 30, -31]
    for offset, code in zip(offsets, codes):
        assert 0 <= offset - 2.0 * code < 2.0 or offset - 2.0 * code == pytest.approx(2.0)


@pytest.mark.parametrize("offset,code", [(90.0, 31), (-90.0, -32)])
def test_calibration_out_of_reach_ends_at_the_limit(offset, code):
    decide, _ = slicers_with([offset])
    assert sum_offset.calibrate(decide, 1) == [code]
    assert sum_offset.at_limit(code)


def test_a_trial_bit_needs_more_than_half_of_its_decisions_high():
    assert sum_offset.kept([True] * sum_offset.DECISIONS)
    assert not sum_offset.kept([False] * sum_offset.DECISIONS)
    half = [True] * (sum_offset.DECISIONS // 2) + [False] * (sum_offset.DECISIONS - sum_offset.DECISIONS // 2)
    assert not sum_offset.kept(half)
    with pytest.raises(ValueError):
        sum_offset.kept([True] * (sum_offset.DECISIONS + 1))


def test_calibration_refuses_a_short_answer():
    with pytest.raises(ValueError):
        sum_offset.calibrate(lambda codes, bit: [[True] * sum_offset.DECISIONS], 2)


# FIGURES
def parse(lines):
    return [(name, float(value)) for name, value in (re.fullmatch(r"(\w+) = (\S+)", line).groups()
                                                     for line in lines)]


def test_figures_of_known_seeds():
    offsets = [0.012, -0.004, 0.0, -0.020]
    codes = [[6, 5, 7, 6], [-2, -1, -2, -3], [31, 0, 1, 0], [-10, -32, -9, -11]]
    found = parse(sum_offset.figures(offsets, (-0.066, 0.041), codes))
    names = [name for name, _ in found]
    assert names == ["sum_offset_mv"] * 4 + ["sum_offset_sigma_mv", "trim_range_mv", "cal_within_seeds",
                                             "seeds_run", "mismatch_sigma_mv"]
    values = dict(found)
    assert [value for name, value in found if name == "sum_offset_mv"] == pytest.approx([12, 4, 0, 20])
    mean = (12 - 4 + 0 - 20) / 4
    sigma = math.sqrt(sum((x - mean) ** 2 for x in (12, -4, 0, -20)) / 4)
    assert values["sum_offset_sigma_mv"] == pytest.approx(sigma, abs=1e-3)
    assert values["trim_range_mv"] == pytest.approx(41)
    assert parse(sum_offset.figures(offsets, (-0.039, 0.070), codes))[5] == ("trim_range_mv", pytest.approx(39))
    assert values["cal_within_seeds"] == 2 and values["seeds_run"] == 4
    assert values["mismatch_sigma_mv"] == pytest.approx(10)


@pytest.mark.parametrize("short_low,short_high", [(2, 1), (1, 2), (0, 3), (3, 0)])
def test_trim_range_keeps_the_shortest_reach_of_each_side(short_low, short_high):
    values = {}
    for n, (name, _, _) in enumerate(sum_offset.SLICERS):
        values[f"ref_{name}_zero"] = 0.001 * n
        values[f"ref_{name}_low"] = 0.001 * n - (0.045 if n == short_low else 0.060)
        values[f"ref_{name}_high"] = 0.001 * n + (0.052 if n == short_high else 0.065)
    assert sum_offset.trim_range(values) == pytest.approx((-0.045, 0.052))


def test_an_inverted_trim_is_refused():
    values = {}
    for name, _, _ in sum_offset.SLICERS:
        values.update({f"ref_{name}_zero": 0.0, f"ref_{name}_low": 0.06, f"ref_{name}_high": -0.06})
    with pytest.raises(ValueError):
        sum_offset.figures([0.01], sum_offset.trim_range(values), [[0, 0, 0, 0]])


def test_trim_range_refuses_a_missing_output():
    with pytest.raises(KeyError):
        sum_offset.trim_range({"ref_de_zero": 0.0, "ref_de_low": -0.06})


@pytest.mark.parametrize("offsets,reach,codes", [
    ([], (-0.06, 0.06), []),
    ([0.01], (-0.06, 0.06), []),
    ([math.nan], (-0.06, 0.06), [[0, 0, 0, 0]]),
    ([0.01], (-0.06, math.inf), [[0, 0, 0, 0]]),
    ([0.01], (0.01, 0.06), [[0, 0, 0, 0]]),
    ([0.01], (-0.06, 0.06), [[0, 0, 0]]),
])
def test_figures_refuse_bad_results(offsets, reach, codes):
    with pytest.raises(ValueError):
        sum_offset.figures(offsets, reach, codes)


# DECKS THROUGH A STAND-IN NGSPICE
LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
sump                                    0.2802
sumn                                    0.2811
de_refp                                 0.28

de_1 = 6.99e-01
do_1 = 1.0e-04
ee_1 = 6.99e-01
eo_1 = 2.0e-04
"""


def seed_with(monkeypatch, tmp_path, fail_first):
    runs = []

    def run(deck_text, folder, name, expect=()):
        runs.append((name, re.search(r"^\.tran 1p \S+ 0 (\S+)$", deck_text, re.M).group(1)))
        if fail_first and len(runs) == 1:
            raise sum_offset.spice.SimulationError("x.sp: ngspice failed (1): Timestep too small; see x.log")
        return LOG
    monkeypatch.setattr(sum_offset.spice, "run", run)
    references = [solution(code) for code in sum_offset.START_CODES]
    return sum_offset.Seed(tmp_path, "h.spice", "c.spice", CELLS, CANCELLER, 11, 0.7, references), runs


@pytest.mark.skipif(sum_offset.DECISIONS != 1, reason="the stand-in log holds one decision a slicer")
def test_first_trial_reads_the_offset_and_the_decisions(monkeypatch, tmp_path):
    unit, runs = seed_with(monkeypatch, tmp_path, fail_first=False)
    assert unit.decide([0, 0, 0, 0], 5) == [[True], [False], [True], [False]]
    assert unit.offset == pytest.approx(-0.0009)
    assert runs == [("cal11_bit5", "2.0e-12")]
    unit.offset = None
    unit.decide([16, 0, 0, 0], 4)
    assert unit.offset is None


@pytest.mark.skipif(sum_offset.DECISIONS != 1, reason="the stand-in log holds one decision a slicer")
def test_a_stalled_deck_is_run_again_at_the_finer_step(monkeypatch, tmp_path):
    unit, runs = seed_with(monkeypatch, tmp_path, fail_first=True)
    unit.decide([0, 0, 0, 0], 5)
    assert runs == [("cal11_bit5", "2.0e-12"), ("cal11_bit5_fine", "1.0e-12")]


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    def run(deck_text, folder, name, expect=()):
        raise sum_offset.spice.SimulationError("x.sp: no value for de_1; see x.log")
    monkeypatch.setattr(sum_offset.spice, "run", run)
    references = [solution(code) for code in sum_offset.START_CODES]
    unit = sum_offset.Seed(tmp_path, "h.spice", "c.spice", CELLS, CANCELLER, 11, 0.7, references)
    with pytest.raises(sum_offset.spice.SimulationError, match="de_1"):
        unit.decide([0, 0, 0, 0], 5)


# FIN COUNTS SET BY A PARAMETER
PARAMETERISED = (".subckt cap a vss params: fins=38 other=2\n"
                 "N1 vss a vss vss nmos_slvt l=20n nfin={fins}\nN2 vss a vss vss nmos_slvt l=20n nfin=7\n.ends")


def test_fixed_fins_takes_the_default_and_then_the_instance_value():
    from plux.mismatch import fixed_fins
    assert "nfin=38\n" in fixed_fins(PARAMETERISED) and "nfin=7\n" in fixed_fins(PARAMETERISED)
    assert "nfin=62\n" in fixed_fins(PARAMETERISED, "fins=62")
    assert "nfin=38\n" in fixed_fins(PARAMETERISED, "other=5")


@pytest.mark.parametrize("body,params", [
    (PARAMETERISED.replace(" params: fins=38 other=2", ""), ""),
    (PARAMETERISED, "fins=2.5"),
    (PARAMETERISED, "fins=0"),
    (PARAMETERISED, "fins"),
    (PARAMETERISED.replace("fins=38", "fins=x"), ""),
])
def test_fixed_fins_refuse_a_count_that_cannot_size_the_mismatch(body, params):
    from plux.mismatch import fixed_fins
    with pytest.raises(ValueError):
        fixed_fins(body, params)


def test_fixed_fins_read_defaults_without_the_params_word():
    from plux.mismatch import fixed_fins
    assert "nfin=38\n" in fixed_fins(PARAMETERISED.replace(" params:", ""))


def test_seed_library_keeps_the_parameters_of_a_cell_without_devices():
    cells = {**CELLS, "tap_cell": ".subckt tap_cell inp inn foldp foldn vss params: w=1\nR1 foldp inp 1k\n.ends"}
    text = CANCELLER.replace("a1p a1n foldp foldn vss tap_cell", "a1p a1n foldp foldn vss tap_cell w=2")
    library, _ = sum_offset.seed_library(11, cells, text)
    canceller = next(body for body in library if body.startswith(".subckt canceller_11"))
    assert "xtap1 a1p a1n foldp foldn vss tap_cell w=2\n" in canceller
    assert "xtap0 ap an foldp foldn vss tap_cell\n" in canceller
