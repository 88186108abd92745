import re

import pytest

from plux import codes, model_file


# TAP CODES
def test_tap_code_magnitude_and_sign():
    assert codes.tap_levels(-5) == {"code0": 1, "code1": 0, "code2": 1, "code3": 0, "code4": 0, "sign": 0, "signb": 1}
    assert codes.tap_levels(5) == {"code0": 1, "code1": 0, "code2": 1, "code3": 0, "code4": 0, "sign": 1, "signb": 0}
    assert codes.tap_levels(0) == {"code0": 0, "code1": 0, "code2": 0, "code3": 0, "code4": 0, "sign": 1, "signb": 0}
    assert list(codes.tap_levels(-31).values()) == [1, 1, 1, 1, 1, 0, 1]


@pytest.mark.parametrize("code", [32, -32])
def test_tap_code_out_of_range_is_refused(code):
    with pytest.raises(ValueError):
        codes.tap_levels(code)
    with pytest.raises(ValueError):
        codes.tap_index(code)
    with pytest.raises(ValueError):
        codes.tap_sources({"tap3": code})


def test_fractional_tap_code_is_refused():
    with pytest.raises(ValueError):
        codes.tap_levels(2.5)


def test_tap_index_runs_over_the_weight_row():
    assert [codes.tap_index(code) for code in (-31, 0, 31)] == [0, 31, 62]
    assert len(codes.TAP_CODES) == 63 and codes.TAP_CODES[codes.tap_index(-5)] == -5


def test_tap_word_ties_each_port():
    assert codes.tap_word(31, "vdd") == "vdd vdd vdd vdd vdd vdd 0"
    assert codes.tap_word(0, "hi") == "0 0 0 0 0 hi 0"
    assert codes.tap_word(-6, "hi") == "0 hi hi 0 0 0 hi"


def test_tap_sources_drive_each_port_of_the_code():
    text = codes.tap_sources({"tap1": -5})
    levels = dict(re.findall(r"^V(t1_\w+) \S+ 0 \{(\d)\*vdd\}$", text, re.M))
    assert levels == {"t1_code0": "1", "t1_code1": "0", "t1_code2": "1", "t1_code3": "0", "t1_code4": "0",
                      "t1_sign": "0", "t1_signb": "1"}
    assert len(re.findall(r"^V", text, re.M)) == 6 * 7


# TRIM, LEVEL AND DELAY CODES
def test_trim_codes_in_twos_complement():
    assert codes.twos(-1, 6) == 63 and codes.bits(63, 6) == [1] * 6
    assert [codes.twos(code, codes.TRIM_BITS) for code in (-32, -1, 0, 1, 31)] == [32, 63, 0, 1, 31]
    assert codes.bits(codes.twos(-32, 6), 6) == [0, 0, 0, 0, 0, 1]
    assert codes.bits(codes.twos(5, 6), 6) == [1, 0, 1, 0, 0, 0]
    assert [codes.signed(value, 6) for value in (0, 1, 31, 32, 33, 63)] == [0, 1, 31, -32, -31, -1]
    assert (codes.TRIM_LOW, codes.TRIM_HIGH) == (-32, 31)


@pytest.mark.parametrize("code", [32, -33])
def test_trim_code_out_of_range_is_refused(code):
    with pytest.raises(ValueError):
        codes.twos(code, 6)


@pytest.mark.parametrize("value", [64, -1])
def test_unsigned_value_out_of_range_is_refused(value):
    with pytest.raises(ValueError):
        codes.bits(value, 6)
    with pytest.raises(ValueError):
        codes.signed(value, 6)


def test_level_code_magnitude_then_sign():
    assert codes.level_bits(5) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert codes.level_bits(-5) == [1, 0, 1, 0, 0, 0, 0, 1]
    assert codes.level_bits(-127) == [1] * 8
    with pytest.raises(ValueError):
        codes.level_bits(128)


def test_delay_code_bits_lsb_first():
    assert codes.bits(42, codes.DELAY_BITS) == [0, 1, 0, 1, 0, 1]
    assert codes.DELAY_CODES == 64


def test_tied_ports():
    assert codes.tied([1, 0, 1], "hi") == "hi 0 hi"


# NODES
def test_receiver_ports_in_rx_lane_order():
    ports = codes.rx_ports()
    assert ports[:7] == ["t0_code0", "t0_code1", "t0_code2", "t0_code3", "t0_code4", "t0_sign", "t0_signb"]
    assert ports[42:48] == [f"de_trim{b}" for b in range(6)]
    assert ports[66:74] == [f"ee_level{b}" for b in range(7)] + ["ee_level_sign"]
    assert ports[-6:] == [f"delay{b}" for b in range(6)]
    assert len(ports) == 6 * 7 + 4 * 6 + 2 * 8 + 6


# CODES FILE
def test_codes_file_round_trip(tmp_path):
    found = {name: 0 for name in codes.CODE_RANGES}
    found.update(tap0=-31, tap4=7, trim_data_odd=-32, level_even=-127, clock_delay=63)
    codes.write_codes(tmp_path / "codes.param", found, "round trip")
    text = (tmp_path / "codes.param").read_text()
    assert text.splitlines()[0] == "* round trip"
    assert text.splitlines()[1] == ".param tap0=-31 tap1=0 tap2=0 tap3=0 tap4=7 tap5=0"
    assert codes.read_codes(tmp_path / "codes.param") == found


@pytest.mark.parametrize("name,value", [("tap2", 32), ("tap5", -32), ("trim_error_odd", 32), ("level_odd", -128),
                                        ("clock_delay", 64)])
def test_codes_file_refuses_a_code_out_of_range(tmp_path, name, value):
    found = {key: 0 for key in codes.CODE_RANGES}
    found[name] = value
    codes.write_codes(tmp_path / "codes.param", found, "out of range")
    with pytest.raises(ValueError, match=name):
        codes.read_codes(tmp_path / "codes.param")


def test_model_file_weight_refuses_a_tap_code_out_of_range():
    params = {f"tap_weight {tap}": [0.01 * code for code in codes.TAP_CODES] for tap in range(6)}
    assert model_file.weight(params, 2, -31) == pytest.approx(-0.31)
    for code in (32, -32):
        with pytest.raises(model_file.ParameterError):
            model_file.weight(params, 2, code)
