import re

import pytest

from conftest import install_ngspice
from plux import spice

DECK = "title\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 1n\n.end\n"
FAILED = "Error: The operating point could not be simulated successfully."


# ATTEMPTS

def test_attempts_without_gmin_stepping_add_a_gmin_run():
    start = spice.Start(rest=20e-9, step=5e-12, rise=200e-12, gmin=False)
    assert start.attempts() == [("dc", "optran 1 0 1 5e-12 2e-08 2e-10"),
                                ("gmin", "optran 1 1 1 5e-12 2e-08 2e-10"),
                                ("ramp", "optran 0 0 0 5e-12 2e-08 2e-10"),
                                ("fine", "optran 0 0 0 2e-12 2e-08 2e-10")]


def test_attempts_with_gmin_stepping_go_from_dc_to_ramp():
    assert spice.Start(rest=15e-9).attempts() == [("dc", "optran 1 1 1 1e-12 1.5e-08 5e-10"),
                                                  ("ramp", "optran 0 0 0 1e-12 1.5e-08 5e-10")]


@pytest.mark.parametrize("rest, step, rise", [(15e-9, 1e-12, 20e-9), (15e-9, 0, 5e-10), (15e-9, 6e-10, 5e-10)])
def test_ramp_times_out_of_order_are_refused(rest, step, rise):
    with pytest.raises(ValueError):
        spice.Start(rest=rest, step=step, rise=rise)


# DECK TEXT

def test_start_goes_in_a_control_block_before_end():
    text = spice.with_start(DECK, "optran 0 0 0 1p 15n 500p")
    assert text.endswith(".tran 1p 1n\n.control\noptran 0 0 0 1p 15n 500p\n.endc\n.end\n")
    assert text.count(".end\n") == 1


def test_start_heads_an_existing_control_block():
    deck = DECK.replace(".end\n", ".control\nset wr_vecnames\nrun\n.endc\n.end\n")
    text = spice.with_start(deck, "optran 1 1 1 1p 15n 500p")
    assert ".control\noptran 1 1 1 1p 15n 500p\nset wr_vecnames\nrun\n.endc\n.end\n" in text
    assert text.count(".control") == 1


def test_start_leaves_subcircuit_ends_alone():
    deck = ".subckt x a\nR1 a 0 1\n.ends x\n" + DECK
    text = spice.with_start(deck, "optran 0 0 0 1p 15n 500p")
    assert ".ends x\n" in text
    assert text.index(".control") > text.index(".tran")


@pytest.mark.parametrize("deck", [DECK.replace(".end\n", ""), "", DECK.replace(".tran", "optran 1 0 1 1p 2n 1n\n.tran"),
                                  DECK.replace(".tran", ".option reltol=1e-3 gminsteps=0 klu\n.tran"),
                                  DECK.replace(".tran", ".options srcsteps=0\n.tran"),
                                  ".control\nrun\n.endc\n" + DECK.replace(".end\n", ".control\nrun\n.endc\n.end\n")])
def test_open_decks_and_decks_with_their_own_start_are_refused(deck):
    with pytest.raises(ValueError):
        spice.with_start(deck, "optran 0 0 0 1p 15n 500p")


def test_holds_go_before_the_control_block():
    deck = DECK.replace(".end\n", ".control\nrun\n.endc\n.end\n")
    text = spice.with_holds(deck, ".ic v(x.y)=0.7\n")
    assert text.index(".ic v(x.y)=0.7\n") < text.index(".control") and text.count(".ic") == 1


def test_holds_go_before_end_without_a_control_block():
    assert spice.with_holds(DECK, ".ic v(a)=0 v(b)=1e-3\n").endswith(".tran 1p 1n\n.ic v(a)=0 v(b)=1e-3\n.end\n")


@pytest.mark.parametrize("holds", ["v(a)=0\n", ".ic v(a)=0", ".nodeset v(a)=0\n", ".ic v(a)=high\n", ".ic\n"])
def test_holds_that_are_not_ic_lines_are_refused(holds):
    with pytest.raises(ValueError):
        spice.with_holds(DECK, holds)


def test_holds_need_a_closed_deck():
    with pytest.raises(ValueError):
        spice.with_holds(DECK.replace(".end\n", ""), ".ic v(a)=0\n")


