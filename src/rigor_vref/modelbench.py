"""Model bench: block runs of the macro, the Verilog-A model's fit, and the model against the transistors.

Run by signoff as a command bench at the typical corner. Every fitted parameter of
model/vref.va comes from the runs below at the corner and in the same run:
the core and its ladder balanced without the amplifier at three codes and
seven temperatures, the ladder alone, resistor units, the whole macro over
temperature at three codes and at three supplies, a slow fall and rise of the
supply, the supply rejection of the psrr deck at four points of supply and
temperature, the wake, and thirty mismatch samples of the macro and the ladder
for the covariance that the trim yield draws from. The logic bench runs the
same fit for its card.
"""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import modelfit
from .measure import (XHIGH_PO_TC1, XHIGH_PO_TC2, XHIGH_PO_TNOM_C, MeasureError, box_drift_ppm,
                      read_wrdata)
from .modelfit import FitError
from .spice import ROOT, SpiceError, check_physical, macro_voltages, read_raw, retarget_header, run_ngspice
from .trim import CODES, MID_CODE, TARGET_V, TableTester, TrimError, TrimReject, trim
from .trimbench import Session, environment, value_of

OSDI = ROOT / "build" / "model" / "vref.osdi"
TNOM = 27.0
TRIM_SUPPLY = 5.0
# the ladder's switch junctions leak a few nA above 100 C, so the hot end is sampled closely
FIT_TEMPS = [-40.0, -10.0, 27.0, 70.0, 95.0, 110.0, 125.0]
# the offset and divider laws are fitted on a 15 C grid from -40 C, and the model is compared
# with the transistors between those points and at both ends of the range
FIT_GRID = [-40.0 + 15.0 * step for step in range(12)]
COMPARE_TEMPS = [-40.0] + [-32.5 + 15.0 * step for step in range(11)] + [125.0]
MACRO_TEMPS = sorted(set(FIT_GRID) | set(COMPARE_TEMPS))
MACRO_STEP = 7.5
PLOT_CODES = [0, MID_CODE, CODES - 1]
GATE_V = 2.5
PNP_RATIO = 8.0
# unit counts of the core's resistors in the schematic: R1 three units in parallel,
# R2A nine in series of three in parallel, R2B eight, R5 two in series
R1_UNITS, R2A_UNITS, R2B_UNITS = 1 / 3, 3.0, 8 / 3
R5_UNITS, R6_UNITS = 2.0, 16.0
MISMATCH_SAMPLES = 30
# ngspice runs at a time within the bench, each on one thread
WORKERS = 3
YIELD_PARTS = 2000
YIELD_SEED = 20261222
YIELD_LIMIT_MV = 3.0
WAKE_BAND_V = 1.2e-3
# the transistors' rejection at the trim supply and the low end at 27 C, and at both ends of
# the temperature range at the trim supply: the model's floors follow supply and temperature
PSRR_POINTS = [(TRIM_SUPPLY, TNOM), (2.7, TNOM), (TRIM_SUPPLY, -40.0), (TRIM_SUPPLY, 125.0)]
PSRR_SUPPLIES = [TRIM_SUPPLY, 2.7]
# the line law's supplies, and the slow supply record: a fall from the lowest rated supply
# to below the monitor, a hold, and a rise back, at a pace the loops follow
LINE_SUPPLIES = [2.7, TRIM_SUPPLY, 5.5]
RECORD_TOP = 2.7
RECORD_BOTTOM = 1.6
RECORD_RATE = 2e3
RECORD_HOLD = 20e-6
RECORD_TAIL = 100e-6
RECORD_STEP = 200e-9
KNEE_KNOTS = 8
# the knee's knots reach this far above the supply at which vok falls
KNEE_REACH = 0.1
# the knee is fitted above the collapse by this much, clear of its edge
KNEE_MARGIN_V = 0.02

# the core and its ladder at mid code with vtop forced, the ladder alone, and resistor units;
# the trim level shifters invert, so a switch gate is high for a code bit at 0
BLOCKS = """
xcore vtop na nb trh vcore_ref vhalf 0 vref_core
xtrim trh nb s0 s1 s2 s3 s4 s5 von 0 vref_trim
vtop vtop 0 1.2
von von 0 {gate}
vs0 s0 0 {gate}
vs1 s1 0 {gate}
vs2 s2 0 {gate}
vs3 s3 0 {gate}
vs4 s4 0 {gate}
vs5 s5 0 0

xladder ltrh lnb l0 l1 l2 l3 l4 l5 von 0 vref_trim
vlnb lnb 0 0.73
iladder 0 ltrh 5u
vcode code 0 0
bl0 l0 0 v = {gate} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bl1 l1 0 v = {gate} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bl2 l2 0 v = {gate} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bl3 l3 0 v = {gate} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bl4 l4 0 v = {gate} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bl5 l5 0 v = {gate} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
.nodeset v(ltrh)=0.78

xunit unit 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=18.5
iunit 0 unit 10u
xlong long 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=183
ilong 0 long 1u
.options reltol=1e-7 vntol=1e-10
"""


def header_for(header, temp, supply):
    return retarget_header(header, temp, supply)


# the core's balance at mid code and at both ends of the trim, from a sweep of vtop in 10 mV
# steps about each, read on parabolas
# each range holds its balance over -40 to 125 C with some 60 mV to spare either way, so a
# slip of the design (a wrong pair ratio) still balances inside it
BLOCK_CODES = {MID_CODE: (1.10, 1.32), 0: (1.02, 1.26), CODES - 1: (1.18, 1.40)}
# macro code 0 and each single bit; the ladder's gates carry the complement of the code
LADDER_CODES = [0] + [1 << bit for bit in range(6)]


