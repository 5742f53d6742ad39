import math
import shutil

import pytest

from rigor_vref import noise
from rigor_vref.measure import MeasureError

WHITE = 1e-14
FLICKER = 1e-12


def density(cases, name):
    return noise.read_density(cases / "noise" / name)


def test_white_density_integrates_to_density_times_root_bandwidth(cases):
    frequency, values = density(cases, "white.txt")
    assert math.sqrt(noise.spot(frequency, values, 1e3)) == pytest.approx(100e-9, rel=1e-9)
    power = noise.band_power(frequency, values, 10.0, 1e5)
    assert math.sqrt(power) == pytest.approx(100e-9 * math.sqrt(1e5 - 10.0), rel=1e-9)


def test_flicker_density_follows_the_log_law(cases):
    frequency, values = density(cases, "flicker.txt")
    # 1/f carries the same power in every decade: K ln(high / low)
    assert noise.band_power(frequency, values, 0.1, 10.0) == pytest.approx(FLICKER * math.log(100), rel=1e-9)
    assert noise.band_power(frequency, values, 10.0, 1e5) == pytest.approx(FLICKER * math.log(1e4), rel=1e-9)
    # band edges between grid points
    assert noise.band_power(frequency, values, 15.0, 1500.0) == pytest.approx(FLICKER * math.log(100), rel=1e-9)
    assert noise.spot(frequency, values, 1e3) == pytest.approx(FLICKER / 1e3, rel=1e-9)


def test_doubled_density_reads_doubled(cases):
    frequency, values = density(cases, "white.txt")
    doubled_frequency, doubled = density(cases, "white_doubled.txt")
    single = math.sqrt(noise.band_power(frequency, values, 10.0, 1e5))
    double = math.sqrt(noise.band_power(doubled_frequency, doubled, 10.0, 1e5))
    assert double / single == pytest.approx(2.0, rel=1e-9)
    assert double != pytest.approx(100e-9 * math.sqrt(1e5 - 10.0), rel=0.01)


@pytest.mark.parametrize("name, words", [
    ("nan.txt", "not finite"),
    ("negative.txt", "negative"),
    ("missing_row.txt", "density missing between"),
    ("garbled.txt", "not a number"),
])
def test_bad_record_fails(cases, name, words):
    with pytest.raises((noise.NoiseError, MeasureError), match=words):
        density(cases, name)


def test_band_beyond_the_record_fails(cases):
    frequency, values = density(cases, "short.txt")
    assert noise.band_power(frequency, values, 0.1, 10.0) > 0
    with pytest.raises(noise.NoiseError, match="density missing at 10 to 100000 Hz"):
        noise.band_power(frequency, values, 10.0, 1e5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        noise.read_density(tmp_path / "noise.txt")


def test_folder_figures_with_body_and_negative_share(cases):
    found = noise.figures(cases / "noise" / "folder")
    assert found["noise_1khz_nv"] == pytest.approx(100.0, rel=1e-9)
    assert found["noise_10_100k_uv"] == pytest.approx(0.1 * math.sqrt(1e5 - 10.0), rel=1e-9)
    # 10 kohm body against 100 ohm heads: 100 times a head's 1e-18 V^2/Hz
    assert found["noise_body_1khz_nv"] == pytest.approx(10.0, rel=1e-9)
    assert found["noise_negative_1khz_nv"] == pytest.approx(2.0, rel=1e-9)
    assert found["negative_devices"] == 1
    assert found["xhigh_po_bodies"] == 1
    assert found["noise_est_1khz_nv"] == pytest.approx(math.sqrt(WHITE + 1e-16 + 4e-18) * 1e9, rel=1e-9)
    assert found["noise_est_10_100k_uv"] == pytest.approx(
        math.sqrt((WHITE + 1e-16 + 4e-18) * (1e5 - 10.0)) * 1e6, rel=1e-9)


def test_shares_that_do_not_add_up_fail(cases, tmp_path):
    shutil.copytree(cases / "noise" / "folder", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "contributions.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("onoise_q.xdut.xmacro.xcore.x50.qsky130_fd_pr__pnp_05v5_w3p40l3p40")
    row = lines[5].split()
    row[column] = f"{2 * float(row[column]):.10e}"
    lines[5] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError, match="do not add up"):
        noise.figures(tmp_path)


def test_resistor_list_without_a_body_fails(cases, tmp_path):
    shutil.copytree(cases / "noise" / "folder", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "xhigh_po.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "brbody" not in line))
    with pytest.raises(noise.NoiseError, match="no res_xhigh_po body"):
        noise.figures(tmp_path)


def test_post_prints_figures_or_fails(cases, tmp_path, monkeypatch, capsys):
    shutil.copytree(cases / "noise" / "folder", tmp_path, dirs_exist_ok=True)
    shutil.copy(cases / "op_settled.raw", tmp_path / "op_noise.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 0
    assert "noise_1khz_nv = 100" in capsys.readouterr().out

    shutil.copy(cases / "noise" / "nan.txt", tmp_path / "noise.txt")
    assert noise.main([]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not finite" in captured.err
