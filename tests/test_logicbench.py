import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rigor_vref.logicbench import (BenchError, Checker, Record, card_text, crossings, deck_params, judge,
                                   parse_reset, read_schedule, reset_test)

ROOT = Path(__file__).resolve().parents[1]
DVDD = 1.8
SCHEDULE = {"dvdd": DVDD, "release": 2e-6, "write_idle": 10e-6, "wake": 30e-6, "write_active": 135e-6,
            "dip": 150e-6, "sleep": 250e-6, "brownout": 255e-6, "late_wake": 260e-6, "late_supply": 305e-6,
            "stop": 420e-6}
TIME = np.arange(0.0, 420e-6 + 5e-9, 10e-9)
VREF = 1.2192


def logic(transitions, high=False):
    """A dvdd-level signal from its start level and (time, level) transitions, with 2 ns ramps."""
    knots_t, knots_v = [0.0], [DVDD if high else 0.0]
    for moment, level in sorted(item for item in transitions if item[0] is not None):
        knots_t += [moment - 1e-9, moment + 1e-9]
        knots_v += [knots_v[-1], DVDD if level else 0.0]
    return np.interp(TIME, knots_t, knots_v)


def events(**moved):
    """Edge times of a controller and model that behave as specified; a keyword moves or (None) drops one."""
    times = {"pd_fall_a": 30.1e-6, "vok_a": 58.5e-6, "ready_a": 99.0e-6, "dip_fall": 150.17e-6,
             "ready_drop": 150.175e-6, "dip_back": 152.2e-6, "ready_b": 192.8e-6, "pd_rise_c": 250.1e-6,
             "pd_fall_c": 260.1e-6, "vok_c": 335.7e-6, "ready_c": 376.2e-6}
    times.update(moved)
    return times


def waves(times, trim_moves=False):
    pd = logic([(times["pd_fall_a"], 0), (times["pd_rise_c"], 1), (times["pd_fall_c"], 0)], high=True)
    vok = logic([(times["vok_a"], 1), (times["dip_fall"], 0), (times["dip_back"], 1), (times["pd_rise_c"], 0),
                 (times["vok_c"], 1)])
    ready = logic([(times["ready_a"], 1), (times["ready_drop"], 0), (times["ready_b"], 1),
                   (times["pd_rise_c"], 0), (times["ready_c"], 1)])
    vectors = {"time": TIME, "v(vref)": np.where(pd < DVDD / 2, VREF, 0.0), "v(vok)": vok,
               "v(vdda)": np.full(TIME.shape, 5.0), "v(pd)": pd, "v(ready)": ready}

    # code 32 in reset, 40 once written in power-down
    for bit in range(6):
        vectors[f"v(trim{bit})"] = logic([], high=bit == 5)
    vectors["v(trim3)"] = logic([(10.1e-6, 1)] + ([(135.1e-6, 0)] if trim_moves else []))
    return vectors


def check(vectors):
    checker = Checker(Record(vectors, DVDD), SCHEDULE)
    return checker.run(), checker


def test_reset_counts_are_parsed():
    assert parse_reset("FAIL x\nreset checks = 769\nreset failures = 3\n") == (769, 3)


@pytest.mark.parametrize("text, message", [
    ("reset checks = 10\n", "no failures count"),
    ("reset checks = 10\nreset failures = x\n", "unparsed"),
    ("reset checks = 0\nreset failures = 0\n", "no checks"),
])
def test_reset_output_without_a_count_is_refused(text, message):
    with pytest.raises(BenchError, match=message):
        parse_reset(text)


def test_schedule_is_read_and_checked(tmp_path):
    path = tmp_path / "schedule.txt"
    path.write_text("".join(f"{name} = {value:g}\n" for name, value in SCHEDULE.items()))
    assert read_schedule(path)["late_supply"] == pytest.approx(305e-6)
    path.write_text("release = 2e-6\n")
    with pytest.raises(BenchError, match="no time for dvdd"):
        read_schedule(path)
    path.write_text("release 2e-6\n")
    with pytest.raises(BenchError, match="unparsed"):
        read_schedule(path)
    with pytest.raises(BenchError, match="cannot read"):
        read_schedule(tmp_path / "absent.txt")


def test_crossings_are_interpolated_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.8, 1.8, 0.0, 0.9])
    assert crossings(time, values, 0.9, True) == pytest.approx([0.5, 4.0])
    assert crossings(time, values, 0.9, False) == pytest.approx([2.5])


def test_a_controller_that_meets_every_case_passes():
    failures, checker = check(waves(events()))
    assert failures == []
    assert min(checker.waits) == pytest.approx(40.5e-6, abs=1e-8)


def test_least_wait_is_reported_whichever_rise_it_is():
    early_first = check(waves(events(ready_a=98.6e-6, ready_c=376.5e-6)))[1]
    early_last = check(waves(events(ready_a=99.3e-6, ready_c=375.9e-6)))[1]
    assert min(early_first.waits) == pytest.approx(40.1e-6, abs=1e-8)
    assert min(early_last.waits) == pytest.approx(40.2e-6, abs=1e-8)


def test_a_wait_counted_from_pd_instead_of_vok_fails():
    failures, _ = check(waves(events(ready_c=300.5e-6)))
    assert any("ready rises with pd high or vok low" in failure for failure in failures)
    failures, _ = check(waves(events(ready_c=336.5e-6)))
    assert len(failures) == 1 and "0.80 us after" in failures[0]


def test_a_count_that_ignores_a_vok_dip_fails():
    failures, _ = check(waves(events(ready_b=152.8e-6)))
    assert len(failures) == 1 and "after pd low and vok high" in failures[0]


