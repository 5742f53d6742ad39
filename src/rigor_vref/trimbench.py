"""Trim bench: the production trim on the transistors, then drift at the chosen code.

Run by signoff as a command bench. The tester's reads are operating points at
27 C and 5.0 V: every code at a nominal corner, only the codes the production
trim asks for in a mismatch sample. A last session with the same netlist and
mismatch reads vref and vpre at the corner's supply and 27 C and then vref over
a grid of temperatures.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, box_drift_ppm, kit_tc_shift_v
from .spice import (ROOT, SpiceError, check_physical, macro_voltages, read_raw, retarget_header,
                    run_ngspice)
from .trim import (CODES, MID_CODE, SLOPE_SPAN, TARGET_V, TableTester, TrimError, TrimReject,
                   trim, write_table)

TRIM_TEMP = 27.0
TRIM_SUPPLY = 5.0
VPRE_V = 2.5
# reads of the trim code in the two sessions must agree to this, or the mismatch differs
SAME_SAMPLE_V = 0.3e-3
# the box method's grid, with an interior extreme refined on a parabola
DRIFT_TEMPS = [-40.0 + 15.0 * step for step in range(12)]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set: run this bench through signoff")
    return value


CIRCUIT = """
.include {root}/spice/vref_top.spice
.include {root}/benches/harness.spice
.include {root}/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param supply={{vdd}}
vsup vsrc 0 {{supply}}
vpd pd_src 0 0
.options reltol=1e-6
"""

# newton only: a failed operating point stops ngspice with no figure
PREAMBLE = ["set strict_errorhandling", "optran 1 0 0 0 1u 0", "set filetype=ascii",
            "alterparam nodeset_temp = $temp"]


class Session:
    """One ngspice session of operating points; each is written out and checked for a false state."""

    def __init__(self):
        self.lines = []
        self.points = []

    def op(self, code=None, supply=None, temp=None, fresh=True):
        """One operating point; with fresh False the circuit is not parsed again, so the sources
        that an alter set and the mismatch draws stay, and code, supply and temp cannot change."""
        if not fresh:
            if (code, supply, temp) != (None, None, None):
                raise SpiceError("an operating point without a reset cannot change code, supply or temperature")
            self.points.append(None)
            self.lines += ["op", f"write op_{len(self.points)}.raw"]
            return
        if code is not None:
            self.lines.append(f"alterparam code = {code}")
        if supply is not None:
            self.lines += [f"alterparam supply = {supply:g}", f"alterparam nodeset_vdd = {supply:g}"]
        if temp is not None:
            self.lines.append(f"alterparam nodeset_temp = {temp:g}")
        self.lines.append("reset")
        if temp is not None:
            self.lines.append(f"option temp = {temp:g}")
        self.points.append(supply)
        self.lines += ["op", f"write op_{len(self.points)}.raw"]

    def read(self, name, expression, offset):
        # ngspice echoes six digits, so the read is printed in uV from an offset
        self.lines += [f"let dv = ({expression}-{offset:g})*1e6", f'echo "read {name} = $&dv"']

    def run(self, folder, header, netlist, tag, supply, names):
        circuit = "\n".join(["rigor-vref trim bench", header, f".include {netlist}", CIRCUIT.format(root=ROOT)])
        return self.run_deck(folder, circuit, tag, supply, names)

    def run_deck(self, folder, circuit, tag, supply, names):
        """Runs the session's points on a circuit given as a deck without its control block."""
        path = folder / f"{tag}.sp"
        path.write_text("\n".join([circuit, ".control"] + PREAMBLE + ["\n".join(self.lines), ".endc", ".end", ""]))
        output = run_ngspice(path, folder / f"{tag}.log")
        reads = parse_reads(output, names)
        current = supply
        for index, point_supply in enumerate(self.points, start=1):
            current = point_supply if point_supply is not None else current
            raw = path.parent / f"op_{index}.raw"
            voltages = macro_voltages(read_raw(raw))
            try:
                check_physical(voltages, current)
            except SpiceError as error:
                raise SpiceError(f"{tag} operating point {index}: {error}") from None
            raw.unlink()
        return reads