# RUNS

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that finds an operating point only under the optran flags (or flags and ramp step) that its
    deck's title lists, or with .ic lines where the title lists 'held'."""
    return install_ngspice(
        tmp_path, monkeypatch,
        "import re, sys\ntext = open(sys.argv[-1]).read()\ntitle = text.splitlines()[0]\n"
        "if 'broken' in title:\n    print('Error: unknown subckt x1 a b foo')\n    sys.exit(1)\n"
        "flags, step = re.search(r'^optran (\\d \\d \\d) (\\S+) ', text, re.M).groups()\n"
        "held = {'held'} if re.search(r'^\\.ic ', text, re.M) else set()\n"
        "if ({flags, f'{flags} {step}'} | held) & set(title.split(':')[1].split(',')):\n"
        "    print('Note: Transient op finished successfully' if flags == '0 0 0' else 'Note: DC')\n"
        "    print('x = 1')\n    sys.exit(0)\n"
        f"print({FAILED!r})\nsys.exit(1)\n")


NO_GMIN = spice.Start(rest=20e-9, step=5e-12, rise=200e-12, gmin=False)


def flags(path):
    return re.search(r"^optran (\d \d \d) ", path.read_text(), re.M).group(1)


def test_dc_point_is_tried_first_and_alone(fake_ngspice, capsys):
    (fake_ngspice / "deck_dc.log").write_text("an earlier run's failure\n")
    text = spice.run("* pass:1 0 1\n.end\n", fake_ngspice, "deck", expect=["x"], start=NO_GMIN)
    assert "x = 1" in text
    assert flags(fake_ngspice / "deck.sp") == "1 0 1"
    assert len((fake_ngspice / spice.TIMES).read_text().splitlines()) == 1
    assert not (fake_ngspice / "deck_dc.log").exists()
    assert "note" not in capsys.readouterr().err


def test_gmin_attempt_really_steps_gmin(fake_ngspice, capsys):
    spice.run("* pass:1 1 1\n.end\n", fake_ngspice, "deck", start=NO_GMIN)
    assert flags(fake_ngspice / "deck_dc.sp") == "1 0 1"
    assert FAILED in (fake_ngspice / "deck_dc.log").read_text()
    assert flags(fake_ngspice / "deck.sp") == "1 1 1"
    assert "gmin attempt" in capsys.readouterr().err


def test_held_attempt_follows_a_failed_dc_search(fake_ngspice, capsys):
    spice.run("* pass:held\n.end\n", fake_ngspice, "deck", start=NO_GMIN, holds=".ic v(y)=0.7\n")
    assert flags(fake_ngspice / "deck_dc.sp") == "1 0 1" and ".ic" not in (fake_ngspice / "deck_dc.sp").read_text()
    assert flags(fake_ngspice / "deck.sp") == "1 0 1" and ".ic v(y)=0.7\n" in (fake_ngspice / "deck.sp").read_text()
    assert not (fake_ngspice / "deck_gmin.sp").exists()
    assert "held attempt" in capsys.readouterr().err


def test_held_attempt_is_not_run_after_a_dc_point(fake_ngspice):
    spice.run("* pass:1 0 1\n.end\n", fake_ngspice, "deck", start=NO_GMIN, holds=".ic v(y)=0.7\n")
    assert len((fake_ngspice / spice.TIMES).read_text().splitlines()) == 1
    assert ".ic" not in (fake_ngspice / "deck.sp").read_text()


def test_gmin_and_ramp_attempts_drop_the_holds(fake_ngspice):
    with pytest.raises(spice.SimulationError, match="after the dc, held, gmin, ramp, fine attempts"):
        spice.run("* pass:none\n.end\n", fake_ngspice, "deck", start=NO_GMIN, holds=".ic v(y)=0.7\n")
    assert [".ic" in (fake_ngspice / f"deck{suffix}.sp").read_text() for suffix in ("_dc", "_held", "_gmin", "_ramp", "")] == [
        False, True, False, False, False]


def test_fresh_ramp_comes_last(fake_ngspice, capsys):
    spice.run("* pass:0 0 0\n.end\n", fake_ngspice, "deck", start=NO_GMIN)
    assert [flags(fake_ngspice / f"deck{suffix}.sp") for suffix in ("_dc", "_gmin", "")] == ["1 0 1", "1 1 1", "0 0 0"]
    assert "ramp attempt, from the supply ramp" in capsys.readouterr().err


