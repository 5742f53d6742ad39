"""Fits of the Verilog-A model's parameters to block simulations of the macro."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class FitError(Exception):
    """Block data that cannot give a parameter."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def _points(*columns, least=2):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise FitError("fit columns differ in length")
    if arrays[0].size < least:
        raise FitError(f"{arrays[0].size} points, the fit needs {least}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("a fit point is not a number")
    return arrays


def balance(sweep, left, right):
    """The sweep value where left equals right, by linear interpolation between samples."""
    sweep, left, right = _points(sweep, left, right)
    difference = left - right
    crossings = np.where(np.sign(difference[:-1]) * np.sign(difference[1:]) <= 0)[0]
    if crossings.size == 0:
        raise FitError("the two sides never cross in the sweep")
    index = crossings[0]
    span = difference[index] - difference[index + 1]
    share = 0.0 if span == 0 else difference[index] / span
    return index, share


def at_share(values, index, share):
    values = np.asarray(values, dtype=float)
    return values[index] + share * (values[index + 1] - values[index])


def balance_curved(sweep, left, right, columns):
    """The sweep value where left meets right, and each column there, from parabolas.

    A parabola through the three samples about the crossing reads a sweep of coarse steps
    as closely as straight lines through fine ones: on the core's balance, 10 mV steps
    this way land within 0.15 uV of 0.25 mV steps read linearly.
    """
    sweep, left, right, *columns = _points(sweep, left, right, *columns, least=3)
    index, _ = balance(sweep, left, right)
    difference = left - right
    start = index - 1 if abs(difference[index]) < abs(difference[index + 1]) else index
    start = max(0, min(sweep.size - 3, start))
    window = slice(start, start + 3)
    centre = sweep[start + 1]
    shape = np.polyfit(sweep[window] - centre, difference[window], 2)
    roots = np.roots(shape)
    roots = roots[np.abs(roots.imag) < 1e-12].real + centre
    inside = roots[(roots >= sweep[index] - 1e-12) & (roots <= sweep[index + 1] + 1e-12)]
    if inside.size == 0:
        raise FitError("the parabola about the crossing does not cross between its samples")
    where = float(inside[0])
    values = [float(np.polyval(np.polyfit(sweep[window] - centre, column[window], 2), where - centre))
              for column in columns]
    return where, values


def polynomial(temp_c, values, order, tnom=27.0):
    """Coefficients c0, c1, ... of values = sum c_k (T - tnom)^k, least squares."""
    temp_c, values = _points(temp_c, values, least=order + 1)
    matrix = np.vander(temp_c - tnom, order + 1, increasing=True)
    return list(np.linalg.lstsq(matrix, values, rcond=None)[0])


def evaluate(coefficients, temp_c, tnom=27.0):
    offset = np.asarray(temp_c, dtype=float) - tnom
    return sum(coefficient * offset ** power for power, coefficient in enumerate(coefficients))


def pair_law(temp_c, dveb, ratio, area):
    """nf and nq of dveb = VT (nf ln(area) + nq ln(ratio)) at one temperature.

    ratio is the pair's current ratio I1/I2 at each point; two or more unequal ratios
    separate the area's emission nf from the slope nq on the currents.
    """
    dveb, ratio = _points(dveb, ratio, least=2)
    if np.any(ratio <= 0):
        raise FitError("a current ratio of the pnp pair is not positive")
    if np.ptp(np.log(ratio)) < 1e-3:
        raise FitError("the pnp pair's current ratios are too close to separate nf from nq")
    matrix = np.column_stack([np.full(ratio.size, math.log(area)), np.log(ratio)])
    nf, nq = np.linalg.lstsq(matrix, dveb / float(thermal_voltage(temp_c)), rcond=None)[0]
    return float(nf), float(nq)


def current_slope(temp_c, veb, current):
    """n of veb = a + n VT ln(I) at one temperature, from two or more currents."""
    veb, current = _points(veb, current, least=2)
    if np.any(current <= 0):
        raise FitError("a pnp current is not positive")
    if np.ptp(np.log(current)) < 1e-3:
        raise FitError("the pnp currents are too close to give a slope")
    slope = np.polyfit(np.log(current), veb, 1)[0]
    return float(slope / thermal_voltage(temp_c))


def veb_curve(temp_c, veb, current, n, tnom=27.0):
    """vg0, veb0 and xti of veb = vg0 - (vg0 - veb0) T/T0 - xti VT ln(T/T0) + n VT ln(I/I0).

    I0 is the current at tnom, interpolated on ln(I) against T.
    """
    temp_c, veb, current = _points(temp_c, veb, current, least=3)
    if np.any(current <= 0):
        raise FitError("a pnp current is not positive")
    kelvin = temp_c + KELVIN
    nominal = tnom + KELVIN
    reference = math.exp(np.interp(tnom, temp_c, np.log(current)))
    thermal = thermal_voltage(temp_c)
    corrected = veb - n * thermal * np.log(current / reference)
    # corrected = vg0 (1 - T/T0) + veb0 T/T0 - xti VT ln(T/T0)
    matrix = np.column_stack([1 - kelvin / nominal, kelvin / nominal, -thermal * np.log(kelvin / nominal)])
    vg0, veb0, xti = np.linalg.lstsq(matrix, corrected, rcond=None)[0]
    return {"vg0": vg0, "veb0": veb0, "xti": xti, "i10": reference}


def leakage(temp_c, current, tnom=27.0):
    """l0, l1, lx and tl of current = l0 + l1 (T - tnom) + lx exp((T - tnom) / tl).

    A junction's leakage grows by about e every few kelvin, so tl is searched from 2 to
    40 C and the three linear terms are least squares at each trial.
    """
    temp_c, current = _points(temp_c, current, least=5)
    offset = temp_c - tnom

    def solve(tl):
        matrix = np.column_stack([np.ones_like(offset), offset, np.exp((offset - offset.max()) / tl)])
        coefficients, *_ = np.linalg.lstsq(matrix, current, rcond=None)
        return coefficients, float(np.sum((matrix @ coefficients - current) ** 2))

    tl = _golden(lambda trial: solve(trial)[1], 2.0, 40.0)
    (l0, l1, scaled), _ = solve(tl)
    return l0, l1, scaled * math.exp(-offset.max() / tl), tl


def leakage_at(coefficients, temp_c, tnom=27.0):
    l0, l1, lx, tl = coefficients
    offset = np.asarray(temp_c, dtype=float) - tnom
    return l0 + l1 * offset + lx * np.exp(offset / tl)


def ladder_law(table):
    """Resistance at code 0 and the six bit segments of a ladder table {code: ohm}, with the law's worst error."""
    codes = sorted(table)
    if codes != list(range(64)):
        raise FitError("the ladder table needs codes 0 to 63")
    zero = table[0]
    segments = [table[1 << bit] - zero for bit in range(6)]
    worst = max(abs(zero + sum(segments[bit] for bit in range(6) if code >> bit & 1) - table[code])
                for code in codes)
    return zero, segments, worst


def shelf_response(frequency, floor, pole):
    """|H| of a section that rejects by floor below the pole and passes above it."""
    ratio = np.asarray(frequency, dtype=float) / pole
    return np.sqrt((floor ** 2 + ratio ** 2) / (1 + ratio ** 2))


def pole_response(frequency, pole):
    ratio = np.asarray(frequency, dtype=float) / pole
    return 1 / np.sqrt(1 + ratio ** 2)


def _golden(error, low, high, steps=80):
    """Minimum of a one-dimensional error over log10 of the argument."""
    a, b = math.log10(low), math.log10(high)
    ratio = (math.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(steps):
        if error(10 ** c) < error(10 ** d):
            b, d = d, c
            c = b - ratio * (b - a)
        else:
            a, c = c, d
            d = a + ratio * (b - a)
    return 10 ** ((a + b) / 2)


def _band(frequency, gain, bottom, top):
    frequency, gain = _points(frequency, np.abs(gain), least=4)
    keep = (frequency >= (bottom or frequency.min())) & (frequency <= (top or frequency.max()))
    if np.count_nonzero(keep) < 4:
        raise FitError("fewer than four points in the fitted band")
    frequency, gain = frequency[keep], gain[keep]
    if np.any(gain <= 0):
        raise FitError("a section's gain is zero")
    return frequency, gain


def fit_shelf(frequency, gain, bottom=None, top=None, roll=None, steps=48):
    """Floor and corner of a shelf, fitted on log magnitude from bottom to top.

    Both are free: for each trial floor (from a thousandth of the lowest point's gain up
    to that gain) the corner is searched, since a shelf whose corner sits near the band's
    bottom no longer shows its floor at the lowest point. With roll, the shelf is
    followed by a pole at roll (Hz).
    """
    frequency, gain = _band(frequency, gain, bottom, top)
    lowest = gain[0]
    if not 0 < lowest < 1:
        raise FitError(f"the section does not reject at {frequency[0]:g} Hz (gain {lowest:g})")
    after = pole_response(frequency, roll) if roll else np.ones_like(frequency)
    measured = np.log(gain)

    def corner(floor):
        def error(trial):
            return float(np.sum((np.log(shelf_response(frequency, floor, trial) * after) - measured) ** 2))

        pole = _golden(error, frequency[0], frequency[-1] * 100, steps)
        return pole, error(pole)

    floor = _golden(lambda trial: corner(trial)[1], lowest * 1e-3, lowest, steps)
    return floor, corner(floor)[0]


def fit_shelf_roll(frequency, gain, bottom=None, top=None):
    """Floor, corner and the following pole of a shelf that rolls off again (a band-pass leak)."""
    band, measured = _band(frequency, gain, bottom, top)

    def error(roll):
        floor, pole = fit_shelf(frequency, gain, bottom, top, roll, steps=32)
        fitted = shelf_response(band, floor, pole) * pole_response(band, roll)
        return float(np.sum((np.log(fitted) - np.log(measured)) ** 2))

    roll = _golden(error, band[0], band[-1] * 100, steps=32)
    floor, pole = fit_shelf(frequency, gain, bottom, top, roll)
    return floor, pole, roll


def fit_pole(frequency, gain, top=None):
    frequency, gain = _points(frequency, np.abs(gain), least=4)
    keep = frequency <= (top if top else frequency.max())
    frequency, gain = frequency[keep], gain[keep] / abs(gain[0])

    def error(pole):
        return float(np.sum((np.log(pole_response(frequency, pole)) - np.log(gain)) ** 2))

    return _golden(error, frequency[0], frequency[-1] * 100)


def settle_fit(time, vref, start, band):
    """Delay and time constant of a first-order settle that matches a wake.

    The delay runs from start until vref first crosses a tenth of its final value, less the
    exponential's own share of that, and the time constant makes the settle into the band
    land when the transistors' does.
    """
    time, vref = _points(time, vref, least=3)
    tail = vref[time >= time[-1] - 0.1 * (time[-1] - start)]
    final = float(np.mean(tail))
    if np.max(np.abs(tail - final)) > 0.5 * band:
        raise FitError("vref does not settle before the record ends")
    if final <= 10 * band:
        raise FitError(f"vref ends at {final:g} V, no wake to fit")
    after = time > start
    rise = np.where(after & (vref >= 0.1 * final))[0]
    if rise.size == 0:
        raise FitError("vref never reaches a tenth of its final value")
    first = time[rise[0]]
    outside = np.where(after & (np.abs(vref - final) > band))[0]
    if outside.size == 0:
        raise FitError("vref is inside the band from the start")
    settled = time[outside[-1]]
    constant = (settled - first) / (math.log(final / band) - math.log(1 / 0.9))
    if constant <= 0:
        raise FitError("the settle ends before vref rises")
    delay = first - start - constant * math.log(1 / 0.9)
    return max(delay, 0.0), constant, settled - start


def spread(values):
    """Sample standard deviation of a parameter over mismatch samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise FitError("a spread needs three or more finite samples")
    return float(np.std(values, ddof=1))


def hinge(x, width):
    """Zero for x <= 0, x^2 / (2 width) up to width, then x - width / 2: a bend with no slope left of it."""
    x = np.asarray(x, dtype=float)
    return np.minimum(np.maximum(x, 0.0), width) ** 2 / (2 * width) + np.maximum(x - width, 0.0)


def knee_value(vdda, knots, slopes, width):
    """The model's dropout knee: a sum of smoothed hinges that rise below their knots."""
    vdda = np.asarray(vdda, dtype=float)
    return sum(slope * hinge(knot - vdda, width) for knot, slope in zip(knots, slopes))


def fit_knee(vdda, shift, knots, width):
    """Slopes of the knee's hinges, least squares on vref's shift against vdda, and the worst error."""
    vdda, shift = _points(vdda, shift, least=len(knots) + 1)
    if width <= 0:
        raise FitError("the knee's width must be positive")
    matrix = np.column_stack([hinge(knot - vdda, width) for knot in knots])
    if np.linalg.matrix_rank(matrix) < len(knots):
        raise FitError("the supply record does not span the knee's knots")
    slopes = np.linalg.lstsq(matrix, shift, rcond=None)[0]
    return [float(slope) for slope in slopes], float(np.max(np.abs(matrix @ slopes - shift)))


def line_law(supplies, vref, nominal):
    """line1 and line2 of vref = v0 + line1 (V - nominal) + line2 (V - nominal)^2 through three supplies."""
    supplies, vref = _points(supplies, vref, least=3)
    if np.min(np.diff(np.sort(supplies))) < 0.1:
        raise FitError("the line law needs three supplies at least 0.1 V apart")
    coefficients = np.polyfit(supplies - nominal, vref, 2)
    return float(coefficients[1]), float(coefficients[0])


def _crossing(time, values, level, rising, start, stop):
    """First instant in [start, stop) at which values pass level, by linear interpolation."""
    above = values >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    index = index[(time[index] >= start) & (time[index] < stop)]
    if index.size == 0:
        return None
    first = index[0]
    share = (level - values[first]) / (values[first + 1] - values[first])
    return float(time[first] + share * (time[first + 1] - time[first]))


def supply_edges(time, vdda, vref, vok, logic, turn):
    """Instants and supplies of vok's fall, vref's collapse, vref's return and vok's rise.

    The record is a slow fall of vdda that turns at turn and rises again; vref's edges are
    read where it passes half its value at the start, vok's at half the logic supply.
    """
    time, vdda, vref, vok = _points(time, vdda, vref, vok, least=10)
    if np.any(np.diff(time) < 0):
        raise FitError("the supply record's time runs backwards")
    if not time[0] < turn < time[-1]:
        raise FitError("the supply record does not turn inside its span")
    start = float(vref[0])
    if start < 1.0 or vok[0] < 0.5 * logic:
        raise FitError(f"the supply record starts with vref at {start:.4g} V and vok at {vok[0]:.3g} V, "
                       "not a settled macro")
    found = {"vok_fall": _crossing(time, vok, 0.5 * logic, False, time[0], turn),
             "off": _crossing(time, vref, 0.5 * start, False, time[0], turn),
             "on": _crossing(time, vref, 0.5 * start, True, turn, time[-1])}
    if found["on"] is not None:
        found["vok_rise"] = _crossing(time, vok, 0.5 * logic, True, found["on"], time[-1])
    missing = [name for name in ("vok_fall", "off", "on", "vok_rise") if found.get(name) is None]
    if missing:
        raise FitError(f"the supply record has no {', '.join(missing)} edge")
    if found["vok_fall"] > found["off"]:
        raise FitError("vok falls after vref has collapsed, which the model cannot follow")
    return {name: (moment, float(np.interp(moment, time, vdda))) for name, moment in found.items()}


# a threshold that comes out below its falling twin by less than this is read as no hysteresis
HYSTERESIS_SLACK_V = 0.01


def supply_thresholds(edges, time, vdda, on_delay, vok_delay):
    """Falling thresholds and hysteresis of the monitor and the dropout detector.

    The falling thresholds are where vref collapses and where vok falls. The rising ones are
    the supply at which the model must let go, on_delay before vref passes half its value
    and vok_delay before vok rises, so that the model's own delays land on the edges.
    """
    time, vdda = _points(time, vdda, least=2)
    result = {}
    for name, falling, rising, delay in (("mon", "off", "on", on_delay), ("drop", "vok_fall", "vok_rise", vok_delay)):
        moment = edges[rising][0] - delay
        if moment < time[0]:
            raise FitError(f"{rising} edge comes sooner after the record's start than the model's delay")
        low = edges[falling][1]
        high = float(np.interp(moment, time, vdda))
        if high < low - HYSTERESIS_SLACK_V:
            raise FitError(f"the {name} threshold rises at {high:.4f} V, below its fall at {low:.4f} V")
        result[name] = (low, max(high - low, 0.0))
    return {"vmonitor": result["mon"][0], "vmonhys": result["mon"][1],
            "vdropout": result["drop"][0], "vdrophys": result["drop"][1]}


def yield_lower_bound(good, count, confidence=0.95):
    """One-sided Clopper-Pearson lower bound on a share of good parts, by bisection on the binomial tail."""
    if not (isinstance(good, int) and isinstance(count, int)) or count < 1 or not 0 <= good <= count:
        raise FitError(f"{good} good parts of {count} is not a count")
    if good == 0:
        return 0.0
    alpha = 1 - confidence

    def tail(share):
        # P(X >= good) for X binomial(count, share), summed on the shorter side
        def term(k):
            return math.exp(math.lgamma(count + 1) - math.lgamma(k + 1) - math.lgamma(count - k + 1)
                            + k * math.log(share) + (count - k) * math.log1p(-share))
        if count - good < good:
            return math.fsum(term(k) for k in range(good, count + 1))
        return 1.0 - math.fsum(term(k) for k in range(0, good))

    low, high = 0.0, good / count
    for _ in range(100):
        middle = 0.5 * (low + high)
        if middle <= 0.0 or tail(middle) < alpha:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def covariance(samples, keys):
    """The keys' sample covariance over mismatch samples, each a dict of deviations."""
    if len(samples) < 3:
        raise FitError("a covariance needs three or more samples")
    try:
        matrix = np.array([[float(sample[key]) for key in keys] for sample in samples])
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"a mismatch sample lacks a number: {error}") from None
    if not np.all(np.isfinite(matrix)):
        raise FitError("a mismatch sample holds a value that is not finite")
    return np.cov(matrix, rowvar=False, ddof=1)
