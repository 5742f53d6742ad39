"""Short tests of the model records' grading and their refusal of bad input."""

from pathlib import Path

import numpy as np
import pytest

from rigor_vref import modelrecords
from rigor_vref.modelrecords import RecordError
from rigor_vref.trim import CODES, TARGET_V

CASES = Path(__file__).parent / "cases" / "model"


def linear_part(offset_mv, step_mv=2.4):
    """vref at each code of a part whose mid code sits offset_mv from the target."""
    return TARGET_V + (offset_mv + step_mv * (np.arange(CODES) - 32)) * 1e-3


def test_grade_trims_at_the_trim_supply_and_reads_every_supply():
    part = linear_part(-12.0)
    tables = {5.0: np.array([part]), 2.7: np.array([part - 2.0e-3]), 5.5: np.array([part + 0.5e-3])}
    (code, errors), = modelrecords.grade(tables)
    assert code == 37
    assert errors[5.0] == pytest.approx(0.0, abs=1e-9)
    assert errors[2.7] == pytest.approx(-2.0, abs=1e-9)
    summary = modelrecords.yield_summary(modelrecords.grade(tables))
    assert summary["good"] == 1 and summary["worst_mv"] == pytest.approx(2.0)


def test_yield_counts_a_part_off_at_one_supply_as_lost_in_both_orders():
    good, bad = linear_part(3.0), linear_part(-5.0)
    for first, second in ((good, bad), (bad, good)):
        drift = [3.5e-3 if part is bad else 0.0 for part in (first, second)]
        tables = {5.0: np.array([first, second]), 2.7: np.array([first, second]),
                  5.5: np.array([first + drift[0], second + drift[1]])}
        graded = modelrecords.grade(tables)
        summary = modelrecords.yield_summary(graded)
        assert summary["parts"] == 2 and summary["good"] == 1
        assert summary["yield_pct"] == pytest.approx(50.0)
        assert summary["worst_mv"] == pytest.approx(3.3, abs=1e-6)


def test_an_empty_grading_fails():
    with pytest.raises(RecordError):
        modelrecords.yield_summary([])


@pytest.mark.parametrize("name", ["garbled_params.json", "truncated_params.json", "bad_covariance.json",
                                  "absent.json"])
def test_bad_parameters_fail_with_the_file_named(tmp_path, name):
    source = CASES / name
    if source.exists():
        (tmp_path / "model_params.json").write_text(source.read_text())
    with pytest.raises(RecordError, match="model_params.json"):
        modelrecords.read_params(tmp_path)


def test_a_failed_record_leaves_the_old_page(tmp_path):
    page = tmp_path / "record.rst"
    page.write_text("old record\n")
    assert modelrecords.main(["yield", str(tmp_path), str(page), "a run"]) == 1
    assert page.read_text() == "old record\n"


def test_limits_reads_the_specification_and_refuses_an_unknown_row():
    assert modelrecords.limits(["psrr_1mhz"]) == {"psrr_1mhz": 20}
    with pytest.raises(RecordError):
        modelrecords.limits(["no_such_row"])


def test_parameters_and_covariance_are_read(tmp_path):
    text = '{"params": {"vg0": 1.11}, "draw": {"keys": ["vos0"], "covariance": [[4e-8]]}}'
    (tmp_path / "model_params.json").write_text(text)
    params, draw = modelrecords.read_params(tmp_path)
    assert params == {"vg0": 1.11} and draw == {"keys": ["vos0"], "covariance": [[4e-8]]}
