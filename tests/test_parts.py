import re

import pytest

from plux import lane_measure, parts, slicers, spice


# LEAF LIST
def test_leaf_list_is_what_the_lane_resolves_to():
    leaves, assemblies = parts.resolve(parts.TOP_BLOCKS)
    assert sorted(leaves) == sorted(parts.LEAF_CELLS)
    assert len(set(parts.LEAF_CELLS)) == len(parts.LEAF_CELLS)
    assert {"tx_lane", "rx_lane", "canceller"} <= set(assemblies)
    assert not set(leaves) & set(assemblies)


def test_every_leaf_is_a_transistor_cell():
    netlist = "".join((spice.CELLS / f"{cell}.sp").read_text() + "\n" for cell in parts.LEAF_CELLS)
    parts.check_leaves(netlist, parts.LEAF_CELLS)


# TEXT
def test_save_lines_save_a_current_as_its_branch():
    text = parts.save_lines(["v(sump)", "i(vtx)"], "run.dat")
    assert "\nsave sump vtx#branch\nrun\nwrdata run.dat v(sump) i(vtx)\n.endc\n.end\n" in text


def test_wrap_continues_long_lines():
    text = parts.wrap(["Xa", "b" * 60, "c" * 60, "d"], width=70)
    assert text == f"Xa {'b' * 60}\n+ {'c' * 60} d\n"


def test_canceller_instance_takes_every_tap_port():
    words = parts.canceller().replace("\n+", " ").split()
    assert words[0] == "Xcan" and words[-1] == "canceller"
    assert words[7:14] == ["t0_code0", "t0_code1", "t0_code2", "t0_code3", "t0_code4", "t0_sign", "t0_signb"]
    assert len(words) == 1 + 6 + 6 * 7 + 4 + 1


def test_clock_path_runs_from_the_inputs_to_the_divider():
    lines = parts.clock_path("ckp", "ckn").splitlines()
    assert [line.split()[0] for line in lines] == ["Xcml", "Xdelay", "Xclkbuf", "Xdiv"]
    assert lines[0].split()[1:3] == ["ckp", "ckn"]
    assert lines[1].split()[2:8] == [f"delay{b}" for b in range(6)]


def test_tx_controls_turn_every_segment_on_and_mid_off():
    controls, segments, mid = parts.tx_controls("xv")
    assert segments == " ".join(f"xvseg_en{b}" for b in range(8)) and mid == "xvmid"
    levels = dict(re.findall(r"^V(xv\w+) \S+ 0 \{(\d)\*vdd\}$", controls, re.M))
    assert levels == {**{f"xvseg_en{b}": "1" for b in range(8)}, "xvmid": "0"}


# SLICER FIGURES
def test_trim_figures_from_known_thresholds():
    figures = slicers.trim_figures({-32: -64.0, -1: -1.5, 0: 0.5, 1: 2.5, 31: 62.0})
    assert figures["trim_step_mv"] == pytest.approx(2.0)
    assert figures["trim_step_near_zero_mv"] == pytest.approx(2.0)
    assert figures["trim_span_negative_mv"] == pytest.approx(-64.5)
    assert figures["trim_span_positive_mv"] == pytest.approx(61.5)


def test_seeded_library_holds_every_cell_of_each_seeded_unit():
    netlist = "".join((spice.CELLS / f"{cell}.sp").read_text() + "\n" for cell in slicers.CELLS)
    library = slicers.library(netlist)
    names = re.findall(r"^\.subckt (\S+)", library, re.M | re.I)
    assert names == ["slicer_sa_u0", "trim_dac_u0", "sr_latch_u0", "slicer_sa_u1", "trim_dac_u1", "sr_latch_u1",
                     "slicer_sa_u2", "trim_dac_u2", "level_dac_u2", "sr_latch_u2",
                     "slicer_sa_u3", "trim_dac_u3", "level_dac_u3", "sr_latch_u3"]
    assert library == slicers.library(netlist)
    with pytest.raises(parts.MissingBlock):
        slicers.library(netlist.replace(".subckt level_dac", ".subckt level_dac_old"))


# LANE REPORT
def test_lane_report_lines():
    figures = {"prbs_errors": 0, "prbs_bits": 127, "neighbour_edges": [61, 58], "eye_height_mv": 101.234,
               "energy_pj_per_bit": 1.23456, "neighbour_offset_ui": [0.01234, -0.5]}
    assert lane_measure.report(figures) == [
        "prbs_errors = 0", "prbs_bits = 127", "neighbour_edges = 61", "neighbour_edges = 58", "eye_height_mv = 101.23",
        "energy_pj_per_bit = 1.2346", "neighbour_offset_ui = 0.0123", "neighbour_offset_ui = -0.5000"]
