import math

import numpy as np
import pytest

from rigor_vref import post
from rigor_vref.measure import MeasureError
from test_ripple import OP_RAW

FREQUENCY = np.logspace(1, 8, 281)


def resonant_gain(peak_hz, depth_db, floor_db=-100.0):
    """|vref/vdda| with a bump of depth_db above floor_db, symmetric in log frequency."""
    spread = 0.25
    bump = np.exp(-((np.log10(FREQUENCY) - math.log10(peak_hz)) / spread) ** 2)
    return 10 ** ((floor_db + (depth_db - floor_db) * bump) / 20)


def write_sweep(folder, gain):
    rows = [" frequency frequency v(vsrc) v(vsrc) v(vdda) v(vdda) v(xdut.vpre) v(xdut.vpre) "
            "v(xdut.xmacro.vcore) v(xdut.xmacro.vcore) v(xdut.vtop) v(xdut.vtop) v(vref) v(vref)"]
    for frequency, value in zip(FREQUENCY, gain):
        chain = [1.0, 0.99, 0.5, 0.2, 0.2 * value / 0.19, value]
        rows.append(" ".join(f"{part:.12e} 0" for part in [frequency, *chain]))
    (folder / "psrr.txt").write_text("\n".join(rows) + "\n")
    (folder / "op_trimmed.raw").write_text(OP_RAW)


def test_band_minimum_between_sweep_points():
    # a parabola in log frequency with its vertex off the grid, at 282 kHz and 15.4 dB
    axis = np.log10(FREQUENCY)
    rejection = 15.4 + 30 * (axis - math.log10(282e3)) ** 2
    lowest, at = post.band_minimum(FREQUENCY, rejection, 10.0, 10e6)
    assert lowest == pytest.approx(15.4, abs=1e-6)
    assert at == pytest.approx(282e3, rel=1e-6)


@pytest.mark.parametrize("first, second", [(18.0, 25.0), (25.0, 18.0)])
def test_band_minimum_takes_the_lower_of_two_dips_in_either_order(first, second):
    axis = np.log10(FREQUENCY)
    rejection = np.minimum(first + 40 * (axis - 3.0) ** 2, second + 40 * (axis - 6.0) ** 2)
    lowest, at = post.band_minimum(FREQUENCY, rejection, 10.0, 10e6)
    assert lowest == pytest.approx(min(first, second), abs=1e-6)
    assert at == pytest.approx(1e3 if first < second else 1e6, rel=1e-6)


def test_band_minimum_ignores_what_lies_outside_the_band():
    axis = np.log10(FREQUENCY)
    # the rejection keeps falling above 10 MHz: the minimum is read at the band's edge
    rejection = 80 - 8 * axis
    lowest, at = post.band_minimum(FREQUENCY, rejection, 10.0, 10e6)
    assert lowest == pytest.approx(80 - 8 * 7, abs=1e-9)
    assert at == pytest.approx(10e6, rel=1e-9)


def test_band_minimum_refuses_a_band_beyond_the_sweep_and_bad_sweeps():
    rejection = np.full(FREQUENCY.size, 40.0)
    with pytest.raises(MeasureError, match="not inside the sweep"):
        post.band_minimum(FREQUENCY, rejection, 1.0, 10e6)
    with pytest.raises(MeasureError, match="rising"):
        post.band_minimum(FREQUENCY[::-1], rejection, 10.0, 10e6)
    rejection[40] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        post.band_minimum(FREQUENCY, rejection, 10.0, 10e6)


def test_psrr_prints_the_band_minimum_of_vref(tmp_path):
    write_sweep(tmp_path, resonant_gain(282e3, -15.4))
    figures = post.psrr(tmp_path)
    assert figures["psrr_min_db"] == pytest.approx(15.4, abs=0.01)
    assert figures["psrr_min_hz"] == pytest.approx(282e3, rel=0.01)
    assert figures["psrr_100hz_db"] == pytest.approx(100.0, abs=0.01)


def test_psrr_with_a_missing_or_garbled_sweep_fails(tmp_path):
    write_sweep(tmp_path, resonant_gain(282e3, -15.4))
    lines = (tmp_path / "psrr.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "q", 1)
    (tmp_path / "psrr.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        post.psrr(tmp_path)
    (tmp_path / "psrr.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.psrr(tmp_path)
