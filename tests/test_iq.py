import numpy as np
import pytest

from rigor_vref import post
from rigor_vref.measure import MeasureError
from test_ripple import OP_RAW

PFET = "msky130_fd_pr__pfet_g5v0d10v5"
NFET = "msky130_fd_pr__nfet_g5v0d10v5"

# name, nodes, {terminal: current}; a PMOS drain current is positive out of the drain, as ngspice has it
DEVICES = [
    (f"m.xdut.xmacro.xprereg.xmpass.{PFET}", "xdut.vpre xdut.ga vdda vdda", {"id": 30e-6}),
    (f"m.xdut.xmacro.xprereg.xmpb.{PFET}", "xdut.xmacro.ipre xdut.xmacro.ipre vdda vdda", {"id": 6e-6}),
    ("r.xdut.xmacro.xprereg.xr3_1.x0.rend2", "xdut.xmacro.xprereg.xr3_1.x0.t2 xdut.vpre", {"i": -2e-6}),
    ("r.xdut.xmacro.xfilter.xrf1.x0.rend2", "xdut.xmacro.xfilter.xrf1.x0.t2 xdut.vpre", {"i": -20e-6}),
    ("r.xdut.xmacro.xfilter.xrf1.x0.rend1", "xdut.xmacro.vcore xdut.xmacro.xfilter.xrf1.x0.t1", {"i": -20e-6}),
    (f"m.xdut.xmacro.xota.xmdrv.{PFET}", "xdut.vtop xdut.xmacro.gb xdut.xmacro.vcore xdut.xmacro.vcore",
     {"id": 12e-6}),
    ("r.xdut.xmacro.xcore.xr1.x0.rend1", "xdut.vtop xdut.xmacro.xcore.xr1.x0.t1", {"i": 12e-6}),
    (f"m.xdut.xmacro.xota.xmtail.{PFET}", "xdut.xmacro.xota.tail xdut.xmacro.xota.pbias xdut.xmacro.vcore "
     "xdut.xmacro.vcore", {"id": 3e-6}),
    (f"m.xdut.xmacro.xstartup.xmfl.{NFET}", "vdda xdut.xmacro.xstartup.vg xdut.xmacro.vhalf 0", {"id": 0.5e-6}),
    (f"m.xdut.xmacro.xstartup.xmkd.{PFET}", "xdut.xmacro.xstartup.kd xdut.xmacro.gb xdut.xmacro.vcore "
     "xdut.xmacro.vcore", {"id": 5e-6}),
    (f"m.xdut.xmacro.xstartup.xmp20.{PFET}", "vok xdut.xmacro.xstartup.vokn dvdd dvdd", {"id": 0.1e-6}),
    (f"m.xdut.xmacro.xlspd.xm2.{PFET}", "xdut.xmacro.xlspd.inb pd dvdd dvdd", {"id": 0.2e-6}),
    (f"m.xdut.xmacro.xls0.xm5.{PFET}", "xdut.xmacro.xls0.xa xdut.xmacro.xls0.xb xdut.vpre xdut.vpre", {"id": 8e-6}),
    ("q.xdut.xmacro.xstartup.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "0 0 xdut.xmacro.xstartup.qe 0",
     {"ic": -1e-6, "ib": -0.1e-6, "ie": 1.1e-6, "is": 0.0}),
    ("c.xdut.xmacro.cw_vpre", "xdut.vpre 0", {"i": 0.0}),
]
SPLIT = {"core": 12.0, "ota": 3.0, "prereg": 6.0, "divider": 2.0, "startup": 5.6, "shifters": 8.2,
         "filter": 0.0, "other": 0.0}
TOTAL_UA = 36.8


def listing_text(devices):
    lines = ["\tiq deck", "", "     1 : rigor-vref active supply current", "    12 : vsup vsrc 0 5"]
    for number, (name, nodes, _) in enumerate(devices, start=100):
        model = "" if name[0] in "rc" else f" {name.rsplit('.', 1)[0][2:]}:model l=2 w=4"
        lines.append(f"  {number} : {name} {nodes}{model}")
    return "\n".join(lines) + "\n"


