import math

import numpy as np
import pytest

from rigor_vref import post
from rigor_vref.measure import MeasureError
from test_transient import write_record

KICK = "v(xdut.xmacro.kick)"
FALL = 20e-6
RISE = 45e-6
BACK = 50e-6
STOP = 250e-6
TAU = 8e-6


def brownout_record(dip=-3e-3, vok_fall=22e-6, vok_rise=100e-6, overshoot=0.05, kick=(52e-6, 56e-6)):
    """vref sags by dip as vdda falls, drops out while it is low and returns with an overshoot."""
    time = np.linspace(0, STOP, 25001)
    vdda = np.interp(time, [0, FALL, FALL + 5e-6, RISE, BACK, STOP], [2.7, 2.7, 1.2, 1.2, 2.7, 2.7])
    vref = np.full_like(time, 1.2)
    sag = (time > FALL) & (time <= FALL + 5e-6)
    vref[sag] += dip * (time[sag] - FALL) / 5e-6
    vref[(time > FALL + 5e-6) & (time < BACK)] = 0.3
    later = time >= BACK
    vref[later] = 1.2 + overshoot * np.exp(-(time[later] - BACK) / TAU)
    vok = np.where((time >= vok_fall) & (time < vok_rise), 0.0, 1.8)
    pulls = np.where((time >= kick[0]) & (time < kick[1]), vdda, 0.0)
    return {"time": time, "v(vref)": vref, "v(vok)": vok, "v(vdda)": vdda, "v(dvdd)": np.full_like(time, 1.8),
            "v(xdut.vpre)": np.minimum(vdda, 2.5), KICK: pulls}


def write_case(folder, data, times=f"fall = {FALL}\nrise = {RISE}\nrelease = {BACK}\n"):
    write_record(folder / "brownout.txt", data)
    (folder / "collapse.txt").write_text(times)


def test_figures_of_a_known_brownout(tmp_path):
    write_case(tmp_path, brownout_record())
    figures = post.brownout(tmp_path)
    assert figures["settle_us"] == pytest.approx(TAU * math.log(0.05 / 1.2e-3) * 1e6, abs=0.05)
    assert figures["peak_v"] == pytest.approx(1.25, abs=1e-4)
    assert figures["vref_v"] == pytest.approx(1.2, abs=1e-6)
    # vok falls 2 us into the 5 us sag, so 2/5 of the 3 mV dip is seen while it is high
    assert figures["vok_err_mv"] == pytest.approx(1.2, abs=0.01)
    assert figures["vok_rise_us"] == pytest.approx(50.0, abs=0.02)
    assert figures["vok_fall_vdda_v"] == pytest.approx(2.7 - 1.5 * 2 / 5, abs=1e-3)
    assert figures["restarts"] == 1


@pytest.mark.parametrize("vok_fall, vok_rise, error", [(21e-6, 100e-6, 0.6), (22e-6, 52e-6, 50 * math.exp(-0.25))])
def test_the_error_while_vok_is_high_comes_from_the_fall_or_the_return(tmp_path, vok_fall, vok_rise, error):
    write_case(tmp_path, brownout_record(vok_fall=vok_fall, vok_rise=vok_rise))
    assert post.brownout(tmp_path)["vok_err_mv"] == pytest.approx(error, abs=0.01)


def test_the_peak_is_read_on_the_way_back_only(tmp_path):
    data = brownout_record(overshoot=0.0)
    # a spike during the fall, before the supply starts to return
    data["v(vref)"][(data["time"] > 30e-6) & (data["time"] < 31e-6)] = 1.5
    write_case(tmp_path, data)
    assert post.brownout(tmp_path)["peak_v"] == pytest.approx(1.2, abs=1e-6)


def test_a_vok_that_never_returns_or_starts_low_gives_no_figure(tmp_path):
    write_case(tmp_path, brownout_record(vok_rise=1.0))
    with pytest.raises(MeasureError, match="low at the end"):
        post.brownout(tmp_path)
    write_case(tmp_path, brownout_record(vok_fall=10e-6))
    with pytest.raises(MeasureError, match="not high before the supply collapses"):
        post.brownout(tmp_path)


def test_a_record_that_never_settles_gives_no_figure(tmp_path):
    data = brownout_record()
    data["v(vref)"] += np.where(data["time"] > BACK, 20.0 * (data["time"] - BACK), 0.0)
    write_case(tmp_path, data)
    with pytest.raises(MeasureError, match="still moves"):
        post.brownout(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        post.brownout(tmp_path)
    write_case(tmp_path, brownout_record(), times=f"fall = {FALL}\nrelease = {BACK}\n")
    with pytest.raises(MeasureError, match="no rise time"):
        post.brownout(tmp_path)
    write_case(tmp_path, brownout_record(), times="fall = early\n")
    with pytest.raises(MeasureError, match="not 'name = seconds'"):
        post.brownout(tmp_path)
    write_case(tmp_path, brownout_record())
    lines = (tmp_path / "brownout.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e", "#", 1)
    (tmp_path / "brownout.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        post.brownout(tmp_path)


def test_a_record_through_a_false_state_gives_no_figure(tmp_path):
    data = brownout_record()
    data["v(vref)"][20000] = 44.7
    write_case(tmp_path, data)
    with pytest.raises(MeasureError, match="false state"):
        post.brownout(tmp_path)