def block_deck(header, netlist, temps):
    lines = ["rigor-vref model bench, block runs", header, f".include {netlist}",
             BLOCKS.format(gate=GATE_V), ".control", "set strict_errorhandling", "optran 1 0 0 0 1u 0",
             "set wr_singlescale", "set wr_vecnames"]
    for index, temp in enumerate(temps):
        lines.append(f"option temp = {temp:g}")
        for code, (low, high) in BLOCK_CODES.items():
            lines += [f"alter vs{bit} dc = {0 if code >> bit & 1 else GATE_V}" for bit in range(6)]
            lines += [f"dc vtop {low:g} {high:g} 10m",
                      f"wrdata core_{index}_{code}.txt v(na) v(nb) v(xcore.ne2) v(trh) v(unit) v(long)"]
        # every code at tnom for the ladder's law, code 0 and the six bits elsewhere
        if temp == TNOM:
            lines += ["dc vcode 0 63 1", f"wrdata ladder_{index}.txt v(ltrh) v(lnb)"]
        else:
            for code in LADDER_CODES:
                pattern = CODES - 1 - code
                # two points a quarter code apart, both of which round to the pattern
                lines += [f"dc vcode {pattern - 0.25:g} {pattern:g} 0.25",
                          f"wrdata ladder_{index}_{code}.txt v(ltrh) v(lnb)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def core_balance(path):
    """The core block's nodes where na meets nb, with its currents from the resistor units."""
    data = read_wrdata(path)
    vtop, (veb1, low, emitter2, top_of_ladder) = modelfit.balance_curved(
        data["v-sweep"].real, data["v(na)"].real, data["v(nb)"].real,
        [data[name].real for name in ("v(na)", "v(nb)", "v(xcore.ne2)", "v(trh)")])
    unit = data["v(unit)"].real[0] / 10e-6
    current2 = (low - emitter2) / (R1_UNITS * unit)
    current1 = (vtop - veb1) / (R2A_UNITS * unit)
    # R2B's current enters the ladder; what the ladder leaks to the substrate never reaches Q2
    upper = (vtop - top_of_ladder) / (R2B_UNITS * unit)
    return {"vtop": vtop, "veb1": veb1, "dveb": low - emitter2, "i1": current1, "i2": current2,
            "unit": unit, "long": data["v(long)"].real[0] / 1e-6, "leak": upper - current2,
            "rtrim": (top_of_ladder - low) / upper}


def run_blocks(folder, header, netlist):
    path = folder / "blocks.sp"
    path.write_text(block_deck(header_for(header, TNOM, TRIM_SUPPLY), netlist, FIT_TEMPS))
    run_ngspice(path, folder / "blocks.log")
    rows = []
    for index, temp in enumerate(FIT_TEMPS):
        row = core_balance(folder / f"core_{index}_{MID_CODE}.txt")
        row["temp"] = temp
        row["codes"] = {code: core_balance(folder / f"core_{index}_{code}.txt") for code in BLOCK_CODES}
        # the sweep runs over the gate pattern, the complement of the code
        if temp == TNOM:
            ladder = read_wrdata(folder / f"ladder_{index}.txt")
            resistance = (ladder["v(ltrh)"].real - ladder["v(lnb)"].real) / 5e-6
            if resistance.size != CODES:
                raise SpiceError(f"ladder block solved {resistance.size} of {CODES} codes at {temp:g} C")
            row["ladder"] = {code: float(resistance[CODES - 1 - code]) for code in range(CODES)}
        else:
            row["ladder"] = {}
            for code in LADDER_CODES:
                ladder = read_wrdata(folder / f"ladder_{index}_{code}.txt")
                resistance = (ladder["v(ltrh)"].real - ladder["v(lnb)"].real) / 5e-6
                if resistance.size != 2 or abs(resistance[1] - resistance[0]) > 1e-6 * abs(resistance[1]):
                    raise SpiceError(f"ladder block at code {code}, {temp:g} C: {resistance} is not one code")
                row["ladder"][code] = float(resistance[1])
        rows.append(row)
    return rows


MACRO_NODES = [("vref", "v(vref)", TARGET_V), ("vos", "v(xdut.xmacro.na)-v(xdut.xmacro.nb)", 0.0),
               ("vtop", "v(xdut.vtop)", TARGET_V)]


def run_macro(folder, header, netlist, supply, code):
    """vref, the offset and vtop of the macro at one code over the temperature grid: {temp: {name: V}}."""
    session = Session()
    reads = []
    for index, temp in enumerate(MACRO_TEMPS):
        session.op(code=code if index == 0 else None, temp=temp)
        for name, expression, offset in MACRO_NODES:
            session.read(f"t{index}{name}", expression, offset)
            reads.append((f"t{index}{name}", offset))
    found = session.run(folder, header_for(header, TNOM, supply), netlist, f"macro{code}", supply,
                        [name for name, _ in reads])
    return {temp: {name: value_of(found, f"t{index}{name}", offset) for name, _, offset in MACRO_NODES}
            for index, temp in enumerate(MACRO_TEMPS)}


PSRR = """
.include {root}/spice/vref_top.spice
.include {root}/benches/harness.spice
.include {root}/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
.param supply={{vdd}}
vsup vsrc 0 dc {{supply}} ac 1
vpd pd_src 0 0
.options reltol=1e-5
"""


def run_psrr(folder, header, netlist):
    lines = ["rigor-vref model bench, supply rejection", header_for(header, TNOM, TRIM_SUPPLY),
             f".include {netlist}", PSRR.format(root=ROOT), ".control", "set strict_errorhandling",
             "optran 1 0 0 0 1u 0", "set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
             "alterparam nodeset_temp = $temp"]
    for index, (supply, temp) in enumerate(PSRR_POINTS):
        lines += [f"alterparam supply = {supply:g}", f"alterparam nodeset_vdd = {supply:g}",
                  f"alterparam nodeset_temp = {temp:g}", "reset", f"option temp = {temp:g}", "op",
                  f"write psrr_op_{index}.raw", "ac dec 20 10 100meg",
                  f"wrdata psrr_{index}.txt v(vsrc) v(vdda) v(xdut.vpre) v(xdut.xmacro.vcore)"
                  " v(xdut.vtop) v(vref)"]
    lines += [".endc", ".end", ""]
    path = folder / "psrr.sp"
    path.write_text("\n".join(lines))
    run_ngspice(path, folder / "psrr.log")
    result = {}
    for index, point in enumerate(PSRR_POINTS):
        try:
            check_physical(macro_voltages(read_raw(folder / f"psrr_op_{index}.raw")), point[0])
        except SpiceError as error:
            raise SpiceError(f"supply rejection at {point[0]:g} V, {point[1]:g} C: {error}") from None
        result[point] = read_wrdata(folder / f"psrr_{index}.txt")
    return result


def run_wake(folder, header, netlist, supply):
    body = (ROOT / "benches" / "wake.sp").read_text().splitlines()
    if not body or body[-1].strip().lower() != ".end":
        raise SpiceError("benches/wake.sp does not end in .end")
    text = "\n".join(body[1:-1]).replace("$ROOT", str(ROOT))
    path = folder / "wake.sp"
    path.write_text("\n".join(["rigor-vref model bench, wake", header_for(header, TNOM, supply),
                               f".include {netlist}", text, ".end", ""]))
    run_ngspice(path, folder / "wake.log")
    release = re.search(r"release\s*=\s*(\S+)", (folder / "release.txt").read_text())
    if not release:
        raise SpiceError("the wake deck wrote no release time")
    return read_wrdata(folder / "wake.txt"), float(release.group(1))


def record_points():
    """The slow supply record's corners (time, vdda) and the instant it turns back up."""
    span = (RECORD_TOP - RECORD_BOTTOM) / RECORD_RATE
    points = [(0.0, RECORD_TOP), (RECORD_HOLD, RECORD_TOP), (RECORD_HOLD + span, RECORD_BOTTOM),
              (2 * RECORD_HOLD + span, RECORD_BOTTOM), (2 * RECORD_HOLD + 2 * span, RECORD_TOP),
              (2 * RECORD_HOLD + 2 * span + RECORD_TAIL, RECORD_TOP)]
    return points, 1.5 * RECORD_HOLD + span


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.9g} {level:g}" for moment, level in points) + ")"