def parse_reads(text, names):
    """Lines 'read name = value'; returns {name: value} and insists on every name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*read\s+(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"unparsed read: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no read for {', '.join(missing[:5])}")
    return found


def value_of(reads, name, offset):
    return offset + reads[name] * 1e-6


def read_codes(folder, header, netlist, codes, tag):
    """vref at each code, one operating point each, at the trim conditions."""
    session = Session()
    for code in codes:
        session.op(code=code)
        session.read(f"code{code}", "v(vref)", TARGET_V)
    header = retarget_header(header, TRIM_TEMP, TRIM_SUPPLY)
    reads = session.run(folder, header, netlist, tag, TRIM_SUPPLY, [f"code{code}" for code in codes])
    return {code: value_of(reads, f"code{code}", TARGET_V) for code in codes}


class NgspiceTester(TableTester):
    """A tester that simulates a code the first time it is read, with its neighbours."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.table = {}
        self.reads = []
        self.sessions = 0

    def fetch(self, codes):
        wanted = sorted({code for code in codes if 0 <= code < CODES} - set(self.table))
        if wanted:
            self.sessions += 1
            self.table.update(read_codes(self.folder, self.header, self.netlist, wanted,
                                         f"reads{self.sessions}"))

    def read(self, code):
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise TrimError(f"code {code!r} does not exist (0 to {CODES - 1})")
        if code not in self.table:
            self.fetch([code - 1, code, code + 1])
        return super().read(code)


def verify(folder, header, netlist, code, supply):
    session = Session()
    session.op(code=code)
    session.read("trim_read", "v(vref)", TARGET_V)
    session.op(supply=supply)
    session.read("vref", "v(vref)", TARGET_V)
    session.read("vpre", "v(xdut.vpre)", VPRE_V)
    for index, temp in enumerate(DRIFT_TEMPS):
        session.op(temp=temp)
        session.read(f"temp{index}", "v(vref)", TARGET_V)
    names = ["trim_read", "vref", "vpre"] + [f"temp{index}" for index in range(len(DRIFT_TEMPS))]
    header = retarget_header(header, TRIM_TEMP, TRIM_SUPPLY)
    found = session.run(folder, header, netlist, "verify", TRIM_SUPPLY, names)
    reads = {name: value_of(found, name, VPRE_V if name == "vpre" else TARGET_V) for name in names}
    sweep = [reads[f"temp{index}"] for index in range(len(DRIFT_TEMPS))]
    return reads, sweep


def steps_mv(table):
    return [(table[code + 1] - table[code]) * 1e3 for code in range(CODES - 1)]


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        supply = float(environment("SIGNOFF_VDD"))
        # a mismatch sample is trimmed from the reads it needs; a nominal corner
        # reads every code, for the span and the steps
        sample = bool(os.environ.get("SIGNOFF_SEED"))

        if sample:
            tester = NgspiceTester(folder, header, netlist)
            tester.fetch([MID_CODE - SLOPE_SPAN, MID_CODE, MID_CODE + SLOPE_SPAN])
            table = None
        else:
            table = read_codes(folder, header, netlist, list(range(CODES)), "table")
            write_table(folder / "code_table.csv", table)
            tester = TableTester(table)
        result = trim(tester, target=TARGET_V)
        reads, sweep = verify(folder, header, netlist, result.code, supply)
        if abs(reads["trim_read"] - result.vref_v) > SAME_SAMPLE_V:
            raise SpiceError("the verify session reads another vref at the trim point:"
                             f" {reads['trim_read']:.6f} V against {result.vref_v:.6f} V")
        drift = box_drift_ppm(DRIFT_TEMPS, sweep, nominal=reads["vref"], refine=True)
        # an estimate: the same sweep with the kit's stated resistor coefficients put back
        kit_sweep = np.asarray(sweep) + kit_tc_shift_v(DRIFT_TEMPS)
        drift_kit = box_drift_ppm(DRIFT_TEMPS, kit_sweep, nominal=reads["vref"], refine=True)
        (folder / "drift.csv").write_text("temp_c,vref_v\n" + "".join(
            f"{temp:g},{value:.9f}\n" for temp, value in zip(DRIFT_TEMPS, sweep)))
    except (SpiceError, MeasureError, TrimError, OSError, ValueError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 2
    except TrimReject as reject:
        print(f"trim bench: part rejected by the production trim: {reject}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"err_before_mv = {abs(result.error_before_mv):.4f}")
    print(f"err_mv = {abs(reads['vref'] - TARGET_V) * 1e3:.4f}")
    print(f"err_trim_mv = {abs(result.error_mv):.4f}")
    print(f"drift_ppm = {drift:.3f}")
    print(f"drift_kit_tc_ppm = {drift_kit:.3f}")
    print(f"vpre_v = {reads['vpre']:.4f}")
    if table is not None:
        steps = steps_mv(table)
        span = min(table[MID_CODE] - table[0], table[CODES - 1] - table[MID_CODE]) * 1e3
        if steps[0] < 0:
            # a falling ladder reaches the other way
            span = min(table[0] - table[MID_CODE], table[MID_CODE] - table[CODES - 1]) * 1e3
            steps = [-step for step in steps]
        print(f"span_mv = {span:.3f}")
        print(f"step_min_mv = {min(steps):.4f}")
        print(f"step_max_mv = {max(abs(step) for step in steps):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
