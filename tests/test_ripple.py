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


def tone_record(path, tone, periods, source_amplitude=0.05, output_pp=100e-6, decay=0.0, swap=False,
                shift=0.0, vok_gaps=0, vok_low_at_start=False):
    time = np.linspace(0.0, periods / tone, 1000 * periods + 1)
    phase = 2 * math.pi * tone * time
    source = SUPPLY + source_amplitude - source_amplitude * np.cos(phase)
    # a little lag and, if asked, an envelope that has not died out
    envelope = 1 + decay * np.exp(-time * tone)
    output = 1.2 + shift - 0.5 * output_pp * envelope * np.cos(phase - 0.3)
    supply = source - 4e-4
    if swap:
        source, output = output, source
    # vok drops for a tenth of a period at the trough of each of the first vok_gaps periods
    cycle = (time * tone) % 1.0
    gaps = (cycle > 0.45) & (cycle < 0.55) & (time * tone < vok_gaps)
    if vok_low_at_start:
        gaps |= time * tone < 0.1
    vok = np.where(gaps, 0.0, 1.8)
    write_record(path, time, {"v(vsrc)": source, "v(vdda)": supply, "v(vref)": output,
                              "v(vok)": vok, "v(dvdd)": np.full(time.size, 1.8)})


def floor_record(path, floor_pp=4e-9):
    time = np.linspace(0.0, 20e-3, 201)
    output = 1.2 + 0.5 * floor_pp * (-1.0) ** np.arange(time.size)
    flat = np.full(time.size, SUPPLY)
    write_record(path, time, {"v(vsrc)": flat, "v(vdda)": flat - 4e-4, "v(vref)": output,
                              "v(vok)": np.full(time.size, 1.8), "v(dvdd)": np.full(time.size, 1.8)})


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "op_start.raw").write_text(OP_RAW)
    floor_record(tmp_path / "tran_floor.txt")
    tone_record(tmp_path / "tran_100hz.txt", 100.0, 2, output_pp=100e-6)
    tone_record(tmp_path / "tran_1mhz.txt", 1e6, 21, output_pp=2e-3)
    tone_record(tmp_path / "tran_200khz.txt", 2e5, 12, output_pp=10e-3)
    return tmp_path


def test_rejection_of_a_known_ripple_at_both_tones(folder):
    figures = post.ripple(folder)
    assert figures["rej_100hz_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["out_100hz_uvpp"] == pytest.approx(100.0, rel=1e-3)
    assert figures["rej_1mhz_db"] == pytest.approx(20 * math.log10(0.1 / 2e-3), abs=0.01)
    assert figures["floor_uvpp"] == pytest.approx(0.004, rel=1e-3)
    assert figures["floor_margin_db"] == pytest.approx(20 * math.log10(100e-6 / 4e-9), abs=0.01)
    assert figures["rej_200khz_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["vok_falls"] == 0
    # a symmetric ripple leaves the mean where the floor is
    for label in ("100hz", "1mhz", "200khz"):
        assert figures[f"mean_shift_{label}_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("label, tone, periods", [("1mhz", 1e6, 21), ("200khz", 2e5, 12), ("100hz", 100.0, 2)])
def test_the_mean_shift_of_each_tone_against_the_floor(folder, label, tone, periods):
    tone_record(folder / f"tran_{label}.txt", tone, periods, output_pp=2e-3, shift=-0.8e-3)
    figures = post.ripple(folder)
    assert figures[f"mean_shift_{label}_mv"] == pytest.approx(-0.8, abs=1e-4)
    others = {"100hz", "1mhz", "200khz"} - {label}
    assert all(abs(figures[f"mean_shift_{other}_mv"]) < 1e-6 for other in others)


def test_falls_of_vok_count_for_the_tones_of_the_row_only(folder):
    tone_record(folder / "tran_1mhz.txt", 1e6, 21, output_pp=2e-3, vok_gaps=3)
    tone_record(folder / "tran_100hz.txt", 100.0, 2, output_pp=100e-6, vok_gaps=1)
    tone_record(folder / "tran_200khz.txt", 2e5, 12, output_pp=10e-3, vok_gaps=5)
    figures = post.ripple(folder)
    assert figures["vok_falls_1mhz"] == 3
    assert figures["vok_falls_100hz"] == 1
    assert figures["vok_falls_200khz"] == 5
    assert figures["vok_falls"] == 4


def test_vok_low_at_the_start_of_a_tone_is_refused(folder):
    tone_record(folder / "tran_1mhz.txt", 1e6, 21, output_pp=2e-3, vok_low_at_start=True)
    with pytest.raises(MeasureError, match="tran_1mhz.txt: vok is low at the start"):
        post.ripple(folder)


def test_vok_that_falls_with_no_ripple_is_refused(folder):
    time = np.linspace(0.0, 20e-3, 201)
    flat = np.full(time.size, SUPPLY)
    write_record(folder / "tran_floor.txt", time, {"v(vsrc)": flat, "v(vdda)": flat, "v(vref)": np.full(time.size, 1.2),
                                                   "v(vok)": np.where(time > 10e-3, 0.0, 1.8),
                                                   "v(dvdd)": np.full(time.size, 1.8)})
    with pytest.raises(MeasureError, match="vok falls with no ripple"):
        post.ripple(folder)


def test_a_record_without_vok_is_refused(folder):
    data = post.read_wrdata(folder / "tran_200khz.txt")
    time = data.pop("time")
    del data["v(vok)"]
    write_record(folder / "tran_200khz.txt", time, data)
    with pytest.raises(MeasureError, match=r"no v\(vok\)"):
        post.ripple(folder)


def test_window_mean_of_a_sine_and_a_ramp():
    time = np.linspace(0.0, 1e-3, 1001)
    wave = 0.5 + np.sin(2 * math.pi * 1e3 * time)
    assert post.window_mean(time, wave, 0.0, 1e-3) == pytest.approx(0.5, abs=1e-6)
    # a ramp's mean between two instants off the samples is its midpoint
    ramp = 2.0 * time / 1e-3
    assert post.window_mean(time, ramp, 0.10005e-3, 0.30005e-3) == pytest.approx(0.4001, abs=1e-9)
    with pytest.raises(MeasureError, match="not inside the record"):
        post.window_mean(time, ramp, 0.5e-3, 2e-3)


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
    write_record(folder / "tran_floor.txt", time, {"v(vsrc)": source, "v(vdda)": source, "v(vref)": output,
                                                   "v(vok)": np.full(time.size, 1.8), "v(dvdd)": np.full(time.size, 1.8)})
    with pytest.raises(SpiceError, match=r"v\(vref\) reads 8.2 V at 15000"):
        post.ripple(folder)
