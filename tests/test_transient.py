import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rigor_vref import post
from rigor_vref.measure import MeasureError
from rigor_vref.opcheck import check_folder
from rigor_vref.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
TAU = 10e-6
RELEASE = 5e-6
# a first-order settling from 0 to 1.2 V enters the 1.2 mV band after tau ln(1000)
SETTLE = TAU * math.log(1000)
# and passes 1.1 V after tau ln(12)
CROSS_1V1 = TAU * math.log(12)



def wake_record(stop=205e-6, points=20501, vdda=5.0, vok_level=1.1):
    time = np.linspace(0, stop, points)
    after = np.clip(time - RELEASE, 0, None)
    vref = np.where(time < RELEASE, 0.0, 1.2 * (1 - np.exp(-after / TAU)))
    return {
        "time": time,
        "v(vref)": vref,
        "v(vok)": np.where(vref > vok_level, 1.8, 0.0),
        "v(vdda)": np.full_like(time, vdda),
        "v(dvdd)": np.full_like(time, 1.8),
        "v(xdut.vpre)": np.where(time < RELEASE, 0.0, 2.5),
    }


def with_kick(data):
    """The start-up's kick pulls for 3 us after the release, while the tail rises to 1.9 V."""
    time = data["time"]
    data["v(xdut.xmacro.vcore)"] = np.where(time < RELEASE, 0.0, 2.4)
    data["v(xdut.xmacro.kick)"] = np.where((time > RELEASE) & (time < RELEASE + 3e-6), data["v(vdda)"], 0.0)
    data["v(xdut.xmacro.na)"] = np.where(time < RELEASE + 3e-6, 0.5, 0.8)
    data["v(xdut.xmacro.xota.tail)"] = np.where(time < RELEASE + 3e-6, 0.0, 1.9)
    data[post.TAIL_VDSAT] = np.full_like(time, -0.15)
    return data