RECORD = """
.include {root}/spice/vref_top.spice
.include {root}/benches/harness.spice
.include {root}/benches/nodeset.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
vsup vsrc 0 {source}
vpd pd_src 0 0
.options reltol=1e-5
.option method=gear trtol=1
.save v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vpre)
"""


def run_supply_record(folder, header, netlist):
    """The macro through a slow fall of vdda below its monitor and back, from a Newton operating point."""
    points, turn = record_points()
    stop = points[-1][0]
    lines = ["rigor-vref model bench, slow supply record", header_for(header, TNOM, RECORD_TOP),
             f".include {netlist}", RECORD.format(root=ROOT, source=pwl(points)), ".control",
             "set strict_errorhandling", "optran 1 0 0 0 1u 0", "set filetype=ascii",
             f"alterparam nodeset_temp = {TNOM:g}", "reset", "op", "write record_op.raw",
             "set wr_singlescale", "set wr_vecnames", f"tran {RECORD_STEP:g} {stop:.9g} 0 {RECORD_STEP:g}",
             "wrdata record.txt v(vref) v(vok) v(vdda) v(dvdd) v(xdut.vpre)", ".endc", ".end", ""]
    path = folder / "record.sp"
    path.write_text("\n".join(lines))
    run_ngspice(path, folder / "record.log")
    check_physical(macro_voltages(read_raw(folder / "record_op.raw")), RECORD_TOP)
    data = read_wrdata(folder / "record.txt")
    # every sample of the record must stay inside the rails, or the record came through a false state
    check_physical({f"{name} {side.__name__}": float(side(data[name].real))
                    for name in ("v(vref)", "v(vok)", "v(xdut.vpre)") for side in (np.min, np.max)}, RECORD_TOP)
    return data, turn


def run_line(folder, header, netlist):
    """vref at mid code and 27 C at each of the line law's supplies."""
    session = Session()
    for index, level in enumerate(LINE_SUPPLIES):
        session.op(code=MID_CODE if index == 0 else None, supply=level, temp=TNOM if index == 0 else None)
        session.read(f"line{index}", "v(vref)", TARGET_V)
    found = session.run(folder, header_for(header, TNOM, LINE_SUPPLIES[0]), netlist, "line", LINE_SUPPLIES[0],
                        [f"line{index}" for index in range(len(LINE_SUPPLIES))])
    return [value_of(found, f"line{index}", TARGET_V) for index in range(len(LINE_SUPPLIES))]


def mismatch_deck(header, netlist):
    """The macro at mid code and the ladder alone, each with its own mismatch draw."""
    return "\n".join([
        "rigor-vref model bench, mismatch sample", header, f".include {netlist}",
        f".include {ROOT}/spice/vref_top.spice", f".include {ROOT}/benches/harness.spice",
        f".include {ROOT}/benches/nodeset.spice",
        "xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top",
        ".param supply={vdd}", "vsup vsrc 0 {supply}", "vpd pd_src 0 0", ".options reltol=1e-6",
        "xladder ltrh lnb lg0 lg1 lg2 lg3 lg4 lg5 lvon 0 vref_trim", "iladder 0 ltrh 5u",
        ".nodeset v(ltrh)=0.78", "vlnb lnb 0 0.73", f"vlon lvon 0 {GATE_V}"]
        + [f"vlg{bit} lg{bit} 0 dc {GATE_V}" for bit in range(6)])


MACRO_READS = [("vref", "v(vref)", TARGET_V), ("vtop", "v(xdut.vtop)", TARGET_V),
               ("veb1", "v(xdut.xmacro.na)", 0.7), ("vos", "v(xdut.xmacro.na)-v(xdut.xmacro.nb)", 0.0),
               ("dveb", "v(xdut.xmacro.nb)-v(xdut.xmacro.xcore.ne2)", 0.05)]


