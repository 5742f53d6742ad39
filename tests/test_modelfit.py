"""Short tests of the model's fits: known answers, a factor of 2 or a sign, and bad input."""

import math

import numpy as np
import pytest

from rigor_vref import modelfit
from rigor_vref.modelfit import FitError

TEMPS = [-40.0, -10.0, 27.0, 70.0, 125.0]


def test_balance_finds_the_crossing_between_samples():
    sweep = np.linspace(1.0, 2.0, 11)
    left = sweep - 1.43
    right = np.zeros_like(sweep)
    index, share = modelfit.balance(sweep, left, right)
    assert modelfit.at_share(sweep, index, share) == pytest.approx(1.43, abs=1e-12)
    # the same crossing with the sides swapped
    index, share = modelfit.balance(sweep, right, left)
    assert modelfit.at_share(sweep, index, share) == pytest.approx(1.43, abs=1e-12)


def test_balance_without_a_crossing_fails():
    sweep = np.linspace(1.0, 2.0, 11)
    with pytest.raises(FitError):
        modelfit.balance(sweep, sweep, sweep - 5)


def test_polynomial_recovers_its_coefficients_about_tnom():
    values = [3.0 - 2e-3 * (t - 27) + 5e-6 * (t - 27) ** 2 for t in TEMPS]
    c0, c1, c2 = modelfit.polynomial(TEMPS, values, 2)
    assert (c0, c1, c2) == pytest.approx((3.0, -2e-3, 5e-6), rel=1e-9)
    assert modelfit.evaluate([c0, c1, c2], 100.0) == pytest.approx(3.0 - 2e-3 * 73 + 5e-6 * 73 ** 2)


def test_pair_law_separates_the_area_from_the_current_ratio():
    vt = float(modelfit.thermal_voltage(70.0))
    ratio = np.array([0.89, 0.99, 1.09])
    dveb = vt * (1.016 * math.log(8) + 1.031 * np.log(ratio))
    assert modelfit.pair_law(70.0, dveb, ratio, 8.0) == pytest.approx((1.016, 1.031), abs=1e-9)
    # a pair of seven read as eight moves nf by the log ratio of the counts, and nq not at all
    seven = vt * (1.016 * math.log(7) + 1.031 * np.log(ratio))
    nf, nq = modelfit.pair_law(70.0, seven, ratio, 8.0)
    assert nf == pytest.approx(1.016 * math.log(7) / math.log(8), rel=1e-9)
    assert nq == pytest.approx(1.031, abs=1e-9)


def test_pair_law_needs_ratios_apart_and_positive():
    with pytest.raises(FitError):
        modelfit.pair_law(27.0, [0.054, 0.054], [1.0, 1.0], 8.0)
    with pytest.raises(FitError):
        modelfit.pair_law(27.0, [0.054, 0.05], [1.0, -1.0], 8.0)


def test_current_slope_reads_n_from_veb_against_current():
    vt = float(modelfit.thermal_voltage(-40.0))
    current = np.array([5e-6, 6e-6, 7e-6])
    assert modelfit.current_slope(-40.0, 0.7 + 1.02 * vt * np.log(current), current) == pytest.approx(1.02)
    # falling veb with rising current is a negative slope, not a magnitude
    assert modelfit.current_slope(-40.0, 0.7 - 1.02 * vt * np.log(current), current) == pytest.approx(-1.02)
    with pytest.raises(FitError):
        modelfit.current_slope(-40.0, [0.7, 0.71], [6e-6, 6e-6])


def test_leakage_finds_a_junction_exponential_on_a_floor():
    temps = np.array([-40.0, -10.0, 27.0, 70.0, 95.0, 110.0, 125.0])
    current = -8e-10 - 6e-12 * (temps - 27) + 2.4e-12 * np.exp((temps - 27) / 11.4)
    fit = modelfit.leakage(temps, current)
    assert fit[3] == pytest.approx(11.4, rel=1e-3)
    assert modelfit.leakage_at(fit, 125.0) == pytest.approx(current[-1], rel=1e-4)
    assert modelfit.leakage_at(fit, 100.0) == pytest.approx(
        -8e-10 - 6e-12 * 73 + 2.4e-12 * math.exp(73 / 11.4), rel=1e-3)