def write_record(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_final_value_of_a_settled_record():
    data = wake_record()
    final = post.final_value(data["time"], data["v(vref)"], 0.3e-3, RELEASE)
    assert final == pytest.approx(1.2, abs=1e-7)


def test_final_value_refuses_a_record_that_never_settles():
    time = np.linspace(0, 200e-6, 2001)
    with pytest.raises(MeasureError, match="still moves"):
        post.final_value(time, 1.2 + 100 * time, 0.3e-3, 0.0)


def test_final_value_refuses_a_start_outside_the_record():
    time = np.linspace(0, 200e-6, 2001)
    with pytest.raises(MeasureError, match="outside"):
        post.final_value(time, np.full_like(time, 1.2), 0.3e-3, 300e-6)


def test_wake_figures_of_a_known_settling():
    figures = post.transient_settling(wake_record(), {"release": RELEASE})
    assert figures["settle_us"] == pytest.approx(SETTLE * 1e6, abs=0.02)
    assert figures["vref_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vok_rise_us"] == pytest.approx(CROSS_1V1 * 1e6, abs=0.02)
    assert figures["vok_err_mv"] == pytest.approx(100.0, abs=0.1)


def test_settling_counts_from_the_release():
    early = post.transient_settling(wake_record(), {"release": RELEASE - 2e-6})
    assert early["settle_us"] == pytest.approx(SETTLE * 1e6 + 2, abs=0.02)


def test_a_vok_that_is_high_before_release_reads_early():
    data = wake_record()
    data["v(vok)"] = 1.8 - data["v(vok)"]
    figures = post.transient_settling(data, {"release": RELEASE})
    assert figures["vok_rise_us"] == pytest.approx(-RELEASE * 1e6)
    assert figures["vok_err_mv"] == pytest.approx(1200.0, abs=0.1)


def test_a_vok_that_never_rises_gives_no_figure():
    data = wake_record()
    data["v(vok)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="never reaches"):
        post.transient_settling(data, {"release": RELEASE})


def test_an_overshoot_is_the_peak_and_delays_settling():
    data = wake_record()
    after = np.clip(data["time"] - RELEASE, 0, None)
    bump = np.where(data["time"] < RELEASE, 0.0, 0.245 * (after / TAU) * np.exp(1 - after / TAU))
    data["v(vref)"] = data["v(vref)"] + bump
    figures = post.transient_settling(data, {"release": RELEASE})
    assert figures["peak_v"] > 1.2
    assert figures["peak_v"] == pytest.approx(data["v(vref)"].max())
    assert figures["settle_us"] > SETTLE * 1e6 + 5


def test_a_record_that_never_settles_gives_no_figure():
    data = wake_record()
    data["v(vref)"] = data["v(vref)"] + 20.0 * data["time"]
    with pytest.raises(MeasureError, match="still moves"):
        post.transient_settling(data, {"release": RELEASE})


@pytest.mark.parametrize("level, at", [(44.7, 150e-6), (8235.0, 100e-6), (-1.61, 60e-6)])
def test_a_runaway_gives_no_figure(level, at):
    data = wake_record()
    data["v(vref)"] = np.where(data["time"] >= at, level, data["v(vref)"])
    with pytest.raises(MeasureError, match="false state"):
        post.transient_settling(data, {"release": RELEASE})


def test_vref_above_two_volts_is_a_false_state():
    data = wake_record()
    data["v(vref)"] = np.where(data["time"] >= 100e-6, 2.05, data["v(vref)"])
    with pytest.raises(MeasureError, match=r"v\(vref\) reads 2.05"):
        post.check_record(data)


def test_an_inner_node_above_the_supply_is_a_false_state():
    data = wake_record(vdda=2.7)
    data["v(xdut.vpre)"] = np.where(data["time"] >= 50e-6, 3.05, data["v(xdut.vpre)"])
    with pytest.raises(MeasureError, match=r"v\(xdut.vpre\) reads 3.05"):
        post.check_record(data)
    data["v(xdut.vpre)"] = np.where(data["time"] >= 50e-6, 2.95, 0.0)
    post.check_record(data)


def test_a_node_may_hold_its_charge_while_the_supply_falls():
    data = wake_record()
    time = data["time"]
    data["v(vdda)"] = np.interp(time, [0, 100e-6, 110e-6], [5.0, 5.0, 0.0])
    data["v(vok)"] = np.zeros_like(time)
    post.check_record(data)
    data["v(vref)"] = np.where(time > 150e-6, 5.5, data["v(vref)"])
    with pytest.raises(MeasureError, match="false state"):
        post.check_record(data)


def test_vok_is_held_to_the_logic_supply():
    data = wake_record(vdda=0.0)
    data["v(vref)"] = np.zeros_like(data["time"])
    data["v(xdut.vpre)"] = np.zeros_like(data["time"])
    data["v(vok)"] = np.full_like(data["time"], 1.8)
    post.check_record(data)
    data["v(vok)"] = np.full_like(data["time"], 2.2)
    with pytest.raises(MeasureError, match=r"v\(vok\)"):
        post.check_record(data)


def test_first_rise_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert post.first_rise(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5)
    assert post.first_rise(time, np.array([0.0, 0.4, 1.6, 1.8]), 0.7) == pytest.approx(1.25)
    assert post.first_rise(time, np.array([0.0, 0.2, 0.6, 0.6]), np.array([1.0, 0.7, 0.1, 0.0])) == pytest.approx(1.5)


def test_first_rise_of_a_falling_edge_is_its_start():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert post.first_rise(time, np.array([1.8, 1.8, 0.0, 0.0]), 0.9) == 0.0
    with pytest.raises(MeasureError, match="never reaches"):
        post.first_rise(time, np.array([0.0, 0.4, 0.8, 0.4]), 0.9)


def test_vok_without_supply_reads_its_highest_value():
    time = np.linspace(0, 10.0, 11)
    vdda = np.array([0, 0.5, 0.9, 1.5, 3, 3, 3, 1.5, 0.8, 0.2, 0.0])
    vok = np.array([0, 0.1, 0.3, 0.0, 1.8, 1.8, 1.8, 1.8, 1.7, 0.6, 0.0])
    assert post.highest_without_supply(time, vok, vdda, 0.0, 3.0) == pytest.approx(0.3)
    assert post.highest_without_supply(time, vok, vdda, 6.0, 10.0) == pytest.approx(1.7)
    with pytest.raises(MeasureError, match="never below"):
        post.highest_without_supply(time, vok, vdda, 4.0, 6.0)


def test_wake_reads_its_files(tmp_path):
    write_record(tmp_path / "wake.txt", with_kick(wake_record()))
    (tmp_path / "release.txt").write_text("release = 5E-06\n")
    figures = post.wake(tmp_path)
    assert figures["settle_us"] == pytest.approx(SETTLE * 1e6, abs=0.02)
    # na at the release, 0.8 V, plus the pair's final 1.1 V and the tail device's 0.15 V
    assert figures["kick_margin_v"] == pytest.approx(2.4 - 0.8 - 1.1 - 0.15, abs=1e-9)


def test_kick_margin_reads_the_last_release(tmp_path):
    data = with_kick(wake_record())
    time = data["time"]
    pulls = ((time > RELEASE) & (time < RELEASE + 2e-6)) | ((time > 50e-6) & (time < 60e-6))
    data["v(xdut.xmacro.kick)"] = np.where(pulls, 5.0, 0.0)
    # the second pull lets go at 60 us with na at 0.7 V; the pair ends at 2.2 - 0.8 V
    data["v(xdut.xmacro.na)"] = np.where(time < 55e-6, 0.6, np.where(time < 61e-6, 0.7, 0.8))
    data["v(xdut.xmacro.xota.tail)"] = np.where(time < 55e-6, 1.9, 2.2)
    assert post.kick_margin(data, RELEASE) == pytest.approx(2.4 - 0.7 - 1.4 - 0.15, abs=1e-9)


def test_kick_margin_needs_a_release(tmp_path):
    data = with_kick(wake_record())
    data["v(xdut.xmacro.kick)"] = np.where(data["time"] > RELEASE, 5.0, 0.0)
    with pytest.raises(MeasureError, match="never lets go"):
        post.kick_margin(data, RELEASE)
    data = with_kick(wake_record())
    del data["v(xdut.xmacro.xota.tail)"]
    with pytest.raises(MeasureError, match="no v\\(xdut.xmacro.xota.tail\\)"):
        post.kick_margin(data, RELEASE)


def test_ramp_cuts_the_record_at_the_fall(tmp_path):
    time = np.linspace(0, 250e-6, 25001)
    data = wake_record(stop=250e-6, points=25001)
    data["v(vdda)"] = np.interp(time, [0, RELEASE, 220e-6, 230e-6], [0.0, 5.0, 5.0, 0.0])
    data["v(vref)"] = np.where(time > 220e-6, 1.2 * np.exp(-(time - 220e-6) / 2e-6), data["v(vref)"])
    data["v(vok)"] = np.where((data["v(vref)"] > 1.1) & (data["v(vdda)"] > 1.5), 1.8, 0.0)
    write_record(tmp_path / "ramp.txt", data)
    (tmp_path / "release.txt").write_text("release = 5E-06\nfall = 0.00022\n")
    figures = post.ramp(tmp_path)
    assert figures["settle_us"] == pytest.approx(SETTLE * 1e6, abs=0.02)
    assert figures["vref_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vok_low_before_v"] == 0.0
    assert figures["vok_after_fall_v"] == 0.0


def test_ramp_reports_a_vok_that_stays_high_without_supply(tmp_path):
    time = np.linspace(0, 250e-6, 25001)
    data = wake_record(stop=250e-6, points=25001)
    data["v(vdda)"] = np.interp(time, [0, RELEASE, 220e-6, 230e-6], [0.0, 5.0, 5.0, 0.0])
    data["v(vok)"] = np.where(time > 40e-6, 1.8, 0.0)
    write_record(tmp_path / "ramp.txt", data)
    (tmp_path / "release.txt").write_text("release = 5E-06\nfall = 0.00022\n")
    assert post.ramp(tmp_path)["vok_after_fall_v"] == pytest.approx(1.8)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        post.wake(tmp_path)
    write_record(tmp_path / "wake.txt", wake_record())
    with pytest.raises(MeasureError, match="cannot read"):
        post.wake(tmp_path)
    (tmp_path / "release.txt").write_text("release = soon\n")
    with pytest.raises(MeasureError, match="not 'name = seconds'"):
        post.wake(tmp_path)
    (tmp_path / "release.txt").write_text("fall = 1e-4\n")
    with pytest.raises(MeasureError, match="no release"):
        post.wake(tmp_path)
    (tmp_path / "release.txt").write_text("release = 5e-6\n")
    (tmp_path / "wake.txt").write_text(" time v(vref)\n 0 0\n 1e-6 0.5 0.2\n")
    with pytest.raises(MeasureError, match="columns"):
        post.wake(tmp_path)


def test_a_record_without_a_supply_gives_no_figure(tmp_path):
    data = wake_record()
    del data["v(vdda)"]
    write_record(tmp_path / "wake.txt", data)
    (tmp_path / "release.txt").write_text("release = 5e-6\n")
    with pytest.raises(MeasureError, match=r"no v\(vdda\)"):
        post.wake(tmp_path)


def test_the_post_script_exits_non_zero_on_a_runaway(tmp_path, monkeypatch, capsys):
    data = wake_record()
    data["v(vref)"] = np.where(data["time"] >= 150e-6, 44.7, data["v(vref)"])
    write_record(tmp_path / "wake.txt", data)
    (tmp_path / "release.txt").write_text("release = 5e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wake"]) != 0
    assert "false state" in capsys.readouterr().err


def run_deck(tmp_path, cases, bench, *params):
    """Run a bench deck with the stand-in in place of the macro, as signoff would at 5 V."""
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "benches").mkdir()
    shutil.copy(cases / "transient_stand_in.spice", root / "spice" / "vref_top.spice")
    shutil.copy(ROOT / "benches" / "harness.spice", root / "benches" / "harness.spice")
    for name in ("nodeset.spice", "nodeset_pd.spice"):
        shutil.copy(cases / "nodeset_stand_in.spice", root / "benches" / name)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(root))
    deck = deck.replace("\n.end\n", "\n" + "\n".join([".param vdd=5 dvdd=1.8", *params]) + "\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return folder, done


def printed(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    return None


def test_wake_deck_on_the_stand_in(tmp_path, cases):
    folder, done = run_deck(tmp_path, cases, "wake")
    assert done.returncode == 0, done.stdout[-2000:]
    figures = post.wake(folder)
    assert figures["settle_us"] == pytest.approx(SETTLE * 1e6, abs=0.1)
    assert figures["vref_v"] == pytest.approx(1.2, abs=1e-5)
    assert figures["vok_rise_us"] == pytest.approx(CROSS_1V1 * 1e6, abs=0.1)
    assert figures["vok_err_mv"] == pytest.approx(100.0, abs=1.0)
    # vcore 2.25 V, na 0.675 V, the pair 1.1 V and the tail device 0.4 V
    assert figures["kick_margin_v"] == pytest.approx(2.25 - 0.675 - 1.1 - 0.4, abs=1e-3)


def test_wake_deck_on_a_runaway_gives_no_figure(tmp_path, cases):
    folder, done = run_deck(tmp_path, cases, "wake", ".param runaway_at=150u")
    assert done.returncode == 0, done.stdout[-2000:]
    with pytest.raises(MeasureError, match="false state"):
        post.wake(folder)


def test_ramp_deck_on_the_stand_in(tmp_path, cases):
    folder, done = run_deck(tmp_path, cases, "ramp")
    assert done.returncode == 0, done.stdout[-2000:]
    figures = post.ramp(folder)
    # the target turns on as vdda passes 2 V, 4 us into the 10 us ramp
    assert figures["settle_us"] == pytest.approx((4e-6 + SETTLE - 10e-6) * 1e6, abs=0.1)
    assert figures["vok_rise_us"] == pytest.approx((4e-6 + CROSS_1V1 - 10e-6) * 1e6, abs=0.1)
    assert figures["vok_low_before_v"] < 0.01
    assert figures["vok_after_fall_v"] < 0.01


def test_slow_ramp_deck_holds_the_step_short_at_the_start_up(tmp_path, cases):
    folder, done = run_deck(tmp_path, cases, "ramp", ".param tramp=1e-2")
    assert done.returncode == 0, done.stdout[-2000:]
    assert "start-up seen at" in done.stdout
    figures = post.ramp(folder)
    assert figures["settle_us"] == 0.0
    # 50 uA through the 10 ohm feed holds vdda 0.5 mV under the source, 1 us at 0.5 V/ms
    assert figures["vok_rise_us"] == pytest.approx((4.001e-3 + CROSS_1V1 - 10e-3) * 1e6, abs=0.2)
    data = post.read_wrdata(folder / "ramp.txt")
    time = data["time"]
    start_up = (time > 4.0e-3) & (time < 4.06e-3)
    assert np.diff(time[start_up]).max() < 100e-9
    assert np.diff(time[(time > 6e-3) & (time < 8e-3)]).max() > 1e-6


def test_iq_deck_reads_the_active_current(tmp_path, cases):
    folder, done = run_deck(tmp_path, cases, "iq")
    assert done.returncode == 0, done.stdout[-2000:]
    assert printed(done.stdout, "active_ua") == pytest.approx(50.0 + 1.8 / 1.8, rel=1e-3)
    # the stand-in's loads sit at its top level, outside every block of the macro
    figures = post.iq(folder)
    assert figures["iq_split_total_ua"] == pytest.approx(51.0, rel=1e-3)
    assert figures["iq_other_ua"] == pytest.approx(51.0, rel=1e-3)
    assert figures["iq_core_ua"] == 0.0


def test_iq_deck_gives_no_figure_before_vref_settles(tmp_path, cases):
    _, done = run_deck(tmp_path, cases, "iq", ".param drift=100")
    assert done.returncode != 0
    assert "Error:" in done.stdout
    assert printed(done.stdout, "active_ua") is None


def test_iq_record_through_a_false_state_is_refused_by_the_post(tmp_path, cases):
    folder, done = run_deck(tmp_path, cases, "iq", ".param runaway_at=100u")
    assert done.returncode == 0, done.stdout[-2000:]
    with pytest.raises(SpiceError, match="tran_iq.txt: .*false state"):
        check_folder(folder)


def test_pd_deck_reads_the_power_down_current(tmp_path, cases):
    _, done = run_deck(tmp_path, cases, "pd")
    assert done.returncode == 0, done.stdout[-2000:]
    assert printed(done.stdout, "pd_ua") == pytest.approx(1.0 + 1.8 / 1.8, rel=1e-3)


def test_pd_record_through_a_false_state_is_refused_by_the_post(tmp_path, cases):
    folder, done = run_deck(tmp_path, cases, "pd", ".param runaway_at=10u")
    assert done.returncode == 0, done.stdout[-2000:]
    with pytest.raises(SpiceError, match="tran_pd.txt: .*false state"):
        check_folder(folder)
