import pytest

from rigor_vref.trimbench import BenchError, parse_reads, retarget_header

HEADER = "* ss_cold\n.option seed=1\n.temp -40\n.param vdd=2.7\n.param dvdd=1.62\n"


def test_header_is_moved_to_the_trim_conditions():
    text = retarget_header(HEADER, 27.0, 5.0)
    assert ".temp 27\n" in text and ".param vdd=5\n" in text
    assert ".temp -40" not in text and ".param dvdd=1.62" in text


def test_header_without_a_temperature_is_refused():
    with pytest.raises(BenchError, match="exactly one"):
        retarget_header(HEADER.replace(".temp -40\n", ""), 27.0, 5.0)


def test_reads_are_parsed_and_checked():
    text = "noise\nread vref = 1.2001\n read vpre = 2.4995 \n"
    assert parse_reads(text, ["vref", "vpre"]) == {"vref": 1.2001, "vpre": 2.4995}
    with pytest.raises(BenchError, match="no read for temp0"):
        parse_reads(text, ["vref", "temp0"])
    with pytest.raises(BenchError, match="unparsed"):
        parse_reads("read vref = 1.2x\n", ["vref"])


def test_reads_in_microvolts_come_back_in_volts():
    from rigor_vref.trimbench import echo_read, value_of

    lines = echo_read("code3", "v(vref)", 1.2)
    assert lines[0] == "let dv = (v(vref)-1.2)*1e6" and "read code3 = $&dv" in lines[1]
    assert value_of({"code3": -2441.5}, "code3", 1.2) == pytest.approx(1.1975585, abs=1e-12)
