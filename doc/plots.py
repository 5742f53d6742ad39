"""Draws the datasheet's curves from a signoff run's spec folder into doc/img (generated PNGs: rerun to renew them).

usage: python3 doc/plots.py SPEC "RUN LABEL" [--corners tt,ss_cold,ff_hot] [--out DIR]

Every figure is drawn before any is saved, so a missing or garbled input leaves
the PNGs of the last good run in place.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from rigor_vref.measure import MeasureError, read_wrdata  # noqa: E402
from rigor_vref.opcheck import check_folder, check_record  # noqa: E402
from rigor_vref.post import read_times  # noqa: E402
from rigor_vref.spice import SpiceError, read_raw  # noqa: E402
from rigor_vref.trim import TrimError, read_table  # noqa: E402

OUT = Path(__file__).resolve().parent / "img"
GENERATOR = "doc/plots.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLIES = (2.7, 5.5)
RAMPS = (1e-05, 0.01)
MODEL_CODES = (0, 32, 63)
# the model bench names its transistor column transistor_v; vref_v is read as the same
TRANSISTOR_COLUMNS = ("transistor_v", "vref_v")
# a folder's own supply, read back from its record, within this of its name
SUPPLY_MATCH_V = 0.01
DPI = 90
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


class PlotError(Exception):
    """An input of a curve that is missing, garbled or not physical."""


def read_csv(path, columns):
    """Columns of a CSV file as float arrays; every named column must be there, every value finite."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or not rows[0]:
        raise PlotError(f"{path}: empty file, no header")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    data = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], start=2):
        if not any(field.strip() for field in row):
            continue
        if len(row) != len(header):
            raise PlotError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        for name in columns:
            try:
                value = float(row[header.index(name)])
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} is not a number") from None
            if not np.isfinite(value):
                raise PlotError(f"{path}:{number}: {name} is {value}")
            data[name].append(value)
    if len(data[columns[0]]) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return {name: np.array(values) for name, values in data.items()}


def model_table(path):
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path}: missing; the model bench writes it (signoff bench model at tt)")
    with open(path, newline="") as stream:
        header = [name.strip() for name in next(csv.reader(stream), [])]
    found = [name for name in TRANSISTOR_COLUMNS if name in header]
    if not found:
        raise PlotError(f"{path}: no transistor column ({' or '.join(TRANSISTOR_COLUMNS)})")
    data = read_csv(path, ["temp_c", "code", found[0], "model_v"])
    data["transistor_v"] = data.pop(found[0])
    for code in MODEL_CODES:
        if not np.any(data["code"] == code):
            raise PlotError(f"{path}: no rows for code {code}")
    return data


def stamp(figure, label):
    figure.text(0.01, 0.005, f"{label}; drawn by {GENERATOR}", fontsize=6, color="0.35", va="bottom")


def model_temperature(spec, corners):
    data = model_table(spec / "model" / "tt" / "vref_temperature.csv")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True, height_ratios=(2, 1))
    for code in MODEL_CODES:
        rows = data["code"] == code
        order = np.argsort(data["temp_c"][rows])
        temp = data["temp_c"][rows][order]
        real = data["transistor_v"][rows][order]
        model = data["model_v"][rows][order]
        line, = top.plot(temp, model, "-", marker="o", markevery=[], label=f"code {code}")
        top.plot(temp, real, "o", markersize=4, color=line.get_color())
        bottom.plot(temp, (model - real) * 1e3, "o-", markersize=3, color=line.get_color(), label=f"code {code}")
    top.set_ylabel("vref (V)")
    top.set_title("vref over temperature, tt, model against transistors")
    top.grid(True)
    top.margins(y=0.3)
    top.legend(fontsize=6, ncol=3, loc="upper center", title="dots: transistors, lines: model", title_fontsize=6)
    bottom.axhspan(-0.5, 0.5, color="0.9")
    bottom.set_xlabel("temperature (C)")
    bottom.set_ylabel("model - transistors (mV)")
    bottom.grid(True)
    return figure


