import pytest

from plux import spice

DECK = "title\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 1n\n.end\n"


def test_ramp_command_in_ngspice_order():
    assert spice.ramp_command(15e-9) == "optran 0 0 0 1e-12 1.5e-08 5e-10"
    assert spice.ramp_command(30e-9, step=2e-12, rise=200e-12) == "optran 0 0 0 2e-12 3e-08 2e-10"


@pytest.mark.parametrize("rest, step, rise", [(15e-9, 1e-12, 20e-9), (15e-9, 0, 5e-10), (15e-9, 6e-10, 5e-10)])
def test_ramp_command_refuses_times_out_of_order(rest, step, rise):
    with pytest.raises(ValueError):
        spice.ramp_command(rest, step=step, rise=rise)


def test_with_ramp_puts_the_control_block_before_end():
    text = spice.with_ramp(DECK, "optran 0 0 0 1p 15n 500p")
    assert text.endswith(".tran 1p 1n\n.control\noptran 0 0 0 1p 15n 500p\n.endc\n.end\n")
    assert text.count(".end\n") == 1


def test_with_ramp_leaves_subcircuit_ends_alone():
    deck = ".subckt x a\nR1 a 0 1\n.ends x\n" + DECK
    text = spice.with_ramp(deck, "optran 0 0 0 1p 15n 500p")
    assert ".ends x\n" in text
    assert text.index(".control") > text.index(".tran")


@pytest.mark.parametrize("deck", [DECK.replace(".end\n", ""), DECK + ".control\nrun\n.endc\n.end\n",
                                  ".control\nrun\n.endc\n" + DECK, ""])
def test_with_ramp_refuses_open_or_controlled_decks(deck):
    with pytest.raises(ValueError):
        spice.with_ramp(deck, "optran 0 0 0 1p 15n 500p")


@pytest.mark.parametrize("log, failed", [
    ("Error: The operating point could not be simulated successfully.\n", True),
    ('doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "clk"\n', True),
    ('doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1e-21: trouble with node "q"\n', False),
    ("Error: unknown subckt: x1 a b foo\n", False),
])
def test_operating_point_failure_is_told_from_other_errors(log, failed):
    assert bool(spice.OPERATING_POINT_FAILED.search(log)) == failed
