import math

import numpy as np
import pytest

from rigor_vref import post
from rigor_vref.measure import MeasureError
from rigor_vref.spice import SpiceError

SUPPLY = 5.0
OP_RAW = """Title: * ripple
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vdda)\tvoltage
\t1\tv(vref)\tvoltage
\t2\tv(xdut.vpre)\tvoltage
Values:
 0\t4.9996
\t1.2
\t2.33
"""


def write_record(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def tone_record(path, tone, periods, source_amplitude=0.05, output_pp=100e-6, decay=0.0, swap=False):
    time = np.linspace(0.0, periods / tone, 1000 * periods + 1)
    phase = 2 * math.pi * tone * time
    source = SUPPLY + source_amplitude - source_amplitude * np.cos(phase)
    # a little lag and, if asked, an envelope that has not died out
    envelope = 1 + decay * np.exp(-time * tone)
    output = 1.2 - 0.5 * output_pp * envelope * np.cos(phase - 0.3)
    supply = source - 4e-4
    if swap:
        source, output = output, source
    write_record(path, time, {"v(vsrc)": source, "v(vdda)": supply, "v(vref)": output})


def floor_record(path, floor_pp=4e-9):
    time = np.linspace(0.0, 20e-3, 201)
    output = 1.2 + 0.5 * floor_pp * (-1.0) ** np.arange(time.size)
    flat = np.full(time.size, SUPPLY)
    write_record(path, time, {"v(vsrc)": flat, "v(vdda)": flat - 4e-4, "v(vref)": output})


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "op_start.raw").write_text(OP_RAW)
    floor_record(tmp_path / "tran_floor.txt")
    tone_record(tmp_path / "tran_100hz.txt", 100.0, 2, output_pp=100e-6)
    tone_record(tmp_path / "tran_1mhz.txt", 1e6, 21, output_pp=2e-3)
    return tmp_path


def test_rejection_of_a_known_ripple_at_both_tones(folder):
    figures = post.ripple(folder)
    assert figures["rej_100hz_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["out_100hz_uvpp"] == pytest.approx(100.0, rel=1e-3)
    assert figures["rej_1mhz_db"] == pytest.approx(20 * math.log10(0.1 / 2e-3), abs=0.01)
    assert figures["floor_uvpp"] == pytest.approx(0.004, rel=1e-3)
    assert figures["floor_margin_db"] == pytest.approx(20 * math.log10(100e-6 / 4e-9), abs=0.01)


def test_main_prints_the_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["ripple"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rej_100hz_db"]) == pytest.approx(60.0, abs=0.01)


def test_swapped_source_and_output_are_refused(folder):
    tone_record(folder / "tran_100hz.txt", 100.0, 2, swap=True)
    # vref would sit at the supply, which the range check refuses before the swing is read
    with pytest.raises(SpiceError, match=r"tran_100hz.txt: v\(vref\) reads 5"):
        post.ripple(folder)


def test_a_source_of_half_the_swing_is_refused(folder):
    tone_record(folder / "tran_1mhz.txt", 1e6, 21, source_amplitude=0.025, output_pp=2e-3)
    with pytest.raises(MeasureError, match="source swings 50.00 mVpp"):
        post.ripple(folder)


def test_ripple_still_dying_out_is_refused(folder):
    tone_record(folder / "tran_1mhz.txt", 1e6, 3, output_pp=2e-3, decay=0.5)
    with pytest.raises(MeasureError, match="not settled"):
        post.ripple(folder)


def test_a_record_shorter_than_two_periods_is_refused(folder):
    tone_record(folder / "tran_1mhz.txt", 1e6, 1, output_pp=2e-3)
    with pytest.raises(MeasureError, match="fewer than 2 whole periods"):
        post.ripple(folder)


def test_a_floor_near_the_limit_is_refused(folder):
    floor_record(folder / "tran_floor.txt", floor_pp=20e-6)
    with pytest.raises(MeasureError, match="with no ripple"):
        post.ripple(folder)


def test_missing_and_garbled_records_are_refused(folder, monkeypatch, capsys):
    (folder / "tran_1mhz.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.ripple(folder)

    tone_record(folder / "tran_1mhz.txt", 1e6, 21, output_pp=2e-3)
    text = (folder / "tran_100hz.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (folder / "tran_100hz.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(SpiceError, match="not a number"):
        post.ripple(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["ripple"]) == 2
    assert "not a number" in capsys.readouterr().err


def test_a_folder_without_an_operating_point_is_refused(folder):
    (folder / "op_start.raw").unlink()
    with pytest.raises(SpiceError, match="no operating point"):
        post.ripple(folder)


def test_a_record_off_the_rails_is_refused(folder):
    time = np.linspace(0.0, 20e-3, 2001)
    source = np.full(time.size, SUPPLY)
    output = np.where(time > 15e-3, 8.2, 1.2)
    write_record(folder / "tran_floor.txt", time, {"v(vsrc)": source, "v(vdda)": source, "v(vref)": output})
    with pytest.raises(SpiceError, match=r"v\(vref\) reads 8.2 V at 15000"):
        post.ripple(folder)