def raw_text(devices, vsup=-36.5e-6, vdvdd=-0.3e-6, points=4):
    names = ["time", "i(vsup)", "i(vdvdd)"]
    values = [None, vsup, vdvdd]
    for name, _, currents in devices:
        for terminal, value in currents.items():
            names.append(f"i(@{name}[{terminal}])")
            values.append(value)
    lines = ["Title: iq", "Plotname: Transient Analysis (cut out)", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'current'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        row = [203e-6 + point * 0.5e-6] + values[1:]
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "op_start.raw").write_text(OP_RAW)
    (tmp_path / "listing.txt").write_text(listing_text(DEVICES))
    (tmp_path / "currents.raw").write_text(raw_text(DEVICES))
    return tmp_path


def test_the_split_of_a_known_macro(folder):
    figures = post.iq(folder)
    assert figures["iq_split_total_ua"] == pytest.approx(TOTAL_UA, abs=1e-9)
    for block, value in SPLIT.items():
        assert figures[f"iq_{block}_ua"] == pytest.approx(value, abs=1e-9), block


def test_a_current_that_the_blocks_do_not_explain_fails(folder):
    (folder / "currents.raw").write_text(raw_text(DEVICES, vsup=-37.5e-6))
    with pytest.raises(MeasureError, match="the blocks draw 36.8000 uA, the supplies give 37.8000 uA"):
        post.iq(folder)


def test_a_device_left_out_of_the_listing_breaks_the_sum(folder):
    kept = [device for device in DEVICES if "xmpb" not in device[0]]
    (folder / "listing.txt").write_text(listing_text(kept))
    with pytest.raises(MeasureError, match="the blocks draw 30.8000 uA"):
        post.iq(folder)


def test_a_device_with_drain_and_source_on_one_rail_draws_nothing(folder):
    dummy = (f"m.xdut.xmacro.xota.xmdummy.{PFET}", "vdda vdda vdda vdda", {"id": 1e-6})
    (folder / "listing.txt").write_text(listing_text(DEVICES + [dummy]))
    (folder / "currents.raw").write_text(raw_text(DEVICES + [dummy]))
    assert post.iq(folder)["iq_ota_ua"] == pytest.approx(3.0, abs=1e-9)


def test_a_device_without_its_current_fails(folder):
    (folder / "currents.raw").write_text(raw_text(DEVICES[1:]))
    with pytest.raises(MeasureError, match=r"no i\(@m.xdut.xmacro.xprereg.xmpass"):
        post.iq(folder)


def test_a_source_inside_the_macro_is_refused(folder):
    extra = DEVICES + [("v.xdut.xmacro.xstartup.vtest", "vdda xdut.xmacro.xstartup.x", {"i": 0.0})]
    (folder / "listing.txt").write_text(listing_text(extra))
    with pytest.raises(MeasureError, match="v.xdut.xmacro.xstartup.vtest of a kind"):
        post.iq(folder)


def test_missing_and_garbled_files_fail(folder):
    text = (folder / "currents.raw").read_text().replace("3.000000000000000e-06", "3.0x", 1)
    (folder / "currents.raw").write_text(text)
    with pytest.raises(MeasureError, match="not a number"):
        post.iq(folder)
    (folder / "currents.raw").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.iq(folder)
    (folder / "currents.raw").write_text(raw_text(DEVICES))
    (folder / "listing.txt").write_text("\tiq deck\n     1 : rigor-vref active supply current\n")
    with pytest.raises(MeasureError, match="names no device of the macro"):
        post.iq(folder)


def test_the_split_reads_the_mean_over_the_cut(folder):
    text = raw_text(DEVICES, points=2)
    # the core's current reads 11 and 13 uA at the two points, the supply 35.5 and 37.5 uA
    lines = text.splitlines()
    first = [index for index, line in enumerate(lines) if line.strip() == "1.200000000000000e-05"]
    supply = [index for index, line in enumerate(lines) if line.strip() == "-3.650000000000000e-05"]
    for index, value in zip(first[1::2], ("1.1e-05", "1.3e-05")):
        lines[index] = f"\t{value}"
    for index, value in zip(supply, ("-3.55e-05", "-3.75e-05")):
        lines[index] = f"\t{value}"
    (folder / "currents.raw").write_text("\n".join(lines) + "\n")
    figures = post.iq(folder)
    assert figures["iq_core_ua"] == pytest.approx(12.0, abs=1e-9)
    assert np.isclose(figures["iq_split_total_ua"], TOTAL_UA)
