"""Output noise of the macro from the noise bench, an estimate from ngspice's small-signal .noise.

Called by signoff after the noise deck as `python3 -m rigor_vref.noise`. The deck
writes squared densities (V^2/Hz): noise.txt on a fine grid, contributions.txt
with every device's share on a coarse grid, and xhigh_po.txt with the heads and
bodies of every res_xhigh_po. The body of res_xhigh_po is a behavioural source in
the kit's model, so ngspice gives it no noise; its thermal noise is scaled here
from the two heads in series with it, which carry the same current.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_wrdata
from .opcheck import check_folder
from .spice import SpiceError

SPOT_HZ = 1e3
BANDS = {"01_10": (0.1, 10.0), "10_100k": (10.0, 1e5)}
# the log steps of a sweep made with `dec N` agree far better than this
GRID_TOLERANCE = 0.01
# the fine and the coarse sweep solve the same circuit at the same point
SWEEP_AGREEMENT = 0.01
# the device shares must add up to ngspice's own total
SUM_TOLERANCE = 1e-3


class NoiseError(Exception):
    """A noise record that is missing, garbled or not physical."""


def check_density(frequency, density, source):
    """Refuse a density that is not positive and finite on a rising, regular log grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise NoiseError(f"{source}: needs at least two frequencies, one density each")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise NoiseError(f"{source}: a frequency is not a positive number")
    bad = np.nonzero(~np.isfinite(density))[0]
    if bad.size:
        raise NoiseError(f"{source}: density is {density[bad[0]]} at {frequency[bad[0]]:g} Hz")
    bad = np.nonzero(density <= 0)[0]
    if bad.size:
        raise NoiseError(f"{source}: density is {density[bad[0]]:.4g} V^2/Hz at {frequency[bad[0]]:g} Hz;"
                         " a negative or zero total comes from a device with negative noise")
    steps = np.diff(np.log10(frequency))
    if np.any(steps <= 0):
        raise NoiseError(f"{source}: frequencies do not rise")
    typical = float(np.median(steps))
    uneven = np.nonzero(np.abs(steps - typical) > GRID_TOLERANCE * typical)[0]
    if uneven.size:
        index = uneven[0]
        raise NoiseError(f"{source}: density missing between {frequency[index]:g} and {frequency[index + 1]:g} Hz"
                         f" (a step of {steps[index]:.4f} decades on a grid of {typical:.4f})")
    return frequency, density


def _covered(frequency, low, high, source):
    # one part in 1e9 forgives the rounding of the grid's own end points
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{source}: density missing at {low:g} to {high:g} Hz,"
                         f" the record spans {frequency[0]:g} to {frequency[-1]:g} Hz")


def _at(frequency, density, target):
    """Density at a frequency inside the grid, on the power law through its neighbours."""
    return float(np.exp(np.interp(math.log(target), np.log(frequency), np.log(density))))


def spot(frequency, density, target, source="density"):
    """Squared density (V^2/Hz) at one frequency."""
    _covered(frequency, target, target, source)
    return _at(frequency, density, target)


def _segment(f1, s1, f2, s2):
    """Integral of the power law through (f1, s1) and (f2, s2) from f1 to f2."""
    ratio = f2 / f1
    slope = math.log(s2 / s1) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)


def band_power(frequency, density, low, high, source="density"):
    """Integral of a squared density from low to high (V^2), a power law between points."""
    if not 0 < low < high:
        raise NoiseError(f"{source}: the band {low:g} to {high:g} Hz is empty")
    _covered(frequency, low, high, source)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = [_at(frequency, density, point) for point in points]
    return sum(_segment(points[index], values[index], points[index + 1], values[index + 1])
               for index in range(points.size - 1))