def trimmed_temperature(spec, corners):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in corners:
        data = read_csv(spec / "trim" / corner / "drift.csv", ["temp_c", "vref_v"])
        order = np.argsort(data["temp_c"])
        axis.plot(data["temp_c"][order], data["vref_v"][order] * 1e3, "o", linestyle=STYLES.get(corner, "-"),
                  markersize=4, label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("vref (mV)")
    axis.set_title("vref after trim at 27 C and 5.0 V, at the corner's supply")
    axis.grid(True)
    axis.legend(fontsize=7)
    return figure


def supply_of(folder, vdd):
    """Refuse a psrr folder whose source is not the supply its name gives."""
    path = folder / "op_trimmed.raw"
    try:
        source = read_raw(path)["vsrc"]
    except KeyError:
        raise PlotError(f"{path}: holds no vsrc") from None
    if abs(source - vdd) > SUPPLY_MATCH_V:
        raise PlotError(f"{path}: the supply is {source:.4g} V, not the {vdd:g} V of the folder's name")


def psrr(spec, corners):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in corners:
        for vdd in SUPPLIES:
            folder = spec / "psrr" / f"{corner}_vdd_{vdd}"
            check_folder(folder)
            supply_of(folder, vdd)
            data = read_wrdata(folder / "psrr.txt")
            for name in ("frequency", "v(vsrc)", "v(vref)"):
                if name not in data:
                    raise PlotError(f"{folder / 'psrr.txt'}: holds no {name}")
            gain = np.abs(data["v(vref)"] / data["v(vsrc)"])
            if np.any(gain <= 0):
                raise PlotError(f"{folder / 'psrr.txt'}: vref does not respond at some frequency")
            axis.semilogx(data["frequency"].real, -20 * np.log10(gain), linestyle=STYLES.get(corner, "-"),
                          label=f"{corner}, {vdd:g} V")
    axis.axhline(60, color="0.5", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("supply rejection, 10 ohm source, 5 pF load, trimmed")
    axis.grid(True, which="both", linewidth=0.4)
    axis.legend(fontsize=7)
    return figure


def record(folder, name, vdd):
    path = folder / name
    data = read_wrdata(path)
    for vector in ("time", "v(vref)", "v(vok)", "v(vdda)", "v(dvdd)"):
        if vector not in data:
            raise PlotError(f"{path}: holds no {vector}")
    try:
        check_record(data)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    if abs(data["v(vdda)"].max() - vdd) > SUPPLY_MATCH_V:
        raise PlotError(f"{path}: vdda reaches {data['v(vdda)'].max():.4g} V, not the {vdd:g} V of the folder's name")
    return data, read_times(folder / "release.txt")


def wake(spec, corners):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True, height_ratios=(2, 1))
    for corner in corners:
        for vdd in SUPPLIES:
            data, times = record(spec / "wake" / f"{corner}_vdd_{vdd}", "wake.txt", vdd)
            time = (data["time"] - times["release"]) * 1e6
            line, = top.plot(time, data["v(vref)"], linestyle=STYLES.get(corner, "-"), label=f"{corner}, {vdd:g} V")
            bottom.plot(time, data["v(vok)"], linestyle=STYLES.get(corner, "-"), color=line.get_color())
    top.set_ylabel("vref (V)")
    top.set_title("wake-up: pd falls at 0 us, supply up")
    top.grid(True)
    top.legend(fontsize=7)
    bottom.set_xlabel("time after pd falls (us)")
    bottom.set_ylabel("vok (V)")
    bottom.grid(True)
    return figure


def ramp(spec, corners):
    figure, axes = plt.subplots(3, len(RAMPS), figsize=(7.5, 5.4), sharex="col", height_ratios=(1, 2, 1))
    for column, tramp in enumerate(RAMPS):
        scale, unit = (1e3, "ms") if tramp >= 1e-3 else (1e6, "us")
        for corner in corners:
            for vdd in SUPPLIES:
                data, _ = record(spec / "ramp" / f"{corner}_tramp_{tramp}_vdd_{vdd}", "ramp.txt", vdd)
                time = data["time"] * scale
                style = STYLES.get(corner, "-")
                line, = axes[0, column].plot(time, data["v(vdda)"], linestyle=style, label=f"{corner}, {vdd:g} V")
                axes[1, column].plot(time, data["v(vref)"], linestyle=style, color=line.get_color())
                axes[2, column].plot(time, data["v(vok)"], linestyle=style, color=line.get_color())
        axes[0, column].set_title(f"supply ramp from 0 V in {tramp * scale:g} {unit}")
        axes[2, column].set_xlabel(f"time ({unit})")
        for axis in axes[:, column]:
            axis.grid(True)
    axes[0, 0].legend(fontsize=6)
    for row, name in enumerate(("vdda (V)", "vref (V)", "vok (V)")):
        axes[row, 0].set_ylabel(name)
    return figure


def code_table(spec, corners):
    path = spec / "trim" / "tt" / "code_table.csv"
    try:
        table = read_table(path)
    except TrimError as error:
        raise PlotError(str(error)) from None
    codes = np.array(sorted(table))
    if not np.array_equal(codes, np.arange(64)):
        raise PlotError(f"{path}: needs codes 0 to 63 once each")
    vref = np.array([table[code] for code in codes])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True, height_ratios=(2, 1))
    top.plot(codes, vref, "o", markersize=3)
    top.axhline(1.2, color="0.5", linewidth=0.8)
    top.set_ylabel("vref (V)")
    top.set_title("vref against trim code, tt, 27 C, 5.0 V")
    top.grid(True)
    bottom.bar(codes[1:] - 0.5, np.diff(vref) * 1e3, width=0.8)
    bottom.set_xlabel("code")
    bottom.set_ylabel("step (mV)")
    bottom.grid(True)
    return figure


