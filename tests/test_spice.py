import shutil

import pytest

from rigor_vref.opcheck import check_folder
from rigor_vref.spice import SpiceError, check_physical, read_raw, retarget_header


def test_raw_file_gives_node_voltages_only(cases):
    voltages = read_raw(cases / "op_settled.raw")
    assert voltages["vref"] == pytest.approx(1.199242)
    assert voltages["xdut.xmacro.ga"] == pytest.approx(4.03028)
    assert "i(vsup)" not in voltages and "vsup" not in voltages
    assert len(voltages) == 6


def test_garbled_and_missing_raw_files_fail(cases, tmp_path):
    with pytest.raises(SpiceError, match="not a number for v\\(vref\\)"):
        read_raw(cases / "op_garbled.raw")
    with pytest.raises(SpiceError, match="cannot read"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(SpiceError, match="not an ASCII raw file"):
        read_raw(tmp_path / "empty.raw")


def test_a_node_beyond_either_rail_is_a_false_state():
    check_physical({"a": 5.29, "b": -0.29}, 5.0)
    with pytest.raises(SpiceError, match="a at 5.31"):
        check_physical({"a": 5.31, "b": 1.2}, 5.0)
    with pytest.raises(SpiceError, match="b at -1.64"):
        check_physical({"a": 1.2, "b": -1.64}, 5.0)
    # the worst node is named first
    with pytest.raises(SpiceError, match="2 nodes.*c at 8270.*a at 5.4"):
        check_physical({"a": 5.4, "c": 8270.0}, 5.0)


def test_op_folder_check_passes_a_settled_point_and_refuses_a_false_one(cases, tmp_path):
    shutil.copy(cases / "op_settled.raw", tmp_path / "op_32.raw")
    assert check_folder(tmp_path) == 1
    shutil.copy(cases / "op_false_state.raw", tmp_path / "op_63.raw")
    with pytest.raises(SpiceError, match="op_63.raw.*vref at 44.7"):
        check_folder(tmp_path)


def test_op_folder_check_fails_when_the_deck_wrote_nothing(tmp_path):
    with pytest.raises(SpiceError, match="wrote no operating point"):
        check_folder(tmp_path)


def test_record_that_runs_away_fails_the_folder_check(cases, tmp_path):
    shutil.copy(cases / "op_settled.raw", tmp_path / "op_start.raw")
    rows = ["time v(vdda) v(xdut.vpre)"] + [f"{step * 1e-6:.3e} 5.0 2.5" for step in range(10)]
    (tmp_path / "tran_dropout.txt").write_text("\n".join(rows) + "\n")
    check_folder(tmp_path)
    rows[-1] = "1.000e-05 5.0 7.66"
    (tmp_path / "tran_dropout.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(SpiceError, match=r"tran_dropout.txt: v\(xdut.vpre\) reads 7.66 V at 10.000 us"):
        check_folder(tmp_path)


def test_header_is_retargeted_once():
    header = "* ss_cold\n.temp -40\n.param vdd=2.7\n.param dvdd=1.62\n"
    text = retarget_header(header, 27.0, 5.0)
    assert ".temp 27\n" in text and ".param vdd=5\n" in text and ".param dvdd=1.62" in text
    with pytest.raises(SpiceError, match="exactly one"):
        retarget_header(header + ".temp 85\n", 27.0, 5.0)


def test_last_point_of_a_transient_raw(tmp_path):
    raw = tmp_path / "tran.raw"
    raw.write_text("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
                   "Variables:\n\t0\ttime\ttime\n\t1\tv(vref)\tvoltage\n\t2\tv(xdut.vpre)\tvoltage\n"
                   "Values:\n 0\t0.000000e+00\n\t1.000000e-01\n\t2.000000e-01\n"
                   " 1\t1.000000e-06\n\t1.200000e+00\n\t2.500000e+00\n")
    assert read_raw(raw, last_point=True) == {"vref": pytest.approx(1.2), "xdut.vpre": pytest.approx(2.5)}
    with pytest.raises(SpiceError, match="2 points"):
        read_raw(raw)
    raw.write_text(raw.read_text().rsplit("\n\t2.5", 1)[0] + "\n")
    with pytest.raises(SpiceError, match="values for 3 variables and 2 points"):
        read_raw(raw, last_point=True)
