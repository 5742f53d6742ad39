import math
import shutil
import subprocess

import numpy as np
import pytest

from rigor_vref.measure import (MeasureError, box_drift_ppm, encirclements, loop_margins, magnitude_at,
                                peak_to_peak, read_wrdata, rejection_db, settle_time,
                                tian_loop_gain)


def test_box_drift_of_a_parabola():
    temperatures = np.arange(-40, 126, 5.0)
    volts = 1.2 + 2e-7 * (temperatures - 45) ** 2
    spread = 2e-7 * 85 ** 2
    expected = spread / (1.2 * 165) * 1e6
    assert box_drift_ppm(temperatures, volts, nominal=1.2) == pytest.approx(expected, rel=1e-9)
    assert box_drift_ppm(temperatures[::-1], volts[::-1], nominal=1.2) == pytest.approx(expected, rel=1e-9)


def test_box_drift_of_a_falling_line_is_positive():
    temperatures = np.array([-40.0, 27.0, 125.0])
    volts = 1.2 - 10e-6 * (temperatures - 27)
    assert box_drift_ppm(temperatures, volts, nominal=1.2) == pytest.approx(10 / 1.2, rel=1e-9)


def test_refined_box_drift_finds_the_top_between_samples():
    coarse = np.array([-40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125], dtype=float)
    volts = 1.2 - 3e-7 * (coarse - 42.5) ** 2
    expected = 3e-7 * 82.5 ** 2 / (1.2 * 165) * 1e6
    plain = box_drift_ppm(coarse, volts, nominal=1.2)
    assert plain < expected * 0.995
    assert box_drift_ppm(coarse, volts, nominal=1.2, refine=True) == pytest.approx(expected, rel=1e-9)
    assert box_drift_ppm(coarse[::-1], volts[::-1], nominal=1.2, refine=True) == pytest.approx(expected, rel=1e-9)
    # a bow the other way puts the refined extreme at the bottom
    assert box_drift_ppm(coarse, 2.4 - volts, nominal=1.2, refine=True) == pytest.approx(expected, rel=1e-9)


def test_box_drift_refuses_one_temperature():
    with pytest.raises(MeasureError):
        box_drift_ppm([27.0, 27.0], [1.2, 1.2])


def test_settle_time_of_an_exponential_rise():
    tau = 2e-6
    time = np.linspace(0, 60e-6, 60001)
    start = 5e-6
    values = np.where(time < start, 0.0, 1.2 - 1.2 * np.exp(-(time - start) / tau))
    expected = tau * math.log(1.2 / 1.2e-3)
    assert settle_time(time, values, start, 1.2e-3, final=1.2) == pytest.approx(expected, rel=1e-3)


def test_settle_time_of_a_fall_from_above():
    tau = 1e-6
    time = np.linspace(0, 40e-6, 40001)
    values = 1.2 + 0.3 * np.exp(-time / tau)
    expected = tau * math.log(0.3 / 1.2e-3)
    assert settle_time(time, values, 0.0, 1.2e-3, final=1.2) == pytest.approx(expected, rel=1e-3)


def test_settle_time_takes_the_last_exit_of_a_ringing_wave():
    tau = 3e-6
    time = np.linspace(0, 80e-6, 160001)
    values = 1.2 + 0.1 * np.exp(-time / tau) * np.cos(2 * math.pi * 1e6 * time)
    result = settle_time(time, values, 0.0, 1.2e-3, final=1.2)
    envelope = tau * math.log(0.1 / 1.2e-3)
    assert envelope - 1e-6 < result <= envelope


def test_settle_time_refuses_a_record_that_never_settles():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="still outside"):
        settle_time(time, time * 1e4, 0.0, 1e-3, final=0.0)


def test_rejection_of_a_known_ripple():
    time = np.linspace(0, 30e-3, 30001)
    supply = 5.0 + 0.05 * np.sin(2 * math.pi * 100 * time)
    output = 1.2 + 0.05e-3 * np.sin(2 * math.pi * 100 * time)
    supply_pp = peak_to_peak(time, supply, 10e-3, 30e-3)
    output_pp = peak_to_peak(time, output, 10e-3, 30e-3)
    assert supply_pp == pytest.approx(0.1, rel=1e-4)
    assert rejection_db(supply_pp, output_pp) == pytest.approx(60.0, abs=0.01)
    assert rejection_db(output_pp, supply_pp) == pytest.approx(-60.0, abs=0.01)
    assert peak_to_peak(time[::-1], output[::-1], 10e-3, 30e-3) == pytest.approx(output_pp)


def test_rejection_refuses_a_zero_output():
    with pytest.raises(MeasureError):
        rejection_db(0.1, 0.0)


def test_magnitude_of_a_single_pole():
    frequency = np.logspace(0, 8, 161)
    response = 1 / (1 + 1j * frequency / 1e4)
    assert magnitude_at(frequency, response, 1e6) == pytest.approx(1 / math.hypot(1, 100), rel=1e-3)
    with pytest.raises(MeasureError):
        magnitude_at(frequency, response, 1e9)


# the deck's 100 ohm output resistance into 20 kohm trims the dc loop gain of 500
KNOWN_GAIN = 500 * 20e3 / 20.1e3


