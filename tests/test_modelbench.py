"""Short tests of the model bench's draws, its comparison over temperature and its yield count."""

import numpy as np
import pytest

from rigor_vref import modelbench
from rigor_vref.modelfit import FitError
from rigor_vref.trim import CODES, TARGET_V


def draw(covariance):
    return {"keys": ["vos0", "gain"], "covariance": covariance}


def test_draws_follow_the_samples_covariance_and_move_r1_by_the_gain():
    params = {"vos0": 1e-4, "r1": 9000.0}
    matrix = [[4e-8, 2e-6], [2e-6, 1e-4]]
    parts = modelbench.draw_parts(params, draw(matrix), 20000, 1)
    offsets = np.array([[part["vos0"] - 1e-4, 9000.0 / part["r1"] - 1] for part in parts])
    found = np.cov(offsets, rowvar=False)
    assert found[0, 0] == pytest.approx(4e-8, rel=0.05)
    assert found[1, 1] == pytest.approx(1e-4, rel=0.05)
    # a correlation of 1 between the two: a draw that drops it reads near 0 here
    assert found[0, 1] / np.sqrt(found[0, 0] * found[1, 1]) == pytest.approx(1.0, abs=0.01)
    again = modelbench.draw_parts(params, draw(matrix), 3, 1)
    assert [part["vos0"] for part in again] == [part["vos0"] for part in parts[:3]]


@pytest.mark.parametrize("matrix, message", [
    ([[1e-8, 0.0], [0.0, -1e-4]], "semidefinite"),
    ([[1e-8, 1e-9], [0.0, 1e-4]], "symmetric"),
    ([[1e-8]], "matrix"),
    ([[1e-8, float("nan")], [float("nan"), 1e-4]], "matrix"),
])
def test_a_bad_covariance_is_refused(matrix, message):
    with pytest.raises(FitError, match=message):
        modelbench.draw_parts({"vos0": 0.0, "r1": 9000.0}, draw(matrix), 10, 1)


def test_deviations_give_the_mismatch_parameters():
    sample = {"vos": 1e-3, "veb1": 0.7, "dveb": 0.05, "vtop": 1.21, "vref": 1.2, "rzero": 110.0,
              "segments": [260.0 * 2 ** bit for bit in range(6)]}
    other = dict(sample, vtop=1.22)
    rows = modelbench.deviations([sample, other])
    assert rows[0]["dvbe"] == pytest.approx(0.051)
    assert rows[0]["kdiv0"] == pytest.approx(1.2 / 1.21)
    gains = [(1.21 - 0.7 + 1e-3) / 0.05, (1.22 - 0.7 + 1e-3) / 0.05]
    assert rows[1]["gain"] == pytest.approx(gains[1] / np.mean(gains) - 1)
    assert rows[0]["seg5"] == 260.0 * 32


def test_agreement_takes_the_worst_of_the_named_temperatures_only():
    transistors = {32: {-40.0: {"vref": 1.2}, -32.5: {"vref": 1.2}, 125.0: {"vref": 1.2}}}
    for first, second in ((0.3e-3, -0.1e-3), (-0.1e-3, 0.3e-3)):
        model = {32: {-40.0: 1.2 + first, -32.5: 1.2 + 2e-3, 125.0: 1.2 + second}}
        assert modelbench.agreement(model, transistors, [-40.0, 125.0])[32] == pytest.approx(0.3)
    with pytest.raises(FitError, match="-17.5"):
        modelbench.agreement(model, transistors, [-40.0, -17.5])


def test_compare_temperatures_fall_between_the_fit_grid_and_at_its_ends():
    inner = [temp for temp in modelbench.COMPARE_TEMPS if temp not in (-40.0, 125.0)]
    assert not set(inner) & set(modelbench.FIT_GRID)
    assert modelbench.COMPARE_TEMPS[0] == -40.0 and modelbench.COMPARE_TEMPS[-1] == 125.0
    assert modelbench.FIT_GRID == [-40.0 + 15.0 * step for step in range(12)]
    assert set(modelbench.MACRO_TEMPS) == set(inner) | set(modelbench.FIT_GRID)


def test_trim_yield_counts_a_part_off_at_one_supply_as_lost_in_both_orders():
    codes = np.arange(CODES) - 32
    good = TARGET_V + (2.0 + 2.4 * codes) * 1e-3
    bad = TARGET_V + (-4.0 + 2.4 * codes) * 1e-3
    # both parts trim within 0.8 mV at 5.0 V; the second of each pair reads 4 mV low at 2.7 V
    for first, second in ((good, bad), (bad, good)):
        tables = {5.0: np.array([first, second]), 2.7: np.array([first, second - 4.0e-3]),
                  5.5: np.array([first, second])}
        assert modelbench.trim_yield(tables) == (1, 2)
        tables[2.7] = np.array([first, second - 1.0e-3])
        assert modelbench.trim_yield(tables) == (2, 2)


def test_the_supply_record_turns_in_its_bottom_hold():
    points, turn = modelbench.record_points()
    times = [moment for moment, _ in points]
    assert times == sorted(times)
    assert points[2][1] == points[3][1] == modelbench.RECORD_BOTTOM
    assert points[2][0] < turn < points[3][0]
    assert (points[1][1] - points[2][1]) / (points[2][0] - points[1][0]) == pytest.approx(modelbench.RECORD_RATE)