def test_veb_curve_recovers_vg0_veb0_and_xti():
    kelvin = np.array(TEMPS) + modelfit.KELVIN
    nominal = 27.0 + modelfit.KELVIN
    vt = modelfit.thermal_voltage(np.array(TEMPS))
    current = 6e-6 * (kelvin / nominal)
    veb = (1.12 - (1.12 - 0.72) * kelvin / nominal - 4.5 * vt * np.log(kelvin / nominal)
           + 1.01 * vt * np.log(current / 6e-6))
    fit = modelfit.veb_curve(TEMPS, veb, current, 1.01)
    assert fit["vg0"] == pytest.approx(1.12, abs=1e-9)
    assert fit["veb0"] == pytest.approx(0.72, abs=1e-9)
    assert fit["xti"] == pytest.approx(4.5, abs=1e-6)
    assert fit["i10"] == pytest.approx(6e-6, rel=1e-9)


def test_veb_curve_rejects_a_negative_current_and_a_nan():
    with pytest.raises(FitError):
        modelfit.veb_curve(TEMPS, [0.7] * 5, [1e-6, 1e-6, -1e-6, 1e-6, 1e-6], 1.0)
    with pytest.raises(FitError):
        modelfit.veb_curve(TEMPS, [0.7, 0.7, float("nan"), 0.7, 0.7], [1e-6] * 5, 1.0)


def test_ladder_law_reads_segments_and_its_worst_error():
    segments = [38.0, 76.0, 152.0, 304.0, 608.0, 1216.0]
    table = {code: 7000.0 + sum(segments[bit] for bit in range(6) if code >> bit & 1) for code in range(64)}
    table[45] += 2.5
    zero, found, worst = modelfit.ladder_law(table)
    assert zero == 7000.0 and found == pytest.approx(segments)
    assert worst == pytest.approx(2.5)


def test_ladder_law_needs_every_code():
    with pytest.raises(FitError):
        modelfit.ladder_law({code: 1.0 for code in range(63)})


def test_shelf_and_pole_fits_find_their_corners():
    frequency = np.logspace(1, 8, 141)
    shelf = modelfit.shelf_response(frequency, 3e-4, 2e5)
    floor, pole = modelfit.fit_shelf(frequency, shelf, top=3e6)
    assert floor == pytest.approx(3e-4, rel=1e-3)
    assert pole == pytest.approx(2e5, rel=1e-3)
    assert modelfit.fit_pole(frequency, 0.5 * modelfit.pole_response(frequency, 1e6)) == pytest.approx(1e6, rel=1e-3)


def test_shelf_that_does_not_reject_fails():
    frequency = np.logspace(1, 6, 20)
    with pytest.raises(FitError):
        modelfit.fit_shelf(frequency, np.full(20, 2.0))


def test_settle_fit_lands_on_the_band_exit():
    time = np.linspace(0, 200e-6, 20001)
    start, delay, constant = 10e-6, 5e-6, 4e-6
    on = np.clip(time - start - delay, 0, None)
    vref = np.where(time > start + delay, 1.2 * (1 - np.exp(-on / constant)), 0.0)
    fit_delay, fit_constant, settle = modelfit.settle_fit(time, vref, start, 1.2e-3)
    assert settle == pytest.approx(delay + constant * math.log(1.2 / 1.2e-3), rel=1e-3)
    assert fit_constant == pytest.approx(constant, rel=0.05)
    assert fit_delay == pytest.approx(delay, abs=0.5e-6)


def test_settle_fit_refuses_a_record_that_does_not_settle():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(FitError):
        modelfit.settle_fit(time, 1.2 * time / time[-1], 0.0, 1e-3)


def test_spread_is_the_sample_deviation():
    assert modelfit.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.std([1, 2, 3, 4], ddof=1))
    with pytest.raises(FitError):
        modelfit.spread([1.0, 2.0])
    with pytest.raises(FitError):
        modelfit.spread([1.0, float("inf"), 2.0])


def test_columns_of_unequal_length_fail():
    with pytest.raises(FitError):
        modelfit.polynomial([1.0, 2.0, 3.0], [1.0, 2.0], 1)