def read_density(path):
    """Frequency and squared output density from the wrdata file of the fine sweep."""
    data = read_wrdata(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in data:
            raise NoiseError(f"{path}: holds no {name}")
        if np.iscomplexobj(data[name]):
            raise NoiseError(f"{path}: {name} is complex, not a density")
    return check_density(data["frequency"], data["onoise_spectrum"], path)


def read_table(path):
    """A wrdata file of many vectors, keyed by name; the scale may be written twice."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or not lines[0].split():
        raise NoiseError(f"{path}: empty file, no header of vector names")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise NoiseError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in '{line.strip()[:80]}'") from None
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise NoiseError(f"{path}: {names[column]} is {data[row, column]} at row {row + 2}")
    table = {}
    for name, values in zip(names, data.T):
        if name in table and not np.array_equal(table[name], values):
            raise NoiseError(f"{path}: two different columns named {name}")
        table[name] = values
    return table


def device_totals(table):
    """Each device's own total share of the output density, without its parts.

    A part is named after its device with a '.' or '_' and a suffix (rend1_thermal,
    msky130_fd_pr__nfet_g5v0d10v5.id), so a name that extends another is a part.
    """
    names = {name for name in table if name.startswith("onoise") and name != "onoise_spectrum"}

    def is_part(name):
        return any(name[index] in "._" and name[:index] in names for index in range(len(name) - 1, 0, -1))

    return {name: table[name] for name in names if not is_part(name)}


def read_resistors(path):
    """{instance: (body ohm, {head name: ohm})} of every res_xhigh_po in the expanded circuit."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    heads, bodies = {}, {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        head = re.match(r"\s*\d+ : r\.(\S+)\.(rend[12]) .*\br=\s*(\S+)", line)
        body = re.match(r"\s*\d+ : b\.(\S+)\.brbody .*?/ \( \( \(\s*(\S+)\s*\)", line)
        try:
            if head:
                heads.setdefault(head[1], {})[head[2]] = float(head[3])
            elif body:
                bodies[body[1]] = float(body[2])
            else:
                raise ValueError
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a head or a body of res_xhigh_po: '{line.strip()[:80]}'") from None
    if not bodies:
        raise NoiseError(f"{path}: no res_xhigh_po body found")
    resistors = {}
    for instance, value in bodies.items():
        found = heads.get(instance, {})
        if set(found) != {"rend1", "rend2"}:
            raise NoiseError(f"{path}: {instance} has heads {sorted(found)}, not rend1 and rend2")
        if value <= 0 or min(found.values()) <= 0:
            raise NoiseError(f"{path}: {instance} has a resistance that is not positive")
        resistors[instance] = (value, found)
    if set(heads) - set(bodies):
        raise NoiseError(f"{path}: heads with no body: {sorted(set(heads) - set(bodies))[:3]}")
    return resistors


def body_density(table, resistors):
    """Thermal noise of the res_xhigh_po bodies that ngspice leaves out, squared, at each frequency.

    A head and the body are in series with nothing else on the nodes between
    them, so a noise voltage in either reaches the output alike, and the body's
    share is the head's thermal share scaled by their resistance ratio.
    """
    total = 0.0
    for instance, (body, heads) in resistors.items():
        for name, head in heads.items():
            key = f"onoise_r.{instance}.{name}_thermal"
            if key not in table:
                raise NoiseError(f"the contributions hold no {key}")
            total = total + 0.5 * table[key] * body / head
    return total


def corrections(table, resistors, fine_frequency, fine_density):
    """Negative share, body share and the coarse grid, after checking the contributions."""
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise NoiseError("the contributions hold no frequency or onoise_spectrum")
    frequency, spectrum = check_density(table["frequency"], table["onoise_spectrum"], "contributions.txt")
    totals = device_totals(table)
    if not totals:
        raise NoiseError("the contributions hold no device")
    added = np.sum(list(totals.values()), axis=0)
    if np.any(np.abs(added - spectrum) > SUM_TOLERANCE * spectrum):
        raise NoiseError("the device shares do not add up to the total of contributions.txt")
    for point, value in zip(frequency, spectrum):
        if fine_frequency[0] <= point <= fine_frequency[-1]:
            fine = _at(fine_frequency, fine_density, point)
            if abs(value - fine) > SWEEP_AGREEMENT * fine:
                raise NoiseError(f"the coarse sweep reads {value:.4g} V^2/Hz at {point:g} Hz, the fine one {fine:.4g}")
    negative = -np.sum([np.minimum(values, 0) for values in totals.values()], axis=0)
    below = sorted(name for name, values in totals.items() if np.any(values < 0))
    return frequency, negative, body_density(table, resistors), below


def figures(folder):
    folder = Path(folder)
    frequency, density = read_density(folder / "noise.txt")
    result = {"noise_1khz_nv": math.sqrt(spot(frequency, density, SPOT_HZ, "noise.txt")) * 1e9}
    powers = {}
    for label, (low, high) in BANDS.items():
        powers[label] = band_power(frequency, density, low, high, "noise.txt")
        result[f"noise_{label}_uv"] = math.sqrt(powers[label]) * 1e6

    table = read_table(folder / "contributions.txt")
    resistors = read_resistors(folder / "xhigh_po.txt")
    coarse, negative, body, below = corrections(table, resistors, frequency, density)
    added = negative + body
    if np.any(added <= 0):
        raise NoiseError("contributions.txt: the res_xhigh_po heads show no thermal noise")
    result["negative_devices"] = len(below)
    # the negative share may be zero at some points, so it is interpolated on linear values
    _covered(coarse, SPOT_HZ, SPOT_HZ, "contributions.txt")
    result["noise_negative_1khz_nv"] = math.sqrt(np.interp(math.log(SPOT_HZ), np.log(coarse), negative)) * 1e9
    result["xhigh_po_bodies"] = len(resistors)
    result["noise_body_1khz_nv"] = math.sqrt(spot(coarse, body, SPOT_HZ, "body share")) * 1e9
    result["noise_est_1khz_nv"] = math.sqrt(spot(frequency, density, SPOT_HZ) + spot(coarse, added, SPOT_HZ)) * 1e9
    for label, (low, high) in BANDS.items():
        extra = band_power(coarse, added, low, high, "coarse contributions")
        result[f"noise_est_{label}_uv"] = math.sqrt(powers[label] + extra) * 1e6
    return result


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_folder(folder)
        found = figures(folder)
    except (NoiseError, MeasureError, SpiceError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
