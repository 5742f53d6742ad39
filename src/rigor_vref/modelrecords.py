"""Records too long for CI, made on the Verilog-A model with the parameters of a model bench run.

usage:
    python3 -m rigor_vref.modelrecords yield RUN_FOLDER OUT.rst LABEL [PARTS]
    python3 -m rigor_vref.modelrecords psrr RUN_FOLDER OUT.rst LABEL

RUN_FOLDER is the model bench's run folder (it holds model_params.json, the parameters
that the bench fitted and the covariance of its mismatch samples); LABEL names the run
in the record. Each record is
written as a generated reStructuredText page; a failure is written into the record too,
and the command then exits non-zero. The page is written only once the record is whole.
"""

import json
import math
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import modelbench, modelfit
from .modelbench import (TRIM_SUPPLY, WORKERS, YIELD_LIMIT_MV, code_tables, draw_parts, model_psrr,
                         rejection_at)
from .spice import ROOT, SpiceError
from .trim import CODES, TARGET_V, TrimReject

YIELD_SEED = 20261223
YIELD_SUPPLIES = [TRIM_SUPPLY, 2.7, 5.5]
CHUNK = 2000
RECORD_SUPPLIES = [2.7, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5]
RECORD_TEMPS = [-40.0, -10.0, 27.0, 70.0, 125.0]
RECORD_TONES = [(100.0, "psrr_100hz"), (1e6, "psrr_1mhz")]


class RecordError(Exception):
    """A record that cannot be made from its input."""


def read_params(folder):
    path = Path(folder) / "model_params.json"
    try:
        data = json.loads(path.read_text())
        params, draw = data["params"], data["draw"]
        keys, matrix = list(draw["keys"]), np.asarray(draw["covariance"], dtype=float)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: no model parameters ({type(error).__name__}: {error})") from None
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{path}: parameter {name} is not a finite number")
    if matrix.shape != (len(keys), len(keys)) or not np.all(np.isfinite(matrix)) or not keys:
        raise RecordError(f"{path}: the covariance is not a finite {len(keys)} x {len(keys)} matrix")
    return params, {"keys": keys, "covariance": matrix.tolist()}


def limits(names):
    """The specification's minimum of each named row."""
    rows = tomllib.loads((ROOT / "signoff" / "vref.limits.toml").read_text()).get("spec", [])
    found = {row["name"]: row["min"] for row in rows if row.get("name") in names and "min" in row}
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"the specification has no minimum for {', '.join(missing)}")
    return found


def grade(tables, limit_mv=YIELD_LIMIT_MV):
    """Each part's trimmed code and its error at every supply; None for a part that the trim refuses."""
    result = []
    for index in range(tables[TRIM_SUPPLY].shape[0]):
        try:
            code = modelbench.trimmed(tables[TRIM_SUPPLY][index])
        except TrimReject:
            result.append(None)
            continue
        errors = {supply: (table[index][code] - TARGET_V) * 1e3 for supply, table in tables.items()}
        result.append((code, errors))
    return result


def yield_summary(graded, limit_mv=YIELD_LIMIT_MV):
    count = len(graded)
    if count == 0:
        raise RecordError("no parts were graded")
    kept = [part for part in graded if part is not None]
    worst = [max(abs(error) for error in errors.values()) for _, errors in kept]
    good = sum(1 for value in worst if value <= limit_mv)
    codes = [code for code, _ in kept]
    return {"parts": count, "refused": count - len(kept), "good": good, "yield_pct": 100.0 * good / count,
            "lcb_pct": 100.0 * modelfit.yield_lower_bound(good, count),
            "worst_mv": max(worst) if worst else float("nan"),
            "p99_mv": float(np.percentile(worst, 99)) if worst else float("nan"),
            "code_low": min(codes) if codes else -1, "code_high": max(codes) if codes else -1,
            "at_rail": sum(1 for code in codes if code in (0, CODES - 1))}


def yield_record(folder, parts):
    params, draw = read_params(folder)
    drawn = draw_parts(params, draw, parts, YIELD_SEED)
    graded = []
    with tempfile.TemporaryDirectory(prefix="yield_") as scratch, ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(code_tables, Path(scratch), drawn[start:start + CHUNK], YIELD_SUPPLIES, 1.8,
                            f"chunk{start}") for start in range(0, parts, CHUNK)]
        for job in jobs:
            graded += grade(job.result())
    return yield_summary(graded)


