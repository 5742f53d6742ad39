"""Writes the datasheet's row table (reStructuredText) from a signoff run's spec/table.md and spec/values.csv.

usage: python3 -m rigor_vref.datasheet SPEC "RUN LABEL" OUTPUT [--config signoff/vref.toml]

Every row of the configuration and its included limits is written with its
limit, the least, typical and greatest figure, the unit, the status and the
source. The typical figure is the one at tt without mismatch, taken from a row
of the same figure when this row runs only mismatch samples. A row with no
figure in values.csv is written as not run. The output is replaced only once
every input has been read.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "python3 -m rigor_vref.datasheet"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"configured", "layout", "schematic"}
TYPICAL_CORNER = "tt"
NOT_RUN = "not run"
SOURCES = {
    "model": "model",
    "logic": "RTL with the model",
    "flow": "routed layout",
}
MACRO_SOURCE = "extracted core and ladder, other cells schematic"
SCHEMATIC_SOURCE = "schematic, every cell"
STATISTICS = {"3sigma": "mean and 3 sigma", "sigma/mean": "sigma over mean"}


class DatasheetError(Exception):
    """An input of the row table that is missing, garbled or does not match the configuration."""


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"
    values: list = field(default_factory=list)
    status: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Value:
    where: str
    value: float
    netlist: str

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]

    @property
    def sample(self):
        return re.search(r"\bsample \d+$", self.where) is not None

    @property
    def statistic(self):
        return re.search(r", \S+ of \d+ samples$", self.where) is not None

    @property
    def conditions(self):
        """The corner and conditions, without a sample number or a statistic."""
        return re.sub(r"( sample \d+|, \S+ of \d+ samples)$", "", self.where)


def _load(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def read_rows(config, root=ROOT):
    """Rows of a configuration, those of its included files first, in file order."""
    config = Path(config)
    data = _load(config)
    entries = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        entries += _load(Path(root) / include).get("spec", [])
    entries += data.get("spec", [])
    rows = {}
    for entry in entries:
        try:
            name, figure = entry["name"], entry["figure"]
        except KeyError as error:
            raise DatasheetError(f"{config}: a [[spec]] entry has no {error.args[0]}") from None
        if name in rows:
            raise DatasheetError(f"{config}: row {name} is written twice")
        rows[name] = Row(name=name, about=entry.get("about") or name, figure=figure, unit=entry.get("unit", ""),
                         minimum=entry.get("min"), maximum=entry.get("max"), stretch=bool(entry.get("stretch")),
                         samples=int(entry.get("samples", 0)), statistic=entry.get("statistic", "worst"))
    if not rows:
        raise DatasheetError(f"{config}: no [[spec]] row")
    return rows


def read_values(path, rows):
    """Fill each row's values from values.csv; every line must name a row of the configuration."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = line
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: {name} is no row of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {name} is {text}")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}:{number}: unit '{unit}' of {name} is not the configuration's '{rows[name].unit}'")
        if netlist not in NETLISTS or not where.strip():
            raise DatasheetError(f"{path}:{number}: unparsed place '{where}' or netlist '{netlist}'")
        rows[name].values.append(Value(where, value, netlist))