def test_shelf_with_a_roll_off_finds_all_three_corners():
    frequency = np.logspace(1, 7, 121)
    leak = modelfit.shelf_response(frequency, 5e-4, 3e5) * modelfit.pole_response(frequency, 2e6)
    floor, pole, roll = modelfit.fit_shelf_roll(frequency, leak, bottom=100.0, top=5e6)
    assert (floor, pole, roll) == pytest.approx((5e-4, 3e5, 2e6), rel=1e-2)


def test_balance_curved_reads_a_curved_crossing_from_coarse_steps():
    sweep = np.arange(1.10, 1.321, 0.01)
    left = 0.55 + 0.15 * sweep - 0.02 * (sweep - 1.2) ** 2
    right = 0.3 * sweep + 0.4 * (sweep - 1.2) ** 2 + 0.3701
    other = 3.0 * sweep ** 2
    where, (value,) = modelfit.balance_curved(sweep, left, right, [other])
    exact = np.roots(np.polysub(np.poly1d([-0.02, 0.15 + 0.048, 0.55 - 0.0288]),
                                np.poly1d([0.4, 0.3 - 0.96, 0.576 + 0.3701]))).real
    exact = exact[(exact > 1.1) & (exact < 1.32)][0]
    assert where == pytest.approx(exact, abs=1e-9)
    assert value == pytest.approx(3.0 * exact ** 2, abs=1e-9)
    # the sides swapped give the same crossing
    assert modelfit.balance_curved(sweep, right, left, [other])[0] == pytest.approx(exact, abs=1e-9)


def test_hinge_is_zero_above_its_knot_and_straight_far_below():
    width = 0.02
    values = modelfit.hinge([-0.1, 0.0, 0.01, 0.02, 0.05], width)
    assert values == pytest.approx([0.0, 0.0, 0.0025, 0.01, 0.04])
    # no step in value or slope where the parabola meets the line
    left, right = modelfit.hinge([width - 1e-7, width + 1e-7], width)
    assert (right - left) / 2e-7 == pytest.approx(1.0, rel=1e-4)


def test_fit_knee_recovers_its_slopes_and_needs_points_below_each_knot():
    knots, width = [2.1, 2.3, 2.5], 0.03
    vdda = np.linspace(2.0, 2.7, 200)
    shift = modelfit.knee_value(vdda, knots, [4e-3, -1e-3, 2e-3], width)
    slopes, worst = modelfit.fit_knee(vdda, shift, knots, width)
    assert slopes == pytest.approx([4e-3, -1e-3, 2e-3], rel=1e-6)
    assert worst < 1e-12
    with pytest.raises(FitError, match="span"):
        modelfit.fit_knee(vdda[vdda > 2.2], shift[vdda > 2.2], knots, width)
    shift[5] = math.nan
    with pytest.raises(FitError):
        modelfit.fit_knee(vdda, shift, knots, width)


def test_line_law_reads_slope_and_curvature_about_the_nominal_supply():
    supplies = [2.7, 5.0, 5.5]
    vref = [1.2 + 3e-6 * (level - 5.0) - 2e-6 * (level - 5.0) ** 2 for level in supplies]
    line1, line2 = modelfit.line_law(supplies, vref, 5.0)
    assert line1 == pytest.approx(3e-6, rel=1e-6) and line2 == pytest.approx(-2e-6, rel=1e-6)
    with pytest.raises(FitError, match="apart"):
        modelfit.line_law([2.7, 5.0, 5.05], vref, 5.0)


def supply_record(vok_fall=2.48, off=1.97, on=2.08, vok_rise=2.66, rate=2e3):
    """A macro whose vok and vref switch at the given supplies on a fall from 2.7 V to 1.6 V and back."""
    time = np.arange(0.0, 1.3e-3, 50e-9)
    span = 1.1 / rate
    vdda = np.interp(time, [0, 20e-6, 20e-6 + span, 40e-6 + span, 40e-6 + 2 * span, 1.3e-3],
                     [2.7, 2.7, 1.6, 1.6, 2.7, 2.7])
    falling = time < 30e-6 + span
    vref = np.where(falling, np.where(vdda > off, 1.2, 0.0), np.where(vdda > on, 1.2, 0.0))
    vok = np.where(falling, np.where(vdda > vok_fall, 1.8, 0.0), np.where(vdda > vok_rise, 1.8, 0.0))
    return time, vdda, vref, vok, 30e-6 + span


