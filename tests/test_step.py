import math

import numpy as np
import pytest

from rigor_vref import post
from rigor_vref.measure import MeasureError
from test_transient import write_record

FIRST = 20e-6
SECOND = 101e-6
STOP = 182e-6
# a dip of 50 mV that decays with tau enters the 1.2 mV band after tau ln(50 / 1.2)
TAU_FAST = 2e-6
TAU_SLOW = 6e-6


KICK = "v(xdut.xmacro.kick)"


def step_record(first_tau, second_tau, dip_first=-0.05, dip_second=0.08, vok_gap=False, kicks=()):
    time = np.linspace(0, STOP, 18201)
    vref = np.full_like(time, 1.2)
    after = time >= FIRST
    vref[after] += dip_first * np.exp(-(time[after] - FIRST) / first_tau)
    later = time >= SECOND
    vref[later] += dip_second * np.exp(-(time[later] - SECOND) / second_tau)
    vok = np.full_like(time, 1.8)
    if vok_gap:
        vok[(time > 30e-6) & (time < 35e-6)] = 0.0
    kick = np.zeros_like(time)
    for start, stop in kicks:
        kick[(time >= start) & (time < stop)] = 2.7
    return {"time": time, "v(vref)": vref, "v(vok)": vok, "v(vdda)": np.full_like(time, 2.7),
            "v(dvdd)": np.full_like(time, 1.8), "v(xdut.vpre)": np.full_like(time, 2.5), KICK: kick}


def write_steps(folder, up, down):
    (folder / "steps.txt").write_text(f"up = {up}\ndown = {down}\n")


