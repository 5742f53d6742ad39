"""Running ngspice on the macro and reading what it leaves behind."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# lines that mean ngspice gave up, or that the operating point did not come from newton
FAILURES = re.compile(r"could not be simulated|op failed|timestep too small|no such vector|"
                      r"incomplete or empty netlist|unknown subckt|unable to find|transient op started|"
                      r"fatal error", re.IGNORECASE)

# headroom beyond the rails that a node of a settled macro never needs
RAIL_MARGIN_V = 0.3


class SpiceError(Exception):
    """A simulation that failed, fell back to a transient operating point, or left the physical range."""


def retarget_header(text, temp, supply):
    """The corner's header with its temperature and supply replaced."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd=\S+\s*$", f".param vdd={supply:g}", text)
    if temps != 1 or supplies != 1:
        raise SpiceError("header must hold exactly one .temp line and one .param vdd line")
    return text


def run_ngspice(path, log):
    """Run one deck in batch mode in its own folder; returns its output or raises SpiceError."""
    path = Path(path)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    Path(log).write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {path.name} (exit {result.returncode}), see {log}")
    for line in output.splitlines():
        if FAILURES.search(line):
            raise SpiceError(f"ngspice failed on {path.name}: {line.strip()}, see {log}")
    return result.stdout


def read_raw_table(path):
    """Names, kinds and every point's values, as text, of an ASCII raw file of real values."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SpiceError(f"{path}: not an ASCII raw file of ngspice") from None
    names, kinds = [], []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise SpiceError(f"{path}: unparsed variable line '{line.strip()}'")
        names.append(fields[1])
        kinds.append(fields[2])
    values = [line.split()[-1] for line in lines[values_at:] if line.split()]
    if len(values) != count * points or points < 1:
        raise SpiceError(f"{path}: {len(values)} values for {count} variables and {points} points")
    return names, kinds, [values[index:index + count] for index in range(0, len(values), count)]


def read_raw(path, last_point=False):
    """Node voltages of an operating point from an ASCII raw file, keyed by node name.

    With last_point, a raw of several points (a transient) gives its last one.
    """
    names, kinds, rows = read_raw_table(path)
    if len(rows) != 1 and not last_point:
        raise SpiceError(f"{path}: holds {len(rows)} points, an operating point has one")

    voltages = {}
    for name, kind, text in zip(names, kinds, rows[-1]):
        if kind != "voltage":
            continue
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{path}: not a number for {name}: '{text}'") from None
        voltages[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = value
    if not voltages:
        raise SpiceError(f"{path}: holds no node voltage")
    return voltages


def macro_voltages(voltages):
    """The macro's own nodes and its supply, without the bench's sources."""
    return {name: value for name, value in voltages.items()
            if name in ("vdda", "vref", "vok") or name.startswith("xdut.")}


def check_physical(voltages, supply, margin=RAIL_MARGIN_V):
    """Raise SpiceError when a node sits outside the rails by more than the margin."""
    low, high = -margin, supply + margin
    outside = sorted(((value, name) for name, value in voltages.items() if not low <= value <= high),
                     key=lambda item: -abs(item[0]))
    if outside:
        listed = ", ".join(f"{name} at {value:.4g} V" for value, name in outside[:4])
        raise SpiceError(f"{len(outside)} nodes outside {low:g} to {high:g} V, a false operating point: {listed}")