def three_pole(frequency, gain=KNOWN_GAIN, poles=(1e3, 1e6, 1e7)):
    result = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        result = result / (1 + 1j * frequency / pole)
    return result


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def analytic_margins(gain=KNOWN_GAIN, poles=(1e3, 1e6, 1e7)):
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / pole) for pole in poles)

    def phase(f):
        return -sum(math.degrees(math.atan(f / pole)) for pole in poles)

    unity = bisect(lambda f: magnitude(f) - 1, 1.0, 1e10)
    critical = bisect(lambda f: phase(f) + 180, 1e3, 1e10)
    return 180 + phase(unity), -20 * math.log10(magnitude(critical))


def test_loop_margins_of_a_three_pole_loop():
    frequency = np.logspace(0, 10, 2001)
    low, phase_margin, gain_margin = loop_margins(frequency, three_pole(frequency))
    expected_pm, expected_gm = analytic_margins()
    assert low == pytest.approx(20 * math.log10(KNOWN_GAIN), abs=0.01)
    assert phase_margin == pytest.approx(expected_pm, abs=0.2)
    assert gain_margin == pytest.approx(expected_gm, abs=0.1)


def test_loop_margins_read_a_phase_lead_past_180_degrees():
    frequency = np.logspace(0, 10, 2001)
    lag = three_pole(frequency)
    # a pair of left-half-plane zeros turns the phase up by 180 deg near 100 kHz
    lead = lag * (1 + 1j * frequency / 1e5) ** 2 / (1 + 1j * frequency / 1e9) ** 2
    _, phase_margin, _ = loop_margins(frequency, lead)
    unity = np.argmin(np.abs(np.abs(lead) - 1))
    wrapped = (np.degrees(np.angle(lead[unity])) + 180) % 360 - 180
    assert phase_margin == pytest.approx(180 - abs(wrapped), abs=1.0)
    assert 0 < phase_margin < 180


def test_encirclements_of_stable_and_unstable_loops():
    frequency = np.logspace(0, 10, 4001)
    assert encirclements(three_pole(frequency)) == 0
    # enough gain that the phase passes -180 deg with |T| above 1
    assert encirclements(three_pole(frequency, gain=1e6)) == -2


def test_loop_margins_refuse_positive_feedback():
    frequency = np.logspace(0, 10, 201)
    with pytest.raises(MeasureError, match="positive"):
        loop_margins(frequency, -three_pole(frequency))


def test_loop_margins_refuse_a_short_sweep():
    frequency = np.logspace(0, 4, 81)
    with pytest.raises(MeasureError):
        loop_margins(frequency, three_pole(frequency))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_tian_probe_on_a_known_loop(tmp_path, cases):
    subprocess.run(["ngspice", "-b", str(cases / "tian_known_loop.sp")], cwd=tmp_path,
                   check=True, capture_output=True)
    voltage_run = read_wrdata(tmp_path / "voltage_run.txt")
    current_run = read_wrdata(tmp_path / "current_run.txt")
    frequency = voltage_run["frequency"].real
    gain = tian_loop_gain(voltage_run["v(xo)"], voltage_run["i(vi)"],
                          current_run["v(xo)"], current_run["i(vi)"])
    expected = three_pole(frequency)
    assert gain[0].real == pytest.approx(KNOWN_GAIN, rel=1e-3)
    assert np.allclose(gain[:300], expected[:300], rtol=2e-3)
    _, phase_margin, gain_margin = loop_margins(frequency, gain)
    expected_pm, expected_gm = analytic_margins()
    assert phase_margin == pytest.approx(expected_pm, abs=0.5)
    assert gain_margin == pytest.approx(expected_gm, abs=0.2)


def test_wrdata_reader(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(b) v(b)\n 1.0 0.5 -0.5\n 10.0 0.1 -0.2\n")
    data = read_wrdata(path)
    assert data["v(b)"][1] == pytest.approx(0.1 - 0.2j)
    assert data["frequency"][0] == 1.0


def test_wrdata_reader_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1.0\n 1e-6 1.0x\n")
    with pytest.raises(MeasureError, match="garbled.txt:3"):
        read_wrdata(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text(" 0 1.0\n 1e-6 1.0\n")
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(headless)


def test_final_value_ignores_the_ramp_before_release(tmp_path):
    from rigor_vref.post import final_value

    time = np.linspace(0, 10.2e-3, 10201)
    values = np.where(time < 10e-3, 1.19 + time, 1.2)
    assert final_value(time, values, 0.3e-3, 10e-3) == pytest.approx(1.2)
    with pytest.raises(MeasureError, match="still moves"):
        final_value(time, values, 0.3e-3, 0.0)


def test_kit_tc_shift_has_the_sign_and_size_of_the_stated_coefficient():
    from rigor_vref.measure import kit_tc_shift_v
    shifts = kit_tc_shift_v([-40.0, 27.0, 125.0])
    # a resistor that falls with temperature raises the core current when hot, so VEB1 and vref rise
    assert shifts[0] == pytest.approx(-3.25e-3, abs=0.05e-3)
    assert shifts[1] == pytest.approx(0.0, abs=1e-12)
    assert shifts[2] == pytest.approx(8.25e-3, abs=0.05e-3)
