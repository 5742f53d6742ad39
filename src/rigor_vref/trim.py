"""Production trim of the rigor-vref reference.

The tester reads vref at 27 C and 5.0 V. The trim reads the mid code and the
codes eight either side, takes the slope from those reads, predicts the code,
then steps one code at a time until the error changes sign. It keeps the
better of the last two codes, reads it again, and rejects the part if a step
between that code and its neighbours has the wrong sign or departs from the
measured slope by half of it or more.
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

CODES = 64
MID_CODE = 32
SLOPE_SPAN = 8
TARGET_V = 1.200


class TrimError(Exception):
    """A code table or a tester read that cannot be used."""


class TrimReject(Exception):
    """The part cannot be trimmed, and is rejected."""


class TableTester:
    """A tester whose reads come from a table of vref against code."""

    def __init__(self, table):
        codes = sorted(table)
        if codes != list(range(CODES)):
            missing = sorted(set(range(CODES)) - set(codes))
            extra = sorted(set(codes) - set(range(CODES)))
            raise TrimError(f"code table needs codes 0 to {CODES - 1} once each"
                            f" (missing {missing}, outside {extra})")
        self.table = dict(table)
        self.reads = []

    @classmethod
    def from_csv(cls, path):
        return cls(read_table(path))

    def read(self, code):
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise TrimError(f"code {code!r} does not exist (0 to {CODES - 1})")
        value = self.table[code]
        self.reads.append((code, value))
        return value


def read_table(path):
    """Read a code table: a CSV file with columns code and vref_v."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"{path}: cannot read the code table ({error.strerror})") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or [cell.strip() for cell in rows[0]] != ["code", "vref_v"]:
        raise TrimError(f"{path}: first line must be the header 'code,vref_v'")

    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row or all(not cell.strip() for cell in row):
            continue
        if len(row) != 2:
            raise TrimError(f"{path}:{number}: expected 'code,vref_v', found {','.join(row)!r}")
        try:
            code = int(row[0])
            value = float(row[1])
        except ValueError:
            raise TrimError(f"{path}:{number}: not a code and a voltage: {','.join(row)!r}") from None
        if not math.isfinite(value) or not 0.0 < value < 5.0:
            raise TrimError(f"{path}:{number}: vref {row[1].strip()} V is not a reading of this part")
        if not 0 <= code < CODES:
            raise TrimError(f"{path}:{number}: code {code} does not exist (0 to {CODES - 1})")
        if code in table:
            raise TrimError(f"{path}:{number}: code {code} appears twice")
        table[code] = value
    if len(table) != CODES:
        missing = sorted(set(range(CODES)) - set(table))
        raise TrimError(f"{path}: codes {missing} are missing")
    return table


def write_table(path, table):
    """Write a code table in the form read_table reads."""
    lines = ["code,vref_v"] + [f"{code},{table[code]:.9f}" for code in sorted(table)]
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class TrimResult:
    code: int
    vref_v: float
    error_before_mv: float
    error_mv: float
    slope_mv: float
    reads: list = field(default_factory=list)


def _sign(value):
    return (value > 0) - (value < 0)


def trim(tester, target=TARGET_V):
    """Trim one part through its tester; returns a TrimResult or raises TrimReject."""
    low, high = MID_CODE - SLOPE_SPAN, MID_CODE + SLOPE_SPAN
    mid_value = tester.read(MID_CODE)
    slope = (tester.read(high) - tester.read(low)) / (high - low)
    if slope == 0:
        raise TrimReject(f"vref does not move between codes {low} and {high}")
    error_before = mid_value - target

    code = min(max(round(MID_CODE - error_before / slope), 0), CODES - 1)
    error = tester.read(code) - target
    best_code, best_error = code, error
    for _ in range(CODES):
        if error == 0:
            break
        direction = -_sign(error) * _sign(slope)
        following = code + direction
        if not 0 <= following < CODES:
            raise TrimReject(f"target {target:.4f} V is outside the trim span"
                             f" (code {code} still reads {error * 1e3:+.2f} mV)")
        following_error = tester.read(following) - target
        if _sign(following_error) != _sign(error):
            if abs(following_error) < abs(error):
                best_code, best_error = following, following_error
            else:
                best_code, best_error = code, error
            break
        code, error = following, following_error
        best_code, best_error = code, error
    else:
        raise TrimReject("the error never changed sign")

    verified = tester.read(best_code)
    for neighbour in (best_code - 1, best_code + 1):
        if not 0 <= neighbour < CODES:
            continue
        step = (tester.read(neighbour) - verified) / (neighbour - best_code)
        if _sign(step) != _sign(slope):
            raise TrimReject(f"non-monotonic step between codes {best_code} and {neighbour}"
                             f" ({step * 1e3:+.3f} mV against a slope of {slope * 1e3:+.3f} mV)")
        if abs(step - slope) >= 0.5 * abs(slope):
            raise TrimReject(f"step between codes {best_code} and {neighbour} is {step * 1e3:+.3f} mV,"
                             f" against a measured slope of {slope * 1e3:+.3f} mV")

    return TrimResult(code=best_code, vref_v=verified, error_before_mv=error_before * 1e3,
                      error_mv=(verified - target) * 1e3, slope_mv=slope * 1e3,
                      reads=list(tester.reads))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vref-trim", description=__doc__.splitlines()[0])
    parser.add_argument("table", help="CSV code table (code,vref_v) as the tester reads it")
    parser.add_argument("--target", type=float, default=TARGET_V, help="target vref in V")
    args = parser.parse_args(argv)
    try:
        result = trim(TableTester.from_csv(args.table), target=args.target)
    except TrimError as error:
        print(f"vref-trim: error: {error}", file=sys.stderr)
        return 2
    except TrimReject as reject:
        print(f"vref-trim: reject: {reject}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"err_before_mv = {result.error_before_mv:.4f}")
    print(f"err_mv = {result.error_mv:.4f}")
    print(f"slope_mv = {result.slope_mv:.4f}")
    print(f"reads = {len(result.reads)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