def psrr_record(folder):
    params, _ = read_params(folder)
    points = [(supply, temp) for supply in RECORD_SUPPLIES for temp in RECORD_TEMPS]
    with tempfile.TemporaryDirectory(prefix="psrr_") as scratch:
        data = model_psrr(Path(scratch), params, 1.8, points=points, tag="record")
    table = {}
    for point, record in data.items():
        frequency = record["frequency"].real
        table[point] = {name: rejection_at(frequency, record["v(vref)"], tone) for tone, name in RECORD_TONES}
    return table


def write_page(path, title, lines):
    """Write the page whole, through a temporary file beside it, so a failure leaves the old one."""
    path = Path(path)
    text = "\n".join([title, "=" * len(title), ""] + lines + [""])
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def header(kind, folder, label):
    return [f".. generated by `python3 -m rigor_vref.modelrecords {kind}` (`make {kind}-record`); rerun to renew",
            "", f"Made on the Verilog-A model with the parameters that the model bench fitted in {label}"
            f" (run folder {folder}).", ""]


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 4 or argv[0] not in ("yield", "psrr"):
        print(__doc__, file=sys.stderr)
        return 2
    kind, folder, out, label = argv[:4]
    try:
        if kind == "yield":
            parts = int(argv[4]) if len(argv) > 4 else 20000
            if parts < 1:
                raise RecordError(f"{parts} parts")
            summary = yield_record(folder, parts)
            met = summary["yield_pct"] >= limits(["trim_yield"])["trim_yield"]
            lines = header(kind, folder, label) + [
                f"{summary['parts']} model parts, drawn with seed {YIELD_SEED} from a multivariate normal with the"
                " covariance of the bench's mismatch samples, each trimmed by the production trim at"
                f" {TRIM_SUPPLY:g} V and 27 C, then read at {', '.join(f'{s:g}' for s in YIELD_SUPPLIES)} V.", "",
                f"- within {YIELD_LIMIT_MV:g} mV at every supply: {summary['good']} parts,"
                f" {summary['yield_pct']:.3f} % ({'meets' if met else 'misses'} the trim_yield row);"
                f" one-sided 95 % Clopper-Pearson lower bound {summary['lcb_pct']:.3f} %, on the count of model"
                " parts alone",
                f"- refused by the production trim: {summary['refused']}",
                f"- worst error of a trimmed part: {summary['worst_mv']:.3f} mV; 99th percentile"
                f" {summary['p99_mv']:.3f} mV",
                f"- codes used: {summary['code_low']} to {summary['code_high']};"
                f" parts trimmed at code 0 or 63: {summary['at_rail']}"]
            write_page(out, "Trim yield over many parts, from the model", lines)
            print(f"trim_yield_pct = {summary['yield_pct']:.3f} over {summary['parts']} parts")
            return 0 if met else 1
        table = psrr_record(folder)
        bars = limits([name for _, name in RECORD_TONES])
        lines = header(kind, folder, label) + [
            "The model's rejection floors are fitted at 5 V and 2.7 V (27 C) and at -40, 27 and 125 C (5 V),"
            " and follow a log-linear law in supply and a log-quadratic law in temperature between those"
            " points; its corners are fitted at 5 V and 27 C. The model is fitted at the typical process"
            " only, so the slow and fast corners of the psrr rows are not in this record. Rejection in dB,"
            " vref over the supply, with the macro's 5 pF load.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - supply (V)", "     - temperature (C)"] + [f"     - {name} (dB)" for _, name in RECORD_TONES]
        misses = []
        for (supply, temp), values in sorted(table.items()):
            lines += [f"   * - {supply:g}", f"     - {temp:g}"] + [
                f"     - {values[name]:.1f}" for _, name in RECORD_TONES]
            misses += [f"{name} {values[name]:.1f} dB at {supply:g} V, {temp:g} C" for _, name in RECORD_TONES
                       if values[name] < bars[name]]
        worst = {name: min(values[name] for values in table.values()) for _, name in RECORD_TONES}
        lines += ["", "Worst over the grid: " + "; ".join(
            f"{name} {worst[name]:.1f} dB against at least {bars[name]:g} dB" for _, name in RECORD_TONES) + ".",
            "", "Points below a row's limit: " + ("; ".join(misses) if misses else "none") + "."]
        write_page(out, "Supply rejection over supply and temperature, from the model", lines)
        print("; ".join(f"{name} worst {worst[name]:.1f} dB" for _, name in RECORD_TONES))
        return 1 if misses else 0
    except (RecordError, SpiceError, modelfit.FitError, OSError, ValueError, KeyError) as error:
        print(f"model record: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
