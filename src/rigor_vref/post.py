"""Figures of the ngspice benches, from the files each deck writes in its run folder.

Called by signoff after each run as `python3 -m rigor_vref.post BENCH`; prints
'name = value' lines and exits non-zero when a file is missing or unusable.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasureError, encirclements, loop_margins, magnitude_at, peak_to_peak, read_wrdata,
                      rejection_db, settle_time, tian_loop_gain)

SETTLE_BAND_V = 1.2e-3
RIPPLE_PP_V = 0.1
# the last part of the record after release that stands for the final value
FINAL_WINDOW = 0.1


def final_value(time, values, band, start):
    """Mean over the last part of the record after start, which must be still within band."""
    time = np.asarray(time)
    values = np.asarray(values)
    tail = time >= time[-1] - FINAL_WINDOW * (time[-1] - start)
    if np.count_nonzero(tail) < 4:
        raise MeasureError("too few samples at the end of the record")
    spread = values[tail].max() - values[tail].min()
    if spread > band:
        raise MeasureError(f"vref still moves by {spread * 1e3:.3f} mV at the end of the record")
    return float(values[tail].mean())


def psrr(folder):
    data = read_wrdata(folder / "psrr.txt")
    frequency = data["frequency"].real
    source = data["v(vsrc)"]
    figures = {}
    for label, target in (("100hz", 100.0), ("1mhz", 1e6)):
        gain = magnitude_at(frequency, data["v(vref)"] / source, target)
        figures[f"psrr_{label}_db"] = rejection_db(1.0, gain)
    # each stage's own ratio at 1 MHz, input over output
    chain = ["v(vdda)", "v(xdut.vpre)", "v(xdut.xmacro.vcore)", "v(xdut.vtop)", "v(vref)"]
    names = ["pre", "filter", "core", "output"]
    for name, upstream, downstream in zip(names, chain, chain[1:]):
        ratio = magnitude_at(frequency, data[downstream] / data[upstream], 1e6)
        figures[f"stage_{name}_1mhz_db"] = rejection_db(1.0, ratio)
    return figures


def ripple(folder):
    figures = {}
    for label, file, periods in (("100hz", "ripple_100hz.txt", 100.0),
                                 ("1mhz", "ripple_1mhz.txt", 1e6)):
        data = read_wrdata(folder / file)
        time = data["time"]
        # whole periods, past the first period and the first quarter of the record
        period = 1.0 / periods
        count = int(np.floor(time[-1] / period + 1e-9))
        first = int(np.ceil(max(1.0, 0.25 * count) - 1e-9))
        if count - first < 2:
            raise MeasureError(f"{file}: fewer than two whole periods to measure")
        start, stop = first * period, count * period
        source_pp = peak_to_peak(time, data["v(vsrc)"], start, stop)
        output_pp = peak_to_peak(time, data["v(vref)"], start, stop)
        if abs(source_pp - RIPPLE_PP_V) > 0.01 * RIPPLE_PP_V:
            raise MeasureError(f"{file}: the source swings {source_pp * 1e3:.2f} mVpp, not 100 mVpp")
        figures[f"rej_{label}_db"] = rejection_db(source_pp, output_pp)
        figures[f"out_{label}_uvpp"] = output_pp * 1e6

    floor = read_wrdata(folder / "ripple_floor.txt")
    time = floor["time"]
    figures["floor_uvpp"] = peak_to_peak(time, floor["v(vref)"], 0.01, time[-1]) * 1e6
    return figures


def loop(folder):
    figures = {}
    for name in ("core", "pre"):
        voltage_run = read_wrdata(folder / f"{name}_voltage.txt")
        current_run = read_wrdata(folder / f"{name}_current.txt")
        probe = f"v({name}_x)"
        branch = f"i(vi_{name})"
        gain = tian_loop_gain(voltage_run[probe], voltage_run[branch],
                              current_run[probe], current_run[branch])
        low, phase_margin, gain_margin = loop_margins(voltage_run["frequency"].real, gain)
        figures[f"{name}_gain_db"] = low
        figures[f"{name}_pm_deg"] = phase_margin
        figures[f"{name}_gm_db"] = gain_margin
        figures[f"{name}_nyquist_turns"] = encirclements(gain)
    return figures


def transient_settling(folder, file, release_file):
    data = read_wrdata(folder / file)
    release = float((folder / release_file).read_text().split("=")[1])
    time = data["time"]
    vref = data["v(vref)"]
    final = final_value(time, vref, SETTLE_BAND_V / 4, release)
    settle = settle_time(time, vref, release, SETTLE_BAND_V, final=final)
    return {"settle_us": settle * 1e6, "vref_v": final, "peak_v": float(vref.max())}


def wake(folder):
    return transient_settling(folder, "wake.txt", "release.txt")


def ramp(folder):
    return transient_settling(folder, "ramp.txt", "release.txt")


BENCHES = {"psrr": psrr, "ripple": ripple, "loop": loop, "wake": wake, "ramp": ramp}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rigor_vref.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except (MeasureError, OSError, ValueError, IndexError, KeyError) as error:
        print(f"{argv[0]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