def run_mismatch(folder, header, netlist, supply, seed):
    """The core's nodes of one mismatch sample of the macro at mid code and 27 C, and its ladder."""
    mismatch, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header)
    if switched != 1:
        raise SpiceError("header holds no MC_MM_SWITCH=0 line to turn mismatch on")
    seeded, count = re.subn(r"(?m)^(\.option\s.*\bseed=)\d+", rf"\g<1>{seed}", mismatch)
    if count != 1:
        raise SpiceError("header holds no .option seed line")
    session = Session()
    names = []
    for code in LADDER_CODES:
        # one parse for the sample at code 0, the deck's own gates, then the other gates by
        # alter, which keeps every draw
        session.lines += [f"alter vlg{bit} dc = {0 if code >> bit & 1 else GATE_V}" for bit in range(6)]
        if code == 0:
            session.op(code=MID_CODE, temp=TNOM)
        else:
            session.op(fresh=False)
        session.read(f"ladder{code}", "(v(ltrh)-v(lnb))/5e-6", 8000.0)
        names.append((f"ladder{code}", 8000.0))
        if code == 0:
            for name, expression, offset in MACRO_READS:
                session.read(name, expression, offset)
                names.append((name, offset))
    text = mismatch_deck(header_for(seeded, TNOM, supply), netlist)
    found = session.run_deck(folder, text, f"mismatch{seed}", supply, [name for name, _ in names])
    values = {name: offset + found[name] * 1e-6 for name, offset in names}
    sample = {name: values[name] for name, _, _ in MACRO_READS}
    sample["rzero"] = values["ladder0"]
    sample["segments"] = [values[f"ladder{1 << bit}"] - values["ladder0"] for bit in range(6)]
    return sample


def subfolder(folder, name):
    """A folder of its own for a session that runs beside others, so their files never meet."""
    path = folder / name
    path.mkdir(exist_ok=True)
    return path


def fit(results, supply):
    """The model's parameters, and a few figures of the fit itself."""
    rows, macro, psrr = results["blocks"], results["macro"], results["psrr"]
    wake, release = results["wake"]
    temps = [row["temp"] for row in rows]
    units = [row["unit"] for row in rows]
    unit = float(np.interp(TNOM, temps, units))
    tc = modelfit.polynomial(temps, np.asarray(units) / unit - 1, 2, TNOM)
    long_unit = float(np.interp(TNOM, temps, [row["long"] for row in rows]))
    params = {"tnom": TNOM, "area": PNP_RATIO, "r1": R1_UNITS * unit, "r2a": R2A_UNITS * unit,
              "r2b": R2B_UNITS * unit, "tc1": tc[1], "tc2": tc[2]}

    # ladder: bit segments from the ladder alone at tnom, scaled over temperature by the
    # sum of its segments; code 0 from the core's own ladder in place
    _, segments, law_error = modelfit.ladder_law(rows[temps.index(TNOM)]["ladder"])
    for bit, segment in enumerate(segments):
        params[f"seg{bit}"] = segment
    # the segments are xhigh_po like the unit, so their law is taken relative to the unit's
    unit_law = [1 + modelfit.evaluate([0.0] + tc[1:], row["temp"], TNOM) for row in rows]
    scale = [sum(row["ladder"][1 << bit] - row["ladder"][0] for bit in range(6)) / sum(segments) / law - 1
             for row, law in zip(rows, unit_law)]
    st = modelfit.polynomial(temps, scale, 2, TNOM)
    params.update(st1=st[1], st2=st[2])
    in_place = [row["rtrim"] - segments[5] * law * (1 + modelfit.evaluate([0.0] + st[1:], row["temp"], TNOM))
                for row, law in zip(rows, unit_law)]
    rz = modelfit.polynomial(temps, in_place, 2, TNOM)
    params.update(rzero=rz[0], rz1=rz[1], rz2=rz[2])
    lk0, lk1, lkx, tlk = modelfit.leakage(temps, [row["leak"] for row in rows], TNOM)
    params.update(lk0=lk0, lk1=lk1, lkx=lkx, tlk=tlk)

    # pnp pair: at each temperature, dveb over the three codes' current ratios gives the
    # emission of the area ratio and the slope on the current ratio, and veb1 over the
    # three currents gives the single device's slope; then veb over temperature
    laws = [modelfit.pair_law(row["temp"], [point["dveb"] for point in row["codes"].values()],
                              [point["i1"] / point["i2"] for point in row["codes"].values()], PNP_RATIO)
            for row in rows]
    nf = modelfit.polynomial(temps, [law[0] for law in laws], 2, TNOM)
    nq = modelfit.polynomial(temps, [law[1] for law in laws], 2, TNOM)
    slopes = [modelfit.current_slope(row["temp"], [point["veb1"] for point in row["codes"].values()],
                                     [point["i1"] for point in row["codes"].values()]) for row in rows]
    nv = float(np.interp(TNOM, temps, slopes))
    params.update(nf0=nf[0], nf1=nf[1], nf2=nf[2], nq0=nq[0], nq1=nq[1], nq2=nq[2], nv=nv)
    params.update(modelfit.veb_curve(temps, [row["veb1"] for row in rows], [row["i1"] for row in rows],
                                     nv, TNOM))

    # amplifier offset and divider, from the macro at mid code
    middle = macro[MID_CODE]
    vos = modelfit.polynomial(FIT_GRID, [middle[temp]["vos"] for temp in FIT_GRID], 2, TNOM)
    # the offset moves with the code as the drive device's gate follows the core's current
    steps = [np.polyfit([(code - MID_CODE) / MID_CODE for code in PLOT_CODES],
                        [macro[code][temp]["vos"] for code in PLOT_CODES], 1)[0] for temp in FIT_GRID]
    params["vosk"] = float(np.mean(steps))
    division = [middle[temp]["vref"] / middle[temp]["vtop"] for temp in FIT_GRID]
    kdiv = modelfit.polynomial(FIT_GRID, division, 1, TNOM)
    r5, r6 = R5_UNITS * unit, R6_UNITS * long_unit
    params.update(vos0=vos[0], vos1=vos[1], vos2=vos[2], kdiv0=kdiv[0], kdiv1=kdiv[1],
                  rout=r5 * r6 / (r5 + r6))

    # rejection sections from 100 Hz, the lowest frequency of a rejection row, to 3 MHz: corners
    # at the trim supply and 27 C, floors at every point, then the floors' laws in supply and
    # temperature
    floors = {}
    for point, data in psrr.items():
        frequency = data["frequency"].real
        vdda, vpre = data["v(vdda)"], data["v(xdut.vpre)"]
        vcore, vtop = data["v(xdut.xmacro.vcore)"], data["v(xdut.vtop)"]
        pre = modelfit.fit_shelf(frequency, vpre / vdda, bottom=100.0, top=3e5)
        core = modelfit.fit_shelf_roll(frequency, vtop / vcore, bottom=100.0, top=3e6)
        floors[point] = (pre[0], core[0])
        if point == (TRIM_SUPPLY, TNOM):
            params["apre"], params["fpre"] = pre
            params["acore"], params["fcore"], params["froll"] = core
            params["ffilter"] = modelfit.fit_pole(frequency, vcore / vpre, top=1e7)
    nominal = floors[(TRIM_SUPPLY, TNOM)]
    low = floors[(2.7, TNOM)]
    hot_cold = [(temp, floors[(TRIM_SUPPLY, temp)]) for temp in (-40.0, TNOM, 125.0)]
    for index, name in enumerate(("pre", "core")):
        params[f"{name}v"] = math.log(low[index] / nominal[index]) / (2.7 - TRIM_SUPPLY)
        law = modelfit.polynomial([temp for temp, _ in hot_cold],
                                  [math.log(pair[index] / nominal[index]) for _, pair in hot_cold], 2, TNOM)
        params[f"{name}t1"], params[f"{name}t2"] = law[1], law[2]
    params["vnom"] = supply

    # wake: release delay, settle, and vok
    time = wake["time"].real
    delay, constant, settle = modelfit.settle_fit(time, wake["v(vref)"].real, release, WAKE_BAND_V)
    vok = wake["v(vok)"].real
    rise = np.where((time > release) & (vok > 0.5 * wake["v(dvdd)"].real))[0]
    if rise.size == 0:
        raise FitError("vok never rises in the wake")
    params.update(trelease=max(delay, 1e-7), tsettle=constant, tvok=time[rise[0]] - release)

    # monitor and dropout thresholds from the slow supply record, placed so that the model's
    # own delays after them land on the transistors' edges
    record, turn = results["record"]
    time, vdda, vref = record["time"].real, record["v(vdda)"].real, record["v(vref)"].real
    edges = modelfit.supply_edges(time, vdda, vref, record["v(vok)"].real, float(record["v(dvdd)"].real[0]), turn)
    params.update(modelfit.supply_thresholds(edges, time, vdda,
                                             params["trelease"] + params["tsettle"] * math.log(2), params["tvok"]))

    # dropout knee from the record's fall down to the collapse, then the line terms through
    # the three supplies less the knee
    bottom = params["vmonitor"] + KNEE_MARGIN_V
    knots = np.linspace(bottom, params["vdropout"] + KNEE_REACH, KNEE_KNOTS + 1)[1:]
    width = float(knots[1] - knots[0]) / 3
    falling = (time < edges["off"][0]) & (vdda > bottom)
    slopes, knee_error = modelfit.fit_knee(vdda[falling], vref[falling] - vref[0], knots, width)
    params["kneew"] = width
    for index, (knot, slope) in enumerate(zip(knots, slopes)):
        params[f"vk{index}"], params[f"kk{index}"] = float(knot), slope
    line = results["line"]
    knee = modelfit.knee_value(LINE_SUPPLIES, knots, slopes, width)
    params["line1"], params["line2"] = modelfit.line_law(LINE_SUPPLIES, np.asarray(line) - knee, supply)

    figures = {"ladder_law_err_ohm": law_error, "nf": nf[0], "nq": nq[0], "nv": nv, "xti": params["xti"],
               "leak_125c_na": float(modelfit.leakage_at((lk0, lk1, lkx, tlk), 125.0, TNOM)) * 1e9,
               "vg0_v": params["vg0"], "wake_settle_us": settle * 1e6, "knee_fit_err_mv": knee_error * 1e3,
               "edges": edges}
    return params, figures


