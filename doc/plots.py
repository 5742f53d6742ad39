"""Draws the datasheet's curves from a signoff run folder (generated PNGs: rerun to renew them).

usage: python3 doc/plots.py build/signoff/vref/spec
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from rigor_vref.measure import read_wrdata  # noqa: E402

OUT = Path(__file__).resolve().parent / "img"


def save(figure, name):
    OUT.mkdir(exist_ok=True)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)


def drift(spec):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = spec / "trim" / corner / "drift.csv"
        data = np.genfromtxt(path, delimiter=",", names=True)
        axis.plot(data["temp_c"], data["vref_v"] * 1e3, marker="o", label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("vref (mV)")
    axis.set_title("vref after trim")
    axis.grid(True)
    axis.legend()
    save(figure, "vref_temperature.png")


def psrr(spec):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for folder in sorted((spec / "psrr").glob("*_vdd_*")):
        if "sample" in folder.name:
            continue
        data = read_wrdata(folder / "psrr.txt")
        gain = np.abs(data["v(vref)"] / data["v(vsrc)"])
        axis.semilogx(data["frequency"].real, -20 * np.log10(gain), label=folder.name)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both")
    axis.legend(fontsize=6)
    save(figure, "psrr.png")


def wake(spec):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for folder in sorted((spec / "wake").glob("*_vdd_*")):
        data = read_wrdata(folder / "wake.txt")
        axis.plot(data["time"] * 1e6, data["v(vref)"], label=folder.name)
    axis.set_xlabel("time (us), pd falls at 5 us")
    axis.set_ylabel("vref (V)")
    axis.grid(True)
    axis.legend(fontsize=6)
    save(figure, "wake.png")


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec = Path(sys.argv[1])
    for draw in (drift, psrr, wake):
        try:
            draw(spec)
        except OSError as error:
            print(f"{draw.__name__}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
