"""Measurements on ngspice results: drift, settling, rejection and loop margins."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A result file or a waveform that cannot be measured."""


def read_wrdata(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name. A complex vector,
    written as two columns under the same name, comes back complex.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: empty file, no header of vector names")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def box_drift_ppm(temperatures, volts, nominal=None, refine=False):
    """Box-method drift: (max - min) / (nominal * temperature span), in ppm/C.

    With refine, an extreme that falls inside the range is taken from the
    parabola through its sample and the two beside it, so a coarse grid of
    temperatures does not miss the top of a bandgap's bow.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if temperatures.size < 2 or temperatures.size != volts.size:
        raise MeasureError("drift needs at least two temperatures, one value each")
    span = temperatures.max() - temperatures.min()
    if span <= 0:
        raise MeasureError("drift needs more than one temperature")
    order = np.argsort(temperatures)
    temperatures, volts = temperatures[order], volts[order]
    if np.any(np.diff(temperatures) == 0):
        raise MeasureError("drift needs each temperature once")
    highest, lowest = volts.max(), volts.min()
    if refine:
        highest = _vertex(temperatures, volts, int(np.argmax(volts)), highest, max)
        lowest = _vertex(temperatures, volts, int(np.argmin(volts)), lowest, min)
    if nominal is None:
        nominal = 0.5 * (highest + lowest)
    if nominal <= 0:
        raise MeasureError("drift needs a positive nominal voltage")
    return (highest - lowest) / (nominal * span) * 1e6


def _vertex(temperatures, volts, index, sampled, pick):
    if index == 0 or index == temperatures.size - 1:
        return sampled
    curve = np.polyfit(temperatures[index - 1:index + 2], volts[index - 1:index + 2], 2)
    if curve[0] == 0:
        return sampled
    at = -curve[1] / (2 * curve[0])
    if not temperatures[index - 1] <= at <= temperatures[index + 1]:
        return sampled
    return pick(sampled, float(np.polyval(curve, at)))


def settle_time(time, values, start, tolerance, final=None):
    """Time from start until the waveform stays within tolerance of its final value.

    The final value is the last sample unless given. The instant of the last
    exit from the band is interpolated between samples.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise MeasureError("settling needs a waveform of at least two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("settling needs a rising time axis")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"settling start {start:g} s is outside the record")
    if tolerance <= 0:
        raise MeasureError("settling needs a positive tolerance")
    if final is None:
        final = values[-1]

    error = np.abs(values - final)
    after = time >= start
    outside = np.nonzero(after & (error > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("waveform is still outside its band at the end of the record")
    # interpolate where the error falls back inside the band
    t_out, t_in = time[last], time[last + 1]
    e_out, e_in = error[last], error[last + 1]
    crossing = t_out + (e_out - tolerance) / (e_out - e_in) * (t_in - t_out)
    return max(crossing - start, 0.0)


def peak_to_peak(time, values, start, stop):
    """Peak-to-peak value of a waveform between two instants."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 8:
        raise MeasureError(f"fewer than 8 samples between {start:g} and {stop:g} s")
    return values[window].max() - values[window].min()


def rejection_db(input_amplitude, output_amplitude):
    """Rejection of a disturbance, 20 log10(input / output)."""
    if input_amplitude <= 0:
        raise MeasureError("rejection needs a positive input amplitude")
    if output_amplitude <= 0:
        raise MeasureError("output amplitude is zero, below what the run resolves")
    return 20 * math.log10(input_amplitude / output_amplitude)


def magnitude_at(frequency, response, target):
    """|response| at a frequency, interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float).real
    magnitude = np.abs(np.asarray(response))
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    if np.any(magnitude <= 0):
        raise MeasureError("response has a zero magnitude")
    return float(10 ** np.interp(math.log10(target), np.log10(frequency), np.log10(magnitude)))


def tian_loop_gain(vx_voltage_run, ivi_voltage_run, vx_current_run, ivi_current_run):
    """Loop gain from the two runs of a Tian probe.

    The probe is a voltage source vi from node x (the driving side) to node y
    (the driven side), and a current source into node x. Run one excites vi,
    run two the current source; each gives v(x) and the current in vi (into
    its positive terminal, the SPICE convention). The loop gain is positive
    at low frequency for negative feedback.
    """
    a = np.asarray(vx_voltage_run)
    b = np.asarray(ivi_voltage_run)
    c = np.asarray(vx_current_run)
    d = np.asarray(ivi_current_run)
    return -1 / (1 - 1 / (2 * (b * c - a * d) + a + d))


def loop_margins(frequency, gain, low_frequency=10.0):
    """Gain at a low frequency (dB), phase margin (deg) and gain margin (dB).

    The phase margin is the worst, over every unity-gain crossing, of the
    angle between the loop gain and -1. The gain margin is the worst, over
    every crossing of the negative real axis past the first unity crossing, of
    -20 log10 |T|. A sweep that never crosses the negative real axis past unity
    gives no gain margin and is an error, so sweep far enough for the parasitic
    poles to show.
    """
    frequency = np.asarray(frequency, dtype=float).real
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size:
        raise MeasureError("margins need a sweep of at least three points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("margins need a rising frequency axis")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is not finite")
    if gain[0].real <= 0:
        raise MeasureError("loop gain is negative at the lowest frequency: the feedback is positive")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_f = np.log10(frequency)
    low_gain_db = float(np.interp(math.log10(low_frequency), log_f, magnitude_db))
    if magnitude_db[0] < 0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")

    margins = []
    first = None
    for index in range(frequency.size - 1):
        m0, m1 = magnitude_db[index], magnitude_db[index + 1]
        if (m0 >= 0) != (m1 >= 0):
            share = m0 / (m0 - m1)
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            wrapped = (angle + 180.0) % 360.0 - 180.0
            margins.append(180.0 - abs(wrapped))
            first = index if first is None else first
    if first is None:
        raise MeasureError("loop gain never falls to 1 inside the sweep")

    gain_margins = []
    for index in range(first, frequency.size - 1):
        # the phase passes an odd multiple of 180 deg: the negative real axis
        turns0 = math.floor((phase[index] - 180.0) / 360.0)
        turns1 = math.floor((phase[index + 1] - 180.0) / 360.0)
        if turns0 != turns1:
            edge = 180.0 + 360.0 * max(turns0, turns1)
            share = (edge - phase[index]) / (phase[index + 1] - phase[index])
            at = magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index])
            if at < 0:
                gain_margins.append(-at)
    if not gain_margins:
        raise MeasureError("the loop gain never crosses the negative real axis below unity inside the sweep")
    return low_gain_db, min(margins), min(gain_margins)


def encirclements(gain):
    """Net turns of 1 + T around the origin over the whole Nyquist contour.

    Counted from the positive frequencies of a sweep whose loop gain is real
    and positive at the lowest frequency and small at the highest, and doubled
    for the mirror image. Zero means a closed loop that is stable when the open
    loop has no poles in the right half plane.
    """
    gain = np.asarray(gain, dtype=complex)
    if gain.size < 3 or not np.all(np.isfinite(gain)):
        raise MeasureError("encirclements need a finite sweep")
    turn = np.unwrap(np.angle(1 + gain))
    return int(round((turn[-1] - turn[0]) / math.pi))


# the kit's stated body coefficients of res_xhigh_po (nominal sheet), which ngspice drops
XHIGH_PO_TC1 = -2.47e-3
XHIGH_PO_TC2 = 2.7e-6
XHIGH_PO_TNOM_C = 25.0
BOLTZMANN_OVER_Q = 8.617333e-5


def kit_tc_shift_v(temperature_c, trim_c=27.0, divider=0.98751):
    """Estimated change of vref from the resistor coefficients that ngspice drops.

    Every resistor of the core scales alike, so only the core current moves:
    VEB1 shifts by -VT ln(R(T)/R(trim)) and vref by that through the output
    divider. The trim at trim_c absorbs the rest.
    """
    def scale(temp):
        delta = temp - XHIGH_PO_TNOM_C
        return 1.0 + XHIGH_PO_TC1 * delta + XHIGH_PO_TC2 * delta * delta
    temperature_c = np.asarray(temperature_c, dtype=float)
    thermal = BOLTZMANN_OVER_Q * (temperature_c + 273.15)
    return -divider * thermal * np.log(scale(temperature_c) / scale(trim_c))
