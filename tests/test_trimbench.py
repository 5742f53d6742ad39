import pytest

from rigor_vref.spice import SpiceError
from rigor_vref.trimbench import Session, parse_reads, retarget_header, value_of

HEADER = "* ss_cold\n.option seed=1\n.temp -40\n.param vdd=2.7\n.param dvdd=1.62\n"


def test_header_is_moved_to_the_trim_conditions():
    text = retarget_header(HEADER, 27.0, 5.0)
    assert ".temp 27\n" in text and ".param vdd=5\n" in text
    assert ".temp -40" not in text and ".param dvdd=1.62" in text


def test_header_without_a_temperature_is_refused():
    with pytest.raises(SpiceError, match="exactly one"):
        retarget_header(HEADER.replace(".temp -40\n", ""), 27.0, 5.0)


def test_reads_are_parsed_and_checked():
    text = "noise\nread vref = 1.2001\n read vpre = 2.4995 \n"
    assert parse_reads(text, ["vref", "vpre"]) == {"vref": 1.2001, "vpre": 2.4995}
    with pytest.raises(SpiceError, match="no read for temp0"):
        parse_reads(text, ["vref", "temp0"])
    with pytest.raises(SpiceError, match="unparsed"):
        parse_reads("read vref = 1.2x\n", ["vref"])


def test_reads_in_microvolts_come_back_in_volts():
    session = Session()
    session.read("code3", "v(vref)", 1.2)
    assert session.lines[0] == "let dv = (v(vref)-1.2)*1e6" and "read code3 = $&dv" in session.lines[1]
    assert value_of({"code3": -2441.5}, "code3", 1.2) == pytest.approx(1.1975585, abs=1e-12)


def test_session_moves_code_supply_and_temperature_before_each_op():
    session = Session()
    session.op(code=7)
    session.op(supply=2.7)
    session.op(temp=-40.0)
    text = "\n".join(session.lines)
    assert text.index("alterparam code = 7") < text.index("write op_1.raw")
    assert "alterparam supply = 2.7" in text and "alterparam nodeset_vdd = 2.7" in text
    # the temperature goes after the reset, which would restore the header's
    reset_at = text.rindex("reset")
    assert text.index("option temp = -40") > reset_at and "alterparam nodeset_temp = -40" in text
    assert session.points == [None, 2.7, None]