CURVES = {
    "vref_temperature.png": model_temperature,
    "vref_trimmed.png": trimmed_temperature,
    "psrr.png": psrr,
    "wake.png": wake,
    "ramp.png": ramp,
    "code_table.png": code_table,
}


def draw_all(spec, label, corners):
    """Every figure, or an error naming the first input that could not be used."""
    figures = {}
    try:
        for name, draw in CURVES.items():
            try:
                figure = draw(spec, corners)
            except (MeasureError, SpiceError) as error:
                raise PlotError(str(error)) from None
            stamp(figure, label)
            figure.tight_layout(rect=(0, 0.03, 1, 1))
            figures[name] = figure
    except BaseException:
        for figure in figures.values():
            plt.close(figure)
        raise
    return figures


def save_all(figures, out):
    out.mkdir(parents=True, exist_ok=True)
    written = []
    try:
        for name, figure in figures.items():
            partial = out / f".{name}.partial"
            figure.savefig(partial, dpi=DPI, format="png")
            written.append((partial, out / name))
    finally:
        for figure in figures.values():
            plt.close(figure)
        if len(written) != len(figures):
            for partial, _ in written:
                partial.unlink(missing_ok=True)
    for partial, final in written:
        partial.replace(final)
    return [final for _, final in written]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="a run's spec folder, such as build/signoff/vref/spec")
    parser.add_argument("label", help="the run, as written under every figure")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to draw, with commas")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the PNGs")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    if "tt" not in corners:
        parser.error("--corners must hold tt")
    if not args.label.strip():
        parser.error("the run label is empty")
    try:
        figures = draw_all(args.spec, args.label.strip(), corners)
    except PlotError as error:
        print(f"plots: {error}; nothing written", file=sys.stderr)
        return 1
    for path in save_all(figures, args.out):
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
