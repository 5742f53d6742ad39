"""Trim bench: the production trim on the transistors, then drift at the chosen code.

Run by signoff as a command bench. The code table is read in one ngspice
session at 27 C and 5.0 V, the production trim picks a code from the reads a
tester would make, and a second session with the same netlist and mismatch
reads vref and vpre at the corner's supply and 27 C and sweeps temperature.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError, box_drift_ppm, read_wrdata
from .trim import CODES, MID_CODE, TARGET_V, TableTester, TrimError, TrimReject, trim, write_table

ROOT = Path(__file__).resolve().parents[2]
TRIM_TEMP = 27.0
TRIM_SUPPLY = 5.0
# a read of the same code in the two sessions must agree to this, or the mismatch differs
SAME_SAMPLE_V = 2e-6


class BenchError(Exception):
    """A simulation that failed or printed something unexpected."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def retarget_header(text, temp, supply):
    """The corner's header with its temperature and supply replaced."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd=\S+\s*$", f".param vdd={supply:g}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("header must hold exactly one .temp line and one .param vdd line")
    return text


def code_alters(code, level):
    lines = []
    for bit in range(6):
        value = level if (code >> bit) & 1 else 0.0
        lines.append(f"alter vtrim{bit} dc = {value:g}")
    return "\n".join(lines)


CIRCUIT = """
.include {root}/spice/vref_top.spice
.include {root}/benches/harness.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
vsup vsrc 0 {{vdd}}
vpd pd_src 0 0
.options reltol=1e-6
"""


def deck(header, netlist, control):
    return "\n".join([
        "rigor-vref trim bench",
        header,
        f".include {netlist}",
        CIRCUIT.format(root=ROOT),
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(path, log):
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path.name} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"ngspice reported an error on {path.name}: {line.strip()}, see {log}")
    return result.stdout


def parse_reads(text, names):
    """Lines 'tag name = value'; returns {name: value} and insists on every name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*read\s+(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed read: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no read for {', '.join(missing[:5])}")
    return found


def code_table(folder, header, netlist, level):
    lines = []
    for code in range(CODES):
        lines.append(code_alters(code, level))
        lines.append("op")
        lines.append("let vr = v(vref)")
        lines.append(f'echo "read code{code} = $&vr"')
    path = folder / "table.sp"
    path.write_text(deck(retarget_header(header, TRIM_TEMP, TRIM_SUPPLY), netlist, "\n".join(lines)))
    reads = parse_reads(run_ngspice(path, folder / "table.log"), [f"code{code}" for code in range(CODES)])
    return {code: reads[f"code{code}"] for code in range(CODES)}


def verify(folder, header, netlist, level, code, supply):
    control = "\n".join([
        code_alters(code, level),
        "op",
        "let vr = v(vref)",
        'echo "read trim_read = $&vr"',
        f"alter vsup dc = {supply:g}",
        "op",
        "let vr = v(vref)",
        "let vp = v(xdut.vpre)",
        'echo "read vref = $&vr"',
        'echo "read vpre = $&vp"',
        "set wr_singlescale",
        "set wr_vecnames",
        "dc temp -40 125 5",
        "wrdata drift.txt v(vref)",
    ])
    path = folder / "verify.sp"
    path.write_text(deck(retarget_header(header, TRIM_TEMP, TRIM_SUPPLY), netlist, control))
    reads = parse_reads(run_ngspice(path, folder / "verify.log"), ["trim_read", "vref", "vpre"])
    sweep = read_wrdata(folder / "drift.txt")
    return reads, sweep


def steps_mv(table):
    return [(table[code + 1] - table[code]) * 1e3 for code in range(CODES - 1)]


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        supply = float(environment("SIGNOFF_VDD"))
        level = float(environment("SIGNOFF_DVDD"))

        table = code_table(folder, header, netlist, level)
        write_table(folder / "code_table.csv", table)
        result = trim(TableTester(table), target=TARGET_V)
        reads, sweep = verify(folder, header, netlist, level, result.code, supply)
        if abs(reads["trim_read"] - table[result.code]) > SAME_SAMPLE_V:
            raise BenchError("the verify session reads another vref at the trim point:"
                             f" {reads['trim_read']:.6f} V against {table[result.code]:.6f} V")
        drift = box_drift_ppm(sweep["v-sweep"] if "v-sweep" in sweep else sweep["temp-sweep"],
                              sweep["v(vref)"], nominal=reads["vref"])
    except (BenchError, MeasureError, TrimError, OSError, ValueError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 2
    except TrimReject as reject:
        print(f"trim bench: part rejected by the production trim: {reject}", file=sys.stderr)
        return 1

    steps = steps_mv(table)
    span = min(table[MID_CODE] - table[0], table[CODES - 1] - table[MID_CODE]) * 1e3
    if steps[0] < 0:
        # a falling ladder reaches the other way
        span = min(table[0] - table[MID_CODE], table[MID_CODE] - table[CODES - 1]) * 1e3
        steps = [-step for step in steps]
    print(f"code = {result.code}")
    print(f"err_before_mv = {abs(result.error_before_mv):.4f}")
    print(f"err_mv = {abs(reads['vref'] - TARGET_V) * 1e3:.4f}")
    print(f"err_trim_mv = {abs(result.error_mv):.4f}")
    print(f"drift_ppm = {drift:.3f}")
    print(f"span_mv = {span:.3f}")
    print(f"step_min_mv = {min(steps):.4f}")
    print(f"step_max_mv = {max(abs(step) for step in steps):.4f}")
    print(f"vpre_v = {reads['vpre']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
