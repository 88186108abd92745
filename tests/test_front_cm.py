import pytest

from plux import front_cm, spice

LOG = """Circuit: receiver common modes
v(outp) = 5.400000e-01
v(outn) = 5.200000e-01
v(s1p) = 4.910000e-01
v(s1n) = 5.010000e-01
v(s2p) = 4.880000e-01
v(s2n) = 4.860000e-01
"""


def test_commons_average_each_pair():
    found = front_cm.commons(LOG)
    assert found == pytest.approx({"front": 0.53, "stage": 0.496, "second": 0.487}, abs=1e-12)


@pytest.mark.parametrize("log", [
    LOG.replace("v(s1n) = 5.010000e-01\n", ""),
    LOG.replace("5.200000e-01", "nan"),
    LOG.replace("4.880000e-01", "4.88e-0x"),
    "",
])
def test_commons_refuse_a_missing_or_garbled_log(log):
    with pytest.raises(spice.SimulationError):
        front_cm.commons(log)


def test_deck_puts_the_line_at_its_mid_level_and_chains_two_stages(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "header", lambda folder: tmp_path / "header.spice")
    monkeypatch.setattr(spice, "netlist", lambda folder, cells: tmp_path / "cells.spice")
    text = front_cm.deck(tmp_path)
    assert "Vline line 0 {0.5*vdd}\nRline line pad 50\n" in text
    assert "Xrx tap vref outp outn vdd 0 rx_input\n" in text
    # the first stage carries the wider input pole of a first stage, as in the canceller
    assert "Xd1 outp outn s1p s1n vdd 0 dl_stage cfin=62\nXd2 s1p s1n s2p s2n vdd 0 dl_stage\n" in text
    assert "print v(outp) v(outn) v(s1p) v(s1n) v(s2p) v(s2n)\n" in text
    assert f".option rshunt={spice.SHUNT_OHMS:.0e}\n" in text