def test_supply_edges_read_each_edge_where_it_happens():
    time, vdda, vref, vok, turn = supply_record()
    edges = modelfit.supply_edges(time, vdda, vref, vok, 1.8, turn)
    for name, level in (("vok_fall", 2.48), ("off", 1.97), ("on", 2.08), ("vok_rise", 2.66)):
        assert edges[name][1] == pytest.approx(level, abs=2e-4), name
    assert edges["vok_fall"][0] < edges["off"][0] < turn < edges["on"][0] < edges["vok_rise"][0]


def test_supply_edges_refuse_a_swapped_or_missing_edge():
    time, vdda, vref, vok, turn = supply_record(vok_fall=1.9)
    with pytest.raises(FitError, match="after vref"):
        modelfit.supply_edges(time, vdda, vref, vok, 1.8, turn)
    time, vdda, vref, vok, turn = supply_record(vok_rise=2.8)
    with pytest.raises(FitError, match="vok_rise"):
        modelfit.supply_edges(time, vdda, vref, vok, 1.8, turn)
    time, vdda, vref, vok, turn = supply_record()
    with pytest.raises(FitError, match="settled"):
        modelfit.supply_edges(time, vdda, vref * 0.5, vok, 1.8, turn)
    with pytest.raises(FitError, match="turn"):
        modelfit.supply_edges(time, vdda, vref, vok, 1.8, 2e-3)


def test_supply_thresholds_take_the_model_delays_off_the_rising_edges():
    time, vdda, vref, vok, turn = supply_record()
    edges = modelfit.supply_edges(time, vdda, vref, vok, 1.8, turn)
    # at 2 V/ms, 10 us before an edge is 20 mV below it, 64 us is 128 mV
    found = modelfit.supply_thresholds(edges, time, vdda, 10e-6, 64e-6)
    assert found["vmonitor"] == pytest.approx(1.97, abs=2e-4)
    assert found["vmonhys"] == pytest.approx(2.08 - 0.02 - 1.97, abs=3e-4)
    assert found["vdropout"] == pytest.approx(2.48, abs=2e-4)
    assert found["vdrophys"] == pytest.approx(2.66 - 0.128 - 2.48, abs=3e-4)
    # a rise a little below the fall is no hysteresis, far below it is a fault of the fit
    assert modelfit.supply_thresholds(edges, time, vdda, 10e-6, 92e-6)["vdrophys"] == 0.0
    with pytest.raises(FitError, match="below its fall"):
        modelfit.supply_thresholds(edges, time, vdda, 10e-6, 150e-6)


def test_yield_lower_bound_is_clopper_pearson():
    assert modelfit.yield_lower_bound(2000, 2000) == pytest.approx(0.05 ** (1 / 2000), rel=1e-9)
    assert modelfit.yield_lower_bound(1, 10) == pytest.approx(1 - 0.95 ** 0.1, rel=1e-6)
    assert modelfit.yield_lower_bound(5, 10) == pytest.approx(0.2224, abs=1e-4)
    assert modelfit.yield_lower_bound(0, 10) == 0.0
    assert modelfit.yield_lower_bound(1990, 2000) < modelfit.yield_lower_bound(1995, 2000) < 0.9975
    for good, count in ((11, 10), (-1, 10), (5, 0), (5.0, 10)):
        with pytest.raises(FitError):
            modelfit.yield_lower_bound(good, count)


def test_covariance_of_mismatch_samples():
    samples = [{"a": 1.0, "b": 2.0}, {"a": 2.0, "b": 4.0}, {"a": 3.0, "b": 6.0}]
    matrix = modelfit.covariance(samples, ["a", "b"])
    assert matrix == pytest.approx(np.array([[1.0, 2.0], [2.0, 4.0]]))
    with pytest.raises(FitError, match="lacks"):
        modelfit.covariance(samples + [{"a": 1.0}], ["a", "b"])
    with pytest.raises(FitError, match="finite"):
        modelfit.covariance(samples + [{"a": 1.0, "b": math.inf}], ["a", "b"])
    with pytest.raises(FitError, match="three"):
        modelfit.covariance(samples[:2], ["a", "b"])