def model_card(name, params):
    fields = " ".join(f"{key}={value:.12g}" for key, value in sorted(params.items()))
    return f".model {name} vref {fields}"


MODEL_PINS = "vdda 0 dvdd pd t0 t1 t2 t3 t4 t5"
CODE_SOURCES = """vcode code 0 {code}
bt0 t0 0 v = {dvdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {dvdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {dvdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {dvdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {dvdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = {dvdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
vdvdd dvdd 0 {dvdd}
rsup vsrc vdda 10
"""


def model_deck(title, cards, instances, supply, dvdd, control, pd="vpd pd 0 0", code=MID_CODE,
               options="reltol=1e-9 vntol=1e-12 abstol=1e-15", source=None):
    if not OSDI.exists():
        raise SpiceError(f"{OSDI.relative_to(ROOT)} is missing: run `make model`")
    lines = [title] + cards + instances
    lines += [f"vsup vsrc 0 {source or f'dc {supply:g} ac 1'}", pd, CODE_SOURCES.format(code=code, dvdd=dvdd),
              f".options {options}", ".control", f"pre_osdi {OSDI}",
              "set strict_errorhandling", "set wr_singlescale", "set wr_vecnames"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def run_model(folder, tag, text):
    path = folder / f"{tag}.sp"
    path.write_text(text)
    return run_ngspice(path, folder / f"{tag}.log")


def model_over_temperature(folder, params, supply, dvdd, codes, tag="model_temp", extra=None):
    """The model's vref at each code over the macro's temperature grid: {code: {temp: V}}."""
    card = model_card("part", dict(params, **(extra or {})))
    control = []
    for code in codes:
        control += [f"alter vcode dc = {code}",
                    f"dc temp {MACRO_TEMPS[0]:g} {MACRO_TEMPS[-1]:g} {MACRO_STEP:g}",
                    f"wrdata {tag}_{code}.txt v(vref)"]
    run_model(folder, tag, model_deck("rigor-vref model over temperature", [card],
                                      [f"n1 {MODEL_PINS} vref vok part", "cload vref 0 5p"],
                                      supply, dvdd, control))
    result = {}
    for code in codes:
        data = read_wrdata(folder / f"{tag}_{code}.txt")
        values = data["v(vref)"].real
        if values.size != len(MACRO_TEMPS):
            raise SpiceError(f"the model's temperature sweep gave {values.size} points for {len(MACRO_TEMPS)}")
        if "temp-sweep" not in data or np.max(np.abs(data["temp-sweep"].real - MACRO_TEMPS)) > 1e-6:
            raise SpiceError("the model's temperature sweep ran on another grid")
        result[code] = dict(zip(MACRO_TEMPS, values))
    return result


def model_psrr(folder, params, dvdd, points=PSRR_POINTS, tag="model_psrr"):
    card = model_card("part", params)
    control = []
    for index, (supply, temp) in enumerate(points):
        control += [f"alter vsup dc = {supply:g}", f"option temp = {temp:g}", "ac dec 20 10 100meg",
                    f"wrdata {tag}_{index}.txt v(vref)"]
    run_model(folder, tag, model_deck("rigor-vref model supply rejection", [card],
                                      [f"n1 {MODEL_PINS} vref vok part", "cload vref 0 5p"],
                                      TRIM_SUPPLY, dvdd, control))
    return {point: read_wrdata(folder / f"{tag}_{index}.txt") for index, point in enumerate(points)}


def model_wake(folder, params, supply, dvdd, release):
    card = model_card("part", params)
    pd = f"vpd pd 0 pwl(0 {dvdd:g} {release:g} {dvdd:g} {release + 10e-9:g} 0)"
    control = [f"tran 20n {release + 200e-6:g} 0 20n", "wrdata model_wake.txt v(vref) v(vok)"]
    run_model(folder, "model_wake", model_deck("rigor-vref model wake", [card],
                                               [f"n1 {MODEL_PINS} vref vok part", "cload vref 0 5p"],
                                               supply, dvdd, control, pd=pd, options="reltol=1e-5"))
    data = read_wrdata(folder / "model_wake.txt")
    _, _, settle = modelfit.settle_fit(data["time"].real, data["v(vref)"].real, release, WAKE_BAND_V)
    return settle


def model_supply_record(folder, params, dvdd):
    """The model through the transistors' slow supply record: its edges, as supply_edges gives them."""
    points, turn = record_points()
    control = [f"tran 100n {points[-1][0]:.9g} 0 100n", "wrdata model_record.txt v(vref) v(vok) v(vdda)"]
    run_model(folder, "model_record", model_deck("rigor-vref model supply record", [model_card("part", params)],
                                                 [f"n1 {MODEL_PINS} vref vok part", "cload vref 0 5p"],
                                                 RECORD_TOP, dvdd, control, options="reltol=1e-5",
                                                 source=pwl(points)))
    data = read_wrdata(folder / "model_record.txt")
    return modelfit.supply_edges(data["time"].real, data["v(vdda)"].real, data["v(vref)"].real,
                                 data["v(vok)"].real, dvdd, turn)


def model_line(folder, params, dvdd):
    """The model's vref at mid code and 27 C at each of the line law's supplies, from one dc sweep."""
    step = 0.1
    control = [f"option temp = {TNOM:g}", f"dc vsup {LINE_SUPPLIES[0]:g} {LINE_SUPPLIES[-1]:g} {step:g}",
               "wrdata model_line.txt v(vref)"]
    run_model(folder, "model_line", model_deck("rigor-vref model line", [model_card("part", params)],
                                               [f"n1 {MODEL_PINS} vref vok part", "cload vref 0 5p"],
                                               TRIM_SUPPLY, dvdd, control))
    data = read_wrdata(folder / "model_line.txt")
    sweep, vref = data["v-sweep"].real, data["v(vref)"].real
    found = []
    for level in LINE_SUPPLIES:
        index = np.nonzero(np.abs(sweep - level) < 1e-6)[0]
        if index.size != 1:
            raise SpiceError(f"the model's line sweep has no point at {level:g} V")
        found.append(float(vref[index[0]]))
    return found


def rejection_at(frequency, gain, target):
    return -20 * math.log10(abs(np.interp(math.log10(target), np.log10(frequency), np.abs(gain))))


DRAW_KEYS = ["vos0", "veb0", "dvbe", "gain", "kdiv0", "rzero"] + [f"seg{bit}" for bit in range(6)]


def deviations(samples):
    """Each mismatch sample as the model parameters that mismatch moves; gain is relative to the mean."""
    # the macro's nb - ne2 is R1's drop, the pair's dveb less the offset; R2's drop over R1's
    # is the resistor ratio
    gain = [(sample["vtop"] - sample["veb1"] + sample["vos"]) / sample["dveb"] for sample in samples]
    mean = float(np.mean(gain))
    result = []
    for sample, ratio in zip(samples, gain):
        row = {"vos0": sample["vos"], "veb0": sample["veb1"], "dvbe": sample["dveb"] + sample["vos"],
               "gain": ratio / mean - 1, "kdiv0": sample["vref"] / sample["vtop"], "rzero": sample["rzero"]}
        row.update({f"seg{bit}": sample["segments"][bit] for bit in range(6)})
        result.append(row)
    return result


def draw_model(samples):
    """The covariance of the mismatch samples' parameters, which the yield draws from."""
    matrix = modelfit.covariance(deviations(samples), DRAW_KEYS)
    return {"keys": DRAW_KEYS, "covariance": matrix.tolist()}


def draw_parts(params, draw, count, seed):
    """Model parts drawn from a multivariate normal with the mismatch samples' covariance."""
    keys = draw["keys"]
    matrix = np.asarray(draw["covariance"], dtype=float)
    if matrix.shape != (len(keys), len(keys)) or not np.all(np.isfinite(matrix)):
        raise FitError(f"the draw's covariance is not a finite {len(keys)} x {len(keys)} matrix")
    if np.max(np.abs(matrix - matrix.T)) > 1e-12 * max(np.max(np.abs(matrix)), 1e-300):
        raise FitError("the draw's covariance is not symmetric")
    if np.min(np.linalg.eigvalsh(matrix)) < -1e-9 * np.max(np.abs(np.diag(matrix))):
        raise FitError("the draw's covariance is not positive semidefinite")
    generator = np.random.default_rng(seed)
    offsets = generator.multivariate_normal(np.zeros(len(keys)), matrix, size=count, method="eigh")
    parts = []
    for row in offsets:
        part = dict(params)
        for key, offset in zip(keys, row):
            if key == "gain":
                part["r1"] = params["r1"] / (1 + offset)
            else:
                part[key] = params.get(key, 0.0) + offset
        parts.append(part)
    return parts


def code_tables(folder, parts, supplies, dvdd, tag):
    """Each part's vref at every code, 27 C, at each supply: {supply: array parts x codes}."""
    cards = [model_card(f"part{index}", part) for index, part in enumerate(parts)]
    instances = [f"n{index} {MODEL_PINS} vref{index} vok{index} part{index}" for index in range(len(parts))]
    chunk = 250
    control = [f"option temp = {TNOM:g}"]
    for supply in supplies:
        control += [f"alter vsup dc = {supply:g}", "dc vcode 0 63 1"]
        for start in range(0, len(parts), chunk):
            vectors = " ".join(f"v(vref{index})" for index in range(start, min(start + chunk, len(parts))))
            control.append(f"wrdata {tag}_{supply:g}_{start}.txt {vectors}")
    run_model(folder, tag, model_deck("rigor-vref model code tables", cards, instances, TRIM_SUPPLY, dvdd,
                                      control))
    tables = {}
    for supply in supplies:
        columns = []
        for start in range(0, len(parts), chunk):
            data = read_wrdata(folder / f"{tag}_{supply:g}_{start}.txt")
            for index in range(start, min(start + chunk, len(parts))):
                values = data[f"v(vref{index})"].real
                if values.size != CODES:
                    raise SpiceError(f"part {index} has {values.size} codes at {supply:g} V")
                columns.append(values)
        tables[supply] = np.array(columns)
    return tables


def trimmed(table):
    result = trim(TableTester({code: float(table[code]) for code in range(CODES)}), target=TARGET_V)
    return result.code


def trim_yield(tables, limit_mv=YIELD_LIMIT_MV):
    """Parts that the production trim accepts and that sit within the limit at every supply, and all parts."""
    count = tables[TRIM_SUPPLY].shape[0]
    good = 0
    for index in range(count):
        try:
            code = trimmed(tables[TRIM_SUPPLY][index])
        except TrimReject:
            continue
        if all(abs(table[index][code] - TARGET_V) * 1e3 <= limit_mv for table in tables.values()):
            good += 1
    return good, count


def kit_coefficients(tnom=TNOM):
    """The kit's stated res_xhigh_po tc1 and tc2 moved to the model's tnom."""
    shift = tnom - XHIGH_PO_TNOM_C
    scale = 1 + XHIGH_PO_TC1 * shift + XHIGH_PO_TC2 * shift * shift
    return (XHIGH_PO_TC1 + 2 * XHIGH_PO_TC2 * shift) / scale, XHIGH_PO_TC2 / scale


def submit_fit_runs(pool, folder, header, netlist, supply):
    """The transistor runs that the model's card is fitted from, the longest first."""
    return {"record": pool.submit(run_supply_record, subfolder(folder, "record"), header, netlist),
            "macro": {code: pool.submit(run_macro, subfolder(folder, f"macro{code}"), header, netlist, supply, code)
                      for code in PLOT_CODES},
            "wake": pool.submit(run_wake, folder, header, netlist, supply),
            "blocks": pool.submit(run_blocks, folder, header, netlist),
            "psrr": pool.submit(run_psrr, folder, header, netlist),
            "line": pool.submit(run_line, subfolder(folder, "line"), header, netlist)}


def collect(jobs):
    return {name: {key: job.result() for key, job in job.items()} if isinstance(job, dict) else job.result()
            for name, job in jobs.items()}


def fitted_card(folder, header, netlist, supply):
    """The model's parameters and the fit's figures, from the corner's transistor runs alone."""
    with ThreadPoolExecutor(WORKERS) as pool:
        results = collect(submit_fit_runs(pool, folder, header, netlist, supply))
    return fit(results, supply)


def agreement(model, transistors, temps):
    """Worst difference in mV between the model's vref and the transistors' over temps, for each code."""
    result = {}
    for code, values in model.items():
        missing = [temp for temp in temps if temp not in values or temp not in transistors.get(code, {})]
        if missing:
            raise FitError(f"code {code} has no vref at {', '.join(f'{temp:g}' for temp in missing)} C")
        result[code] = max(abs(values[temp] - transistors[code][temp]["vref"]) for temp in temps) * 1e3
    return result


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        supply = float(environment("SIGNOFF_VDD"))
        dvdd = float(os.environ.get("SIGNOFF_DVDD") or 1.8)
        if os.environ.get("SIGNOFF_SEED"):
            raise SpiceError("the model bench runs its own mismatch copies: run it without samples")

        # the transistor runs are independent: a few single-threaded ngspice runs at a time
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = submit_fit_runs(pool, folder, header, netlist, supply)
            sample_jobs = [pool.submit(run_mismatch, subfolder(folder, f"mismatch{seed}"), header, netlist,
                                       TRIM_SUPPLY, seed) for seed in range(1, MISMATCH_SAMPLES + 1)]
            results = collect(jobs)
            samples = [job.result() for job in sample_jobs]

        params, figures = fit(results, supply)
        draw = draw_model(samples)
        sigma = dict(zip(draw["keys"], np.sqrt(np.diag(draw["covariance"])).tolist()))
        (folder / "model_params.json").write_text(json.dumps({"params": params, "sigma": sigma, "draw": draw},
                                                             indent=1))

        # model against the transistors over temperature, between the fit's points and at its ends
        macro = results["macro"]
        model = model_over_temperature(folder, params, supply, dvdd, PLOT_CODES)
        with open(folder / "vref_temperature.csv", "w") as table:
            table.write("temp_c,code,transistor_v,model_v,fitted\n")
            for code in PLOT_CODES:
                for temp in MACRO_TEMPS:
                    table.write(f"{temp:g},{code},{macro[code][temp]['vref']:.9f},{model[code][temp]:.9f},"
                                f"{int(temp in FIT_GRID)}\n")
        error = agreement(model, macro, COMPARE_TEMPS)
        error_fit = agreement(model, macro, FIT_GRID)

        # supply law, edges, rejection and wake of the model against the transistors'
        line = results["line"]
        model_line_values = model_line(folder, params, dvdd)
        line_error = max(abs((modelled - model_line_values[1]) - (real - line[1]))
                         for modelled, real in zip(model_line_values, line))
        edges = figures["edges"]
        model_edges = model_supply_record(folder, params, dvdd)
        edge_error = max(abs(model_edges[name][1] - edges[name][1]) for name in edges)
        model_rejection = model_psrr(folder, params, dvdd)
        rejection = {}
        for point, data in results["psrr"].items():
            frequency = data["frequency"].real
            for target, name in ((100.0, "100hz"), (1e6, "1mhz")):
                real = rejection_at(frequency, data["v(vref)"] / data["v(vsrc)"], target)
                modelled = rejection_at(model_rejection[point]["frequency"].real,
                                        model_rejection[point]["v(vref)"], target)
                place = f"{point[0]:g}v_{point[1]:g}c".replace("-", "m").replace(".", "p")
                rejection[f"psrr_{name}_{place}_err_db"] = modelled - real
        model_settle = model_wake(folder, params, supply, dvdd, results["wake"][1])

        # trimmed typical part, then the yield over drawn parts
        nominal = code_tables(folder, [params], [TRIM_SUPPLY], dvdd, "nominal_table")[TRIM_SUPPLY][0]
        code = trimmed(nominal)
        sweep = model_over_temperature(folder, params, TRIM_SUPPLY, dvdd, [code], tag="model_trimmed")[code]
        tc1, tc2 = kit_coefficients()
        kit = model_over_temperature(folder, params, TRIM_SUPPLY, dvdd, [code], tag="model_kit_tc",
                                     extra={"tc1": tc1, "tc2": tc2})[code]
        at_trim = float(np.interp(TNOM, MACRO_TEMPS, [sweep[temp] for temp in MACRO_TEMPS]))
        drift = box_drift_ppm(FIT_GRID, [sweep[temp] for temp in FIT_GRID], nominal=at_trim, refine=True)
        drift_kit = box_drift_ppm(FIT_GRID, [kit[temp] for temp in FIT_GRID], nominal=at_trim, refine=True)
        parts = draw_parts(params, draw, YIELD_PARTS, YIELD_SEED)
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {level: pool.submit(code_tables, folder, parts, [level], dvdd, f"yield_{level:g}")
                    for level in (TRIM_SUPPLY, 2.7, 5.5)}
            tables = {level: job.result()[level] for level, job in jobs.items()}
        good, count = trim_yield(tables)
        bound = modelfit.yield_lower_bound(good, count)
    except (SpiceError, FitError, MeasureError, TrimError, TrimReject, OSError, ValueError, KeyError) as error:
        print(f"model bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print(f"vref_err_mv = {error[MID_CODE]:.4f}")
    print(f"vref_err_code0_mv = {error[0]:.4f}")
    print(f"vref_err_code63_mv = {error[CODES - 1]:.4f}")
    print(f"vref_err_fit_grid_mv = {max(error_fit.values()):.4f}")
    print(f"trim_yield_pct = {100.0 * good / count:.2f}")
    print(f"trim_yield_lcb_pct = {100.0 * bound:.2f}")
    print(f"yield_parts = {count}")
    print(f"mismatch_samples = {len(samples)}")
    print(f"code = {code}")
    print(f"drift_ppm = {drift:.3f}")
    print(f"drift_kit_tc_ppm = {drift_kit:.3f}")
    for level, value in zip(LINE_SUPPLIES, line):
        place = f"{level:g}".replace(".", "p")
        print(f"line_{place}v_uv = {(value - line[1]) * 1e6:.2f}")
    print(f"line_err_uv = {line_error * 1e6:.3f}")
    print(f"monitor_fall_v = {params['vmonitor']:.4f}")
    print(f"monitor_rise_v = {params['vmonitor'] + params['vmonhys']:.4f}")
    print(f"dropout_fall_v = {params['vdropout']:.4f}")
    print(f"dropout_rise_v = {params['vdropout'] + params['vdrophys']:.4f}")
    for name, (_, level) in edges.items():
        print(f"edge_{name}_v = {level:.4f}")
        print(f"edge_{name}_err_mv = {(model_edges[name][1] - level) * 1e3:.2f}")
    print(f"edge_err_mv = {edge_error * 1e3:.2f}")
    print(f"knee_fit_err_mv = {figures['knee_fit_err_mv']:.4f}")
    for name, value in rejection.items():
        print(f"{name} = {value:.3f}")
    print(f"wake_settle_us = {figures['wake_settle_us']:.3f}")
    print(f"model_wake_settle_us = {model_settle * 1e6:.3f}")
    print(f"nf = {figures['nf']:.5f}")
    print(f"nq = {figures['nq']:.5f}")
    print(f"nv = {figures['nv']:.5f}")
    print(f"leak_125c_na = {figures['leak_125c_na']:.3f}")
    print(f"xti = {figures['xti']:.4f}")
    print(f"vg0_v = {figures['vg0_v']:.5f}")
    print(f"ladder_law_err_ohm = {figures['ladder_law_err_ohm']:.3f}")
    print(f"sigma_vos_mv = {sigma['vos0'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
