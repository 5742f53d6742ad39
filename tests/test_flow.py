import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def test_drc_report_counts_violations():
    assert run.count_drc(CASES / "route_drc.rpt", CASES / "route.log") == 3


def test_clean_route_is_zero(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 2.\n[INFO DRT-0199]   Number of violations = 0.\n"
                   "[INFO ANT-0002] Found 0 net violations.\n")
    assert run.count_drc(report, log) == 0
    assert run.count_antennas(report, log) == 0


# the router's log must agree with its report, and only the last iteration counts
def test_drc_report_against_earlier_iteration_fails():
    with pytest.raises(run.FlowError, match="says 5"):
        run.count_drc(CASES / "route_drc.rpt", CASES / "route_reversed.log")


def test_antenna_report_against_earlier_check_fails():
    assert run.count_antennas(CASES / "antennas.rpt", CASES / "route.log") == 1
    with pytest.raises(run.FlowError, match="says 2"):
        run.count_antennas(CASES / "antennas.rpt", CASES / "route_reversed.log")


@pytest.mark.parametrize("parse, report", [
    (run.count_drc, "route_drc_garbled.rpt"),
    (run.count_antennas, "antennas_garbled.rpt"),
])
def test_garbled_report_fails(parse, report):
    with pytest.raises(run.FlowError):
        parse(CASES / report, CASES / "route.log")


@pytest.mark.parametrize("parse", [run.count_drc, run.count_antennas])
def test_missing_report_or_log_fails(parse, tmp_path):
    with pytest.raises(run.FlowError):
        parse(tmp_path / "none.rpt", CASES / "route.log")
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    with pytest.raises(run.FlowError, match="no "):
        parse(empty, tmp_path / "empty.rpt")


def test_verbose_antenna_report_is_refused(tmp_path):
    report = tmp_path / "antennas.rpt"
    report.write_text((CASES / "antennas.rpt").read_text().replace("(VIOLATED)", ""))
    with pytest.raises(run.FlowError, match="no violated ratio"):
        run.count_antennas(report, CASES / "route.log")


def test_slacks_read():
    slacks = run.read_slacks((CASES / "sta.log").read_text())
    assert slacks == {"setup_slack_ns": 9.1706, "hold_slack_ns": -0.012}


@pytest.mark.parametrize("text", [
    (CASES / "sta_garbled.log").read_text(),
    "setup_slack_ns = 9.1706\n",
    "setup_slack_ns = 9.1706\nhold_slack_ns = nan\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.1\n",
    "",
])
def test_bad_slacks_fail(text):
    with pytest.raises(run.FlowError):
        run.read_slacks(text)


def test_both_slow_liberty_files_and_the_fast_one_are_repaired_and_timed():
    assert run.CORNERS == ("slow", "slow_cold", "fast")
    config = (ROOT / "flow" / "config.mk").read_text()
    assert "export CORNERS = slow slow_cold fast" in config
    for corner, name in (("SLOW", "ss_100C_1v60"), ("SLOW_COLD", "ss_n40C_1v60"), ("FAST", "ff_n40C_1v95")):
        assert f"export {corner}_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__{name}.lib" in config
