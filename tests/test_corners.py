import tomllib

import pytest

from plux import corners, spice

LIMITS = corners.LIMITS


def limits_text(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


LOCKED_TEXT = "".join(
    f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
    f"params = {{res_scale = {scale}, cap_scale = {scale}, wire_scale = 1.0}}\n\n"
    for name, process, vdd, temp, scale in (("tt", "tt", 0.70, 25, 1.0), ("ss_hot", "ss", 0.665, 105, 1.2),
                                            ("ss_cold", "ss", 0.665, 0, 1.2), ("ff_cold", "ff", 0.735, 0, 0.8)))


# LOCKED CORNERS
def test_locked_corners_are_those_of_the_limits_file():
    entries = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    found = corners.locked()
    assert set(corners.LOCKED) <= set(found)
    for name in corners.LOCKED:
        entry = entries[name]
        assert found[name] == (entry["process"], entry["vdd"], entry["temp"], entry["params"]["res_scale"],
                               entry["params"]["cap_scale"], entry["params"]["wire_scale"])


def test_locked_corner_values():
    assert corners.hand("tt") == ("tt", 0.70, 25, 1.0, 1.0, 1.0)
    assert corners.hand("ss_hot") == ("ss", 0.665, 105, 1.2, 1.2, 1.0)
    assert corners.hand("ss_cold") == ("ss", 0.665, 0, 1.2, 1.2, 1.0)
    assert corners.hand("ff_cold") == ("ff", 0.735, 0, 0.8, 0.8, 1.0)


# CROSSINGS
@pytest.mark.parametrize("name,expected", [
    ("x1", ("ss", 0.735, 0, 1.2, 1.2, 1.0)), ("x2", ("ff", 0.665, 105, 0.8, 0.8, 1.0)),
    ("x3h", ("ss", 0.665, 105, 0.8, 0.8, 1.0)), ("x3c", ("ss", 0.665, 0, 0.8, 0.8, 1.0)),
    ("x4", ("ff", 0.735, 0, 1.2, 1.2, 1.0))])
def test_crossings_of_the_design_notes(name, expected):
    assert corners.hand(name) == expected


def test_crossings_follow_the_file(tmp_path):
    path = limits_text(tmp_path, LOCKED_TEXT.replace("vdd = 0.735", "vdd = 0.74"))
    assert corners.hand("x1", path).vdd == 0.74
    assert corners.hand("x1", path).temp == 0


# REFUSALS
def test_unknown_corner_is_refused():
    with pytest.raises(corners.CornerError, match="x5"):
        corners.hand("x5")


def test_limits_text_of_the_tests_reads(tmp_path):
    assert corners.locked(limits_text(tmp_path, LOCKED_TEXT))["ss_hot"] == ("ss", 0.665, 105, 1.2, 1.2, 1.0)


@pytest.mark.parametrize("old,new", [
    ("temp = 105", "temp = = 105"), ('name = "ss_cold"', 'name = "ss_cool"'), ("temp = 25\n", ""),
    ("vdd = 0.7\n", 'vdd = "0.7"\n'), ("cap_scale = 0.8, ", ""), ("wire_scale = 1.0}", "wire_scale = nan}"),
    ('name = "ss_hot"', 'name = "tt"'), ("[[corner]]", "[corners]"),
])
def test_garbled_limits_file_raises(tmp_path, old, new):
    assert old in LOCKED_TEXT
    with pytest.raises(corners.CornerError):
        corners.hand("tt", limits_text(tmp_path, LOCKED_TEXT.replace(old, new, 1)))


def test_empty_limits_file_raises(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.hand("tt", limits_text(tmp_path, ""))


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.locked(tmp_path / "none.toml")


# HAND-RUN HEADER
def test_hand_run_header_of_a_crossing(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("PLUX_CORNER", "x3c")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    assert spice.header(tmp_path).read_text() == (
        "* x3c, hand run\n.include /pdk/asap7/models/ngspice/7nm_SS.pm\n.option seed=1\n.temp 0\n.param vdd=0.665\n"
        ".param res_scale=0.8\n.param cap_scale=0.8\n.param wire_scale=1.0\n")
    assert spice.corner_params() == {"vdd": 0.665, "temp": 0, "res_scale": 0.8, "cap_scale": 0.8,
                                     "wire_scale": 1.0, "corner": "x3c"}