@pytest.mark.parametrize("up, down", [(FIRST, SECOND), (SECOND, FIRST)])
def test_settling_of_each_step_in_either_order(tmp_path, up, down):
    write_record(tmp_path / "step.txt", step_record(TAU_FAST, TAU_SLOW))
    write_steps(tmp_path, up, down)
    figures = post.step(tmp_path)
    fast = TAU_FAST * math.log(0.05 / 1.2e-3) * 1e6
    slow = TAU_SLOW * math.log(0.08 / 1.2e-3) * 1e6
    assert figures["settle_up_us"] == pytest.approx(fast if up == FIRST else slow, abs=0.05)
    assert figures["settle_down_us"] == pytest.approx(slow if up == FIRST else fast, abs=0.05)
    assert figures["peak_v"] == pytest.approx(1.28, abs=1e-4)
    assert figures["low_v"] == pytest.approx(1.15, abs=1e-4)
    assert figures["vok_falls"] == 0
    assert figures["restarts"] == 0
    assert figures["excursion_up_mv" if up == FIRST else "excursion_down_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["excursion_down_mv" if up == FIRST else "excursion_up_mv"] == pytest.approx(80.0, abs=0.01)
    # vok never falls, so the larger step's whole excursion is the error while it is high
    assert figures["vok_err_mv"] == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("first, second, larger", [(-0.05, 0.02, 50.0), (-0.02, 0.05, 50.0)])
def test_the_error_while_vok_is_high_takes_the_worse_step_in_either_order(tmp_path, first, second, larger):
    write_record(tmp_path / "step.txt", step_record(TAU_FAST, TAU_SLOW, dip_first=first, dip_second=second))
    write_steps(tmp_path, FIRST, SECOND)
    assert post.step(tmp_path)["vok_err_mv"] == pytest.approx(larger, abs=0.01)


def test_the_error_counts_only_while_vok_is_high(tmp_path):
    data = step_record(TAU_FAST, TAU_SLOW, dip_second=0.0)
    # vok low over the first 5 us of the dip: the error is read where vok is back, 5 us into the decay
    data["v(vok)"][(data["time"] >= FIRST) & (data["time"] < FIRST + 5e-6)] = 0.0
    write_record(tmp_path / "step.txt", data)
    write_steps(tmp_path, FIRST, SECOND)
    figures = post.step(tmp_path)
    assert figures["vok_err_mv"] == pytest.approx(50.0 * math.exp(-5e-6 / TAU_FAST), rel=2e-3)
    assert figures["excursion_up_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["vok_falls"] == 1


def test_a_fall_of_vok_is_counted(tmp_path):
    write_record(tmp_path / "step.txt", step_record(TAU_FAST, TAU_SLOW, vok_gap=True))
    write_steps(tmp_path, FIRST, SECOND)
    assert post.step(tmp_path)["vok_falls"] == 1


def test_each_pull_of_the_kick_is_a_restart(tmp_path):
    kicks = ((25e-6, 27e-6), (104e-6, 104.5e-6), (110e-6, 112e-6))
    write_record(tmp_path / "step.txt", step_record(TAU_FAST, TAU_SLOW, kicks=kicks))
    write_steps(tmp_path, FIRST, SECOND)
    assert post.step(tmp_path)["restarts"] == 3


def test_a_kick_below_half_the_supply_is_no_restart(tmp_path):
    data = step_record(TAU_FAST, TAU_SLOW)
    data[KICK][(data["time"] > 25e-6) & (data["time"] < 27e-6)] = 1.3
    write_record(tmp_path / "step.txt", data)
    write_steps(tmp_path, FIRST, SECOND)
    assert post.step(tmp_path)["restarts"] == 0


def test_a_kick_that_pulls_from_the_start_gives_no_figure(tmp_path):
    write_record(tmp_path / "step.txt", step_record(TAU_FAST, TAU_SLOW, kicks=((0.0, 5e-6),)))
    write_steps(tmp_path, FIRST, SECOND)
    with pytest.raises(MeasureError, match="kick pulls at the start"):
        post.step(tmp_path)


def test_a_record_without_the_kick_gives_no_figure(tmp_path):
    data = step_record(TAU_FAST, TAU_SLOW)
    del data[KICK]
    write_record(tmp_path / "step.txt", data)
    write_steps(tmp_path, FIRST, SECOND)
    with pytest.raises(MeasureError, match="no v\\(xdut.xmacro.kick\\)"):
        post.step(tmp_path)


def test_a_record_that_leaves_the_rails_gives_no_figure(tmp_path):
    data = step_record(TAU_FAST, TAU_SLOW)
    data["v(vref)"][5000] = -1.6
    write_record(tmp_path / "step.txt", data)
    write_steps(tmp_path, FIRST, SECOND)
    with pytest.raises(Exception, match="rail|false|outside"):
        post.step(tmp_path)


def test_missing_and_garbled_step_times_fail(tmp_path):
    write_record(tmp_path / "step.txt", step_record(TAU_FAST, TAU_SLOW))
    with pytest.raises(MeasureError, match="cannot read"):
        post.step(tmp_path)
    (tmp_path / "steps.txt").write_text("up = soon\n")
    with pytest.raises(MeasureError, match="not 'name = seconds'"):
        post.step(tmp_path)
    (tmp_path / "steps.txt").write_text(f"up = {FIRST}\n")
    with pytest.raises(MeasureError, match="one up and one down"):
        post.step(tmp_path)


def test_nodvdd_reads_the_highest_vref_and_vok(tmp_path):
    data = step_record(TAU_FAST, TAU_SLOW)
    data["v(vref)"] = np.where(data["time"] > 50e-6, 0.02, 0.0)
    data["v(vok)"] = np.where(data["time"] > 60e-6, 0.05, 0.0)
    write_record(tmp_path / "nodvdd.txt", data)
    figures = post.nodvdd(tmp_path)
    assert figures == {"vref_max_v": pytest.approx(0.02), "vok_max_v": pytest.approx(0.05)}


def test_nodvdd_without_a_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.nodvdd(tmp_path)


def fall_record(tau_error=None, vok_low_at=600e-6):
    time = np.linspace(0, 1.02e-3, 10201)
    vref = np.full_like(time, 1.2)
    moving = time > 500e-6
    # vref leaves its value by 0.5 mV per 100 us once vdda is low enough
    vref[moving] -= 5.0 * (time[moving] - 500e-6)
    vok = np.where(time < vok_low_at, 1.8, 0.0)
    vdda = np.where(time < 20e-6, 2.7, 2.7 - 1.2 * (time - 20e-6) / 1e-3)
    return {"time": time, "v(vref)": vref, "v(vok)": vok, "v(vdda)": vdda,
            "v(dvdd)": np.full_like(time, 1.8), "v(xdut.vpre)": np.full_like(time, 2.5)}


def test_fall_reads_vref_error_up_to_the_fall_of_vok(tmp_path):
    write_record(tmp_path / "fall.txt", fall_record())
    (tmp_path / "release.txt").write_text("release = 2e-05\n")
    figures = post.fall(tmp_path)
    assert figures["vok_fall_err_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["vok_fall_vdda_v"] == pytest.approx(2.7 - 1.2 * 0.58, abs=1e-3)


def test_fall_with_a_late_vok_reads_a_larger_error(tmp_path):
    write_record(tmp_path / "fall.txt", fall_record(vok_low_at=800e-6))
    (tmp_path / "release.txt").write_text("release = 2e-05\n")
    assert post.fall(tmp_path)["vok_fall_err_mv"] == pytest.approx(1.5, abs=0.01)


def test_fall_where_vok_never_falls_or_never_rose_fails(tmp_path):
    write_record(tmp_path / "fall.txt", fall_record(vok_low_at=2e-3))
    (tmp_path / "release.txt").write_text("release = 2e-05\n")
    with pytest.raises(MeasureError, match="never falls"):
        post.fall(tmp_path)
    write_record(tmp_path / "fall.txt", fall_record(vok_low_at=10e-6))
    with pytest.raises(MeasureError, match="not high before"):
        post.fall(tmp_path)
    (tmp_path / "release.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.fall(tmp_path)
