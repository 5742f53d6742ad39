"""Record of the crossings run: each block's shortest bench at the corners that lie between the locked ones."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .spice import ROOT

CONFIG = ROOT / "benches" / "crossings.toml"
BUILD = ROOT / "build" / "signoff"
DOC = ROOT / "doc" / "crossings.rst"

BLOCKS = {
    "dc": "core, core OTA, trim ladder and filter",
    "dropout": "pre-regulator",
    "loop": "core loop and pre-regulator loop",
    "wake": "start-up and level shifters",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUSES = ("met", "missed", "measured", "not measured")
TIME_LINE = re.compile(r"(\d+(?:\.\d+)?) s, exit (\d+)")
FIGURES = re.compile(r"\w+=[^\s,]+(?:, \w+=[^\s,]+)*")


class CrossingsError(Exception):
    """A run folder that is missing or that cannot be read."""


@dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    status: str
    values: list = field(default_factory=list)
    reason: str = ""
    held_at: list = field(default_factory=list)
    failed_at: list = field(default_factory=list)


@dataclass
class Run:
    bench: str
    crossing: str
    seconds: float
    exit_code: int
    rows: list = field(default_factory=list)
    reason: str = ""
    finished: datetime.datetime = None

    @property
    def failed(self):
        return bool(self.reason) or any(row.status.startswith("not measured") for row in self.rows)

    @property
    def missed(self):
        return [row.name for row in self.rows if row.status.startswith("missed")]


def load_config(path, root=ROOT):
    """The configuration with its includes, as (own corners, every [[spec]] row by name)."""
    own = _read_toml(path)
    rows, seen, todo = {}, set(), [own]
    while todo:
        settings = todo.pop()
        for row in settings.get("spec", []):
            rows[row["name"]] = row
        includes = settings.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            included = (root / name).resolve()
            if included not in seen:
                seen.add(included)
                todo.append(_read_toml(included))
    corners = own.get("corner", [])
    if not corners:
        raise CrossingsError(f"{path}: holds no [[corner]] of its own")
    for corner in corners:
        if not {"name", "vdd", "temp"} <= corner.keys():
            raise CrossingsError(f"{path}: a [[corner]] lacks its name, vdd or temp")
    return corners, rows


def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CrossingsError(f"{path}: cannot read it ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: not valid TOML ({error})") from None


def folder_of(build, bench, crossing):
    return Path(build) / f"crossings_{bench}_{crossing}"


def read_run(folder, bench, crossing, spec_rows):
    folder = Path(folder)
    if not folder.is_dir():
        raise CrossingsError(f"{folder}: no such run folder; `make crossings` writes it")
    log_path, time_path = folder / "sim.log", folder / "time.txt"
    for path in (log_path, time_path):
        if not path.is_file():
            raise CrossingsError(f"{path}: missing, so the run was not made by `make crossings`")
    match = TIME_LINE.fullmatch(time_path.read_text().strip())
    if not match:
        raise CrossingsError(f"{time_path}: expected 'SECONDS s, exit CODE', found {time_path.read_text().strip()!r}")
    log = log_path.read_text(errors="replace")
    run = Run(bench, crossing, float(match[1]), int(match[2]),
              finished=datetime.datetime.fromtimestamp(time_path.stat().st_mtime))

    table_path, values_path = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    if not table_path.is_file():
        if run.exit_code == 0:
            raise CrossingsError(f"{table_path}: missing after a run that exited 0")
        run.reason = _last_line(log, log_path)
        return run
    if not values_path.is_file():
        raise CrossingsError(f"{values_path}: missing beside {table_path.name}")

    by_about = {(row.get("about") or name): name for name, row in spec_rows.items()}
    values = _read_values(values_path)
    for about, limit, unit, status in _read_table(table_path):
        if about not in by_about:
            raise CrossingsError(f"{table_path}: the row {about!r} is in no [[spec]] of the configuration")
        name = by_about[about]
        row = Row(name, about, limit, unit, status, values.pop(name, []),
                  held_at=spec_rows[name].get("corners", []))
        if status.startswith("not measured"):
            if row.values:
                raise CrossingsError(f"{values_path}: {name} has values but the table says not measured")
            row.reason = _row_reason(log, name, log_path)
            _partial_values(row, spec_rows[name].get("figure", ""), _points(log, bench, crossing), crossing)
        elif not row.values:
            raise CrossingsError(f"{values_path}: no value of {name}, which the table gives as {status}")
        run.rows.append(row)
    if values:
        raise CrossingsError(f"{values_path}: rows {', '.join(sorted(values))} are not in {table_path.name}")
    if run.exit_code != 0 and not run.failed and not run.missed:
        run.reason = _last_line(log, log_path)
    return run


def _read_table(path):
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or set(_cells(lines[1])) != {"---"}:
        raise CrossingsError(f"{path}: not a signoff spec table (header {' | '.join(TABLE_HEADER)})")
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise CrossingsError(f"{path}, line {number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        about, limit, _, unit, _, _, _, status = cells
        if not status.removesuffix(" (stretch)").removesuffix(" on the schematic") in STATUSES:
            raise CrossingsError(f"{path}, line {number}: unknown status {status!r}")
        yield about.replace(r"\|", "|"), limit, unit, status


def _cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def _read_values(path):
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: not a signoff values table (header {','.join(VALUES_HEADER)})")
    values = {}
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(VALUES_HEADER):
            raise CrossingsError(f"{path}, line {number}: {len(cells)} fields, not {len(VALUES_HEADER)}")
        try:
            value = float(cells[2])
        except ValueError:
            raise CrossingsError(f"{path}, line {number}: not a number: {cells[2]!r}") from None
        values.setdefault(cells[0], []).append((value, cells[1]))
    return values


def _row_reason(log, name, path):
    match = re.search(rf"(?m)^row {re.escape(name)}, not measured: (.+)$", log)
    if not match:
        raise CrossingsError(f"{path}: the table says {name} was not measured, but the log gives no reason")
    return _short_paths(match[1])


def _points(log, bench, crossing):
    """Each point that signoff printed for this run, as (conditions, figures or None when it failed)."""
    found = []
    for match in re.finditer(rf"(?m)^{re.escape(bench)} {re.escape(crossing)}(?: ([^:]*))?: (.*)$", log):
        condition, text = match[1] or "", match[2].strip()
        if FIGURES.fullmatch(text):
            found.append((condition, dict(pair.split("=", 1) for pair in text.split(", "))))
        else:
            found.append((condition, None))
    return found


def _partial_values(row, figure, points, crossing):
    # signoff gives a row no value when any of its points failed, so the points that ran are read from its log
    quantity = figure.rpartition(".")[2]
    for condition, figures in points:
        if figures is None:
            row.failed_at.append(condition)
        elif quantity in figures:
            try:
                row.values.append((float(figures[quantity]), f"{crossing} {condition}".strip()))
            except ValueError:
                raise CrossingsError(f"{row.name}: not a number in the log: {quantity}={figures[quantity]}") from None


def _last_line(log, path):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    if not lines:
        raise CrossingsError(f"{path}: empty, so the failed run gives no reason")
    return _short_paths(lines[-1])


def _short_paths(text):
    return text.replace(f"{ROOT}/", "")


def read_runs(config=CONFIG, build=BUILD, root=ROOT):
    corners, spec_rows = load_config(config, root)
    return corners, [read_run(folder_of(build, bench, corner["name"]), bench, corner["name"], spec_rows)
                     for corner in corners for bench in BLOCKS]


def tree_state(root=ROOT):
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if done.returncode:
            raise CrossingsError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    return f"{commit} with local changes" if git("status", "--porcelain").strip() else commit


def render(corners, runs, tree, seconds=None):
    lines = [
        ".. generated by rigor_vref.crossings (python3 -m rigor_vref.crossings) from the runs of make crossings;",
        "   edits are lost when it runs again",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners pair each process with its own extremes: ss with -40 C,",
        "2.7 V and high resistors and capacitors, ff with 125 C, 5.5 V and low ones.",
        "The ranges of the specification allow every mixture of these. The crossings",
        "are the mixtures that can stop a block where no locked corner looks. A slow",
        "part that is cold at 5.5 V is the hardest case for the level shifters, whose",
        "input NMOS must overpower the cross-coupled PMOS with dvdd at 1.62 V. A fast",
        "part that is hot at 2.7 V has the least headroom. Slow transistors with low",
        "resistors, and fast transistors with high resistors, set bias currents",
        "against device strength in the opposite sense to the locked corners. A slow",
        "part at 125 C and 2.7 V has the weakest pass device, which sets dropout.",
        "",
        "Each block's shortest bench runs once at every crossing, with mismatch off and",
        "outside CI, through ``make crossings``. The loop and wake rows sweep vdda",
        "themselves, so at ss_cold_5v5 and ff_hot_2v7 those two benches repeat the",
        "runs of the locked corners ss_cold and ff_hot. The dropout row sets its own",
        "temperatures (-40 and 125 C) at every corner, and sweeps vdda down from the",
        "crossing's supply. The macro's operating points come from Newton with the",
        "fitted nodesets, and the fit covers each process only with its own resistor",
        "corner. A crossing outside the fit can fail Newton, and such a run is",
        "recorded below as failed, never as a pass.",
        "",
        "At 125 C and 2.7 V, code 63 asks for a vpre of about 2.70 V, more than the",
        "pass device can give, so the pre-regulator is in dropout there (vpre about",
        "2.69 V, its gate near 0.12 V, vok low). The dc bench reads that code's",
        "filter drop in this state at ff_hot_2v7 and ss_hot_2v7. The nodeset walks",
        "reach it by Newton in steps of 15 C or less at code 63, and the fit",
        "carries it in terms of its own.",
        "",
        "A crossing judges every row of the bench at that corner, including rows that",
        "sign-off holds at fewer corners. Such rows are marked with the corners that",
        "sign-off uses, and a miss there shows how far the figure moves rather than a",
        "broken block. When one point of a row fails, signoff gives the row no value.",
        "The figures of its other points are then taken from the run's log and shown",
        "beside the failed point.",
        "",
        "Corners",
        "-------",
        "",
    ]
    lines += _list_table(["Crossing", "Process", "vdda (V)", "Temperature (C)", "Resistors and capacitors", "dvdd (V)"], [
        [corner["name"], corner.get("process", "tt"), f"{corner['vdd']:g}", f"{corner['temp']:g}",
         corner.get("res", "typical"), f"{corner.get('params', {}).get('dvdd', '')}"] for corner in corners])
    lines += ["Benches", "-------", ""]
    lines += _list_table(["Bench", "Block"], [[bench, block] for bench, block in BLOCKS.items()])

    finished = max(run.finished for run in runs)
    lines += ["Results", "-------", "",
              f"Run of commit {tree}, {finished:%Y-%m-%d}."
              + (f" The whole of ``make crossings`` took {seconds:.0f} s with two runs at a time." if seconds else ""),
              ""]
    table = []
    for run in runs:
        if run.reason:
            table.append([run.crossing, run.bench, "every row", "", "none", "", "failed (see below)"])
        for row in run.rows:
            status = "failed (see below)" if row.status.startswith("not measured") else row.status
            if row.held_at and run.crossing not in row.held_at:
                status += f", sign-off holds it at {', '.join(row.held_at)} only"
            table.append([run.crossing, run.bench, row.name, row.limit, _values(row, run.crossing) or "none", row.unit, status])
    lines += _list_table(["Crossing", "Bench", "Row", "Limit", "Values", "Unit", "Status"], table, [10, 7, 11, 14, 36, 5, 17])

    failures = []
    for run in runs:
        if run.reason:
            failures.append([run.crossing, run.bench, "every row", run.reason])
        reasons = {}
        for row in run.rows:
            if row.reason:
                reasons.setdefault(row.reason, []).append(row.name)
        failures += [[run.crossing, run.bench, ", ".join(names), reason] for reason, names in reasons.items()]
    lines += ["Failed runs", "-----------", ""]
    if failures:
        lines += _list_table(["Crossing", "Bench", "Rows", "Reason"], failures, [12, 8, 12, 68])
    else:
        lines += ["Every run gave a value for every row.", ""]

    lines += ["Run times", "---------", "",
              "Wall time of each ``signoff sim`` run, in seconds, on one core each.", ""]
    benches = list(dict.fromkeys(run.bench for run in runs))
    seconds_of = {(run.crossing, run.bench): run.seconds for run in runs}
    lines += _list_table(["Crossing", *benches], [
        [corner["name"], *(f"{seconds_of[corner['name'], bench]:.1f}" for bench in benches)] for corner in corners])
    return "\n".join(lines).rstrip() + "\n"


def _values(row, crossing):
    shown = []
    for value, where in dict.fromkeys((f"{value:.5g}", where) for value, where in row.values):
        condition = where.removeprefix(crossing).strip()
        shown.append(f"{value} ({condition})" if condition else value)
    shown += [f"failed ({condition})" if condition else "failed" for condition in row.failed_at]
    return ", ".join(shown)


def _list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return lines + [""]


def summary(runs):
    lines = []
    for run in runs:
        if run.failed:
            lines.append(f"failed: {run.bench} at {run.crossing}")
        if run.missed:
            lines.append(f"missed: {run.bench} at {run.crossing} ({', '.join(run.missed)})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rigor_vref.crossings")
    parser.add_argument("action", nargs="?", choices=["write", "runs"], default="write",
                        help="write the record (default), or list the runs as BENCH CROSSING")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--seconds", type=float, help="wall time of the whole target")
    args = parser.parse_args(argv)
    try:
        if args.action == "runs":
            corners, _ = load_config(args.config)
            for corner in corners:
                for bench in BLOCKS:
                    print(bench, corner["name"])
            return 0
        corners, runs = read_runs(args.config, args.build)
        args.doc.write_text(render(corners, runs, tree_state(), args.seconds))
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    lines = summary(runs)
    print("\n".join(lines) if lines else "every run met every row")
    print(f"wrote {_short_paths(str(args.doc.resolve()))}")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