def test_start_with_gmin_stepping_has_no_gmin_attempt(fake_ngspice):
    spice.run("* pass:0 0 0\n.end\n", fake_ngspice, "deck")
    assert len((fake_ngspice / spice.TIMES).read_text().splitlines()) == 2
    assert flags(fake_ngspice / "deck_dc.sp") == "1 1 1"
    assert not (fake_ngspice / "deck_gmin.sp").exists()


def test_fine_ramp_follows_a_failed_coarse_ramp(fake_ngspice, capsys):
    spice.run("* pass:0 0 0 2e-12\n.end\n", fake_ngspice, "deck", start=NO_GMIN)
    assert [flags(fake_ngspice / f"deck{suffix}.sp") for suffix in ("_dc", "_gmin", "_ramp", "")] == [
        "1 0 1", "1 1 1", "0 0 0", "0 0 0"]
    assert "optran 0 0 0 5e-12 " in (fake_ngspice / "deck_ramp.sp").read_text()
    assert "optran 0 0 0 2e-12 " in (fake_ngspice / "deck.sp").read_text()
    assert "fine attempt, from the supply ramp" in capsys.readouterr().err


def test_no_operating_point_after_the_last_attempt_fails(fake_ngspice):
    with pytest.raises(spice.SimulationError, match="no operating point after the dc, gmin, ramp, fine attempts"):
        spice.run("* pass:none\n.end\n", fake_ngspice, "deck", start=NO_GMIN)
    assert len((fake_ngspice / spice.TIMES).read_text().splitlines()) == 4
    assert all((fake_ngspice / f"deck{suffix}.log").is_file() for suffix in ("_dc", "_gmin", "_ramp", ""))


def test_other_failures_raise_at_once(fake_ngspice):
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run("* broken:1 0 1\n.end\n", fake_ngspice, "deck", start=NO_GMIN)
    assert not (fake_ngspice / "deck_dc.sp").exists()


def test_missing_measure_still_fails_after_a_ramp_start(fake_ngspice):
    with pytest.raises(spice.SimulationError, match="no value for gain"):
        spice.run("* pass:0 0 0\n.end\n", fake_ngspice, "deck", expect=["gain"])


@pytest.mark.parametrize("log, failed", [
    ("Error: The operating point could not be simulated successfully.\n", True),
    ('doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "clk"\n', True),
    ('doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1e-21: trouble with node "q"\n', False),
    ("Warning: source stepping failed\nNote: Transient op started\n", False),
    ("Error: unknown subckt: x1 a b foo\n", False),
])
def test_operating_point_failure_is_told_from_other_errors(log, failed):
    assert bool(spice.OPERATING_POINT_FAILED.search(log)) == failed


# REAL NGSPICE

def test_real_deck_with_no_operating_point_fails(tmp_path):
    # The current source turns over at 0.5 V against the node's own voltage, so neither DC nor a ramp settles.
    deck = ("* no operating point\nV1 a 0 1\nR1 a b 1k\nB1 0 b I = V(a)*(V(b) > 0.5 ? -2m : 2m)\n"
            ".tran 1p 10p\n.meas tran vb find v(b) at=5p\n.end\n")
    with pytest.raises(spice.SimulationError, match="no operating point"):
        spice.run(deck, tmp_path, "none", expect=["vb"], start=spice.Start(rest=2e-9, rise=200e-12))
    assert (tmp_path / "none_dc.log").is_file()


def test_real_deck_keeps_its_dc_point(tmp_path):
    deck = ("* divider\nV1 a 0 1\nR1 a b 3k\nR2 b 0 1k\nC1 b 0 1f\n.tran 1p 10p\n"
            ".meas tran vb find v(b) at=5p\n.end\n")
    values = spice.measures(spice.run(deck, tmp_path, "divider", expect=["vb"], start=spice.Start(rest=2e-9,
                                                                                                  rise=200e-12)))
    assert values["vb"] == pytest.approx(0.25, rel=1e-6)
    assert not (tmp_path / "divider_dc.log").exists()
