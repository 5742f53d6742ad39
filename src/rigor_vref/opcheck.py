"""Post step of the benches: every operating point and record that a deck wrote must be physical.

A deck writes each operating point as an ASCII raw file named op_*.raw in its
run folder, and a transient's nodes with wrdata as tran_*.txt, with v(vdda)
among them. A node of the macro outside the rails marks a false state of the
xhigh_po model, and the run gives no figure.
"""

import os
import sys
from pathlib import Path

from .measure import MeasureError, read_wrdata
from .spice import SpiceError, check_physical, read_raw


def macro_voltages(voltages):
    return {name: value for name, value in voltages.items()
            if name in ("vdda", "vref", "vok") or name.startswith("xdut.")}


def check_folder(folder):
    files = sorted(Path(folder).glob("op_*.raw"))
    if not files:
        raise SpiceError(f"{folder}: the deck wrote no operating point (op_*.raw)")
    for path in files:
        voltages = macro_voltages(read_raw(path))
        if "vdda" not in voltages:
            raise SpiceError(f"{path}: holds no vdda")
        try:
            check_physical(voltages, voltages["vdda"])
        except SpiceError as error:
            raise SpiceError(f"{path.name}: {error}") from None
    for path in sorted(Path(folder).glob("tran_*.txt")):
        try:
            record = read_wrdata(path)
        except MeasureError as error:
            raise SpiceError(str(error)) from None
        if "v(vdda)" not in record:
            raise SpiceError(f"{path}: holds no v(vdda)")
        supply = float(record["v(vdda)"].max())
        extremes = {}
        for name, values in record.items():
            if name != "time":
                extremes[f"{name} lowest"] = float(values.min())
                extremes[f"{name} highest"] = float(values.max())
        try:
            check_physical(extremes, supply)
        except SpiceError as error:
            raise SpiceError(f"{path.name}: {error}") from None
    return len(files)


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_folder(folder)
    except SpiceError as error:
        print(f"opcheck: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