def _cells(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def read_table(path, rows):
    """Status of each row from table.md, matched by its description."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1].strip()):
        raise DatasheetError(f"{path}: the header is not signoff's row table")
    by_about = {}
    for row in rows.values():
        by_about.setdefault(row.about, []).append(row)
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        about, worst, status = cells[0], cells[2], cells[7]
        matches = by_about.get(about, [])
        if len(matches) != 1:
            raise DatasheetError(f"{path}:{number}: '{about}' is " + ("no row" if not matches else "several rows")
                                 + " of the configuration")
        row = matches[0]
        if not status:
            raise DatasheetError(f"{path}:{number}: {row.name} has no status")
        if bool(worst) != bool(row.values):
            raise DatasheetError(f"{path}:{number}: {row.name} has " + ("a figure" if worst else "no figure")
                                 + " in table.md but " + ("some" if row.values else "none") + " in values.csv")
        row.status = status
    for row in rows.values():
        if row.values and not row.status:
            raise DatasheetError(f"{path}: {row.name} has figures in values.csv but no line in table.md")


def number(value):
    return f"{value:.5g}"


def spread(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def typical(row, rows):
    """The row's figure at tt without mismatch, at the conditions that the row was run at."""
    wanted = {value.conditions for value in row.values if value.corner == TYPICAL_CORNER}
    own = [value.value for value in row.values
           if value.corner == TYPICAL_CORNER and not value.sample and not value.statistic]
    if own:
        return spread(own)
    siblings = [value.value for other in rows.values() if other.figure == row.figure and other is not row
                for value in other.values
                if value.where in wanted and not value.sample and not value.statistic]
    if siblings:
        return spread(siblings)
    statistics = [value.value for value in row.values if value.corner == TYPICAL_CORNER and value.statistic]
    if statistics:
        return f"{spread(statistics)} ({row.statistic} at tt)"
    return "no tt run without mismatch"


def limit(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{number(row.minimum)} to {number(row.maximum)}"
    elif row.minimum is not None:
        text = f"at least {number(row.minimum)}"
    elif row.maximum is not None:
        text = f"at most {number(row.maximum)}"
    else:
        text = "none, shown"
    if row.samples:
        text += (f", every one of {row.samples} samples" if row.statistic == "worst"
                 else f", {STATISTICS.get(row.statistic, row.statistic)} of {row.samples} samples")
    return text + ", stretch" * row.stretch


def source(row):
    if row.bench in SOURCES:
        return SOURCES[row.bench]
    if any(value.netlist == "schematic" for value in row.values):
        return SCHEMATIC_SOURCE
    return MACRO_SOURCE


def cells_of(row, rows):
    if not row.values:
        return [row.name, row.about, limit(row), NOT_RUN, NOT_RUN, NOT_RUN, row.unit, row.status or NOT_RUN,
                source(row)]
    numbers = [value.value for value in row.values]
    return [row.name, row.about, limit(row), number(min(numbers)), typical(row, rows), number(max(numbers)),
            row.unit, row.status, source(row)]


def render(rows, spec, label):
    head = ["Row", "Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Status", "Source"]
    lines = [f".. Generated by {GENERATOR} from {spec}; do not edit, rerun it.",
             "",
             f"The figures below are from {label} (spec folder {spec}), written by ``{GENERATOR}``.",
             "Min and Max span every corner, condition and mismatch sample of a row (for a statistic, its",
             "value at each corner). Typ is the figure at tt without mismatch, a range where the row runs",
             f"at several conditions there. A row with no figure in the run is written as {NOT_RUN}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 14 30 18 8 8 8 6 10 18",
             ""]
    for cells in [head] + [cells_of(row, rows) for row in rows.values()]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def write(spec, label, output, config, root=ROOT):
    spec = Path(spec)
    rows = read_rows(config, root)
    read_values(spec / "values.csv", rows)
    read_table(spec / "table.md", rows)
    text = render(rows, spec, label)
    output = Path(output)
    partial = output.with_name(f".{output.name}.partial")
    partial.write_text(text)
    partial.replace(output)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="a run's spec folder, such as build/signoff/vref/spec")
    parser.add_argument("label", help="the run, as the datasheet names it")
    parser.add_argument("output", help="the row table to write, such as doc/datasheet_rows.rst")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "vref.toml"), help="the signoff configuration")
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("the run label is empty")
    try:
        rows = write(args.spec, args.label.strip(), args.output, args.config)
    except DatasheetError as error:
        print(f"datasheet: {error}; {args.output} left as it was", file=sys.stderr)
        return 1
    ran = sum(bool(row.values) for row in rows.values())
    print(f"wrote {args.output}: {len(rows)} rows, {ran} with figures, {len(rows) - ran} not run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
