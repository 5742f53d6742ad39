"""Post step that refuses a run whose operating points (op_*.raw) or records (tran_*.txt) leave the rails."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_wrdata
from .spice import RAIL_MARGIN_V, SpiceError, check_physical, macro_voltages, read_raw


# a saved node outside these bounds sits on a false state of the models
VREF_CEILING_V = 2.0
LOGIC_NODES = ("v(vok)", "v(dvdd)")


def column(data, name):
    if name not in data:
        raise MeasureError(f"the record holds no {name}")
    return np.asarray(data[name], dtype=float)


def check_record(data):
    """Refuse a transient record in which any node leaves the range that its supply allows."""
    time = column(data, "time")
    # a node may hold its charge while the supply falls, so the bound is the highest supply so far
    vdda = np.maximum.accumulate(column(data, "v(vdda)"))
    dvdd = np.maximum.accumulate(column(data, "v(dvdd)")) if "v(dvdd)" in data else None
    for name in data:
        # a device's own quantity (@m...[vdsat]) is no node voltage
        if name == "time" or name.startswith("@"):
            continue
        values = column(data, name)
        if name in LOGIC_NODES:
            if dvdd is None:
                raise MeasureError(f"the record holds {name} but no v(dvdd)")
            ceiling = dvdd + RAIL_MARGIN_V
        else:
            ceiling = vdda + RAIL_MARGIN_V
        if name == "v(vref)":
            ceiling = np.minimum(ceiling, VREF_CEILING_V)
        outside = np.nonzero((values < -RAIL_MARGIN_V) | (values > ceiling))[0]
        if outside.size:
            first = outside[0]
            raise MeasureError(f"{name} reads {values[first]:.6g} V at {time[first] * 1e6:.3f} us, outside "
                             f"-{RAIL_MARGIN_V} V to {ceiling[first]:.3f} V: the run passed through a false state")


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
            check_record(read_wrdata(path))
        except (MeasureError, SpiceError) as error:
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