def test_a_slow_drop_of_ready_fails_and_the_worst_is_kept():
    failures, checker = check(waves(events(ready_drop=150.4e-6)))
    assert any("still high" in failure for failure in failures)
    assert max(checker.drops) == pytest.approx(230e-9, abs=2e-9)


def test_a_write_while_active_that_moves_trim_fails():
    failures, _ = check(waves(events(), trim_moves=True))
    assert any("trim3 moves" in failure for failure in failures)


def test_ready_with_vref_off_its_final_value_fails():
    vectors = waves(events())
    off = (TIME > 99.5e-6) & (TIME < 100e-6)
    vectors["v(vref)"] = np.where(off, VREF + 2e-3, vectors["v(vref)"])
    failures, _ = check(vectors)
    assert len(failures) == 1 and "2.000 mV from the phase's final value" in failures[0]


def test_ready_that_never_rises_fails():
    failures, _ = check(waves(events(ready_b=None)))
    assert any("never rises again" in failure for failure in failures)


def test_a_dip_that_leaves_vok_high_cannot_be_judged():
    with pytest.raises(BenchError, match="vok never falls"):
        check(waves(events(dip_fall=None, ready_drop=None, dip_back=None, ready_b=None)))


def test_a_vok_that_rises_with_pd_cannot_be_judged():
    with pytest.raises(BenchError, match="cannot tell"):
        check(waves(events(vok_c=280e-6, ready_c=320.6e-6)))


def write_run(folder, vectors, schedule=SCHEDULE):
    names = list(vectors)
    rows = np.column_stack([vectors[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "logic.txt").write_text("\n".join(lines) + "\n")
    (folder / "schedule.txt").write_text("".join(f"{name} = {value:g}\n" for name, value in schedule.items()))


def test_a_written_run_is_judged(tmp_path):
    write_run(tmp_path, waves(events()))
    failures, figures = judge(tmp_path)
    assert failures == [] and figures["wait_us"] == pytest.approx(40.5, abs=0.01)


def test_a_short_or_garbled_record_is_refused(tmp_path):
    vectors = waves(events())
    short = {name: values[TIME < 300e-6] for name, values in vectors.items()}
    write_run(tmp_path, short)
    with pytest.raises(BenchError, match="record ends"):
        judge(tmp_path)
    write_run(tmp_path, vectors)
    text = (tmp_path / "logic.txt").read_text().replace("v(ready)", "v(other)")
    (tmp_path / "logic.txt").write_text(text)
    with pytest.raises(BenchError, match="no v\\(ready\\)"):
        judge(tmp_path)
    (tmp_path / "logic.txt").write_text("time v(vref)\n0 1.2\n1e-9 x\n")
    with pytest.raises(BenchError, match="not a number"):
        judge(tmp_path)
    (tmp_path / "logic.txt").unlink()
    with pytest.raises(BenchError, match="cannot read"):
        judge(tmp_path)


def test_reset_test_passes_on_the_rtl_and_fails_on_a_wrong_reset_value(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    checks, failures = reset_test(ROOT, tmp_path)
    assert checks > 500 and failures == 0

    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copytree(ROOT / "benches" / "logic", copy / "benches" / "logic")
    rtl = (ROOT / "rtl" / "vref_ctrl.sv").read_text()
    assert "trim <= MID_CODE;" in rtl
    (copy / "rtl" / "vref_ctrl.sv").write_text(rtl.replace("trim <= MID_CODE;", "trim <= 6'd31;"))
    checks, failures = reset_test(copy, tmp_path)
    assert failures == checks


def test_reset_test_refuses_rtl_that_does_not_compile(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copytree(ROOT / "benches" / "logic", copy / "benches" / "logic")
    (copy / "rtl" / "vref_ctrl.sv").write_text("module vref_ctrl(\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        reset_test(copy, tmp_path)


CARD = {"vmonitor": 1.97, "vmonhys": 0.08, "vdropout": 2.48, "vdrophys": 0.06, "tvok": 64e-6}
DECK = ".param supply=2.7\n.param brownout_low=1.5\n.param dip=185u\n.param edge={2*dip}\n"


def test_deck_params_reads_plain_numbers_only():
    assert deck_params(DECK) == {"supply": 2.7, "brownout_low": 1.5}
    real = deck_params((ROOT / "benches" / "logic" / "logic.sp").read_text())
    assert real["supply"] == 2.7 and real["brownout_low"] == 1.5


def test_card_sets_the_model_and_a_dip_below_where_vok_falls():
    text = card_text(CARD, DECK)
    assert text.startswith(".model vref_model vref ")
    assert "vdropout=2.48 " in text and "tvok=6.4e-05" in text
    assert ".param dip_low=2.38" in text
    # the higher of the two falling thresholds sets the dip, whichever it is
    assert ".param dip_low=2.1" in card_text(dict(CARD, vmonitor=2.2, vdropout=2.0, vdrophys=0.1), DECK)
    assert ".include model_card.spice" in (ROOT / "benches" / "logic" / "logic.sp").read_text()


@pytest.mark.parametrize("card, deck, message", [
    (dict(CARD, vdrophys=0.2), DECK, "supply 2.7 V is too close"),
    (dict(CARD, vmonitor=2.6, vmonhys=0.08), DECK, "supply 2.7 V is too close"),
    (dict(CARD, vmonitor=1.52), DECK, "brown-out"),
    ({name: value for name, value in CARD.items() if name != "vdropout"}, DECK, "no 'vdropout'"),
    (CARD, ".param supply={vdd}\n.param brownout_low=1.5\n", "no plain supply"),
])
def test_card_refuses_thresholds_the_stimulus_cannot_cross(card, deck, message):
    with pytest.raises(BenchError, match=message):
        card_text(card, deck)
