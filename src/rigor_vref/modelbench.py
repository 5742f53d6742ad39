"""Model bench: block runs of the macro, the Verilog-A model's fit, and the model against the transistors.

Run by signoff as a command bench at the typical corner. Every parameter of
model/vref.va comes from the runs below at the corner and in the same run:
the core and its ladder balanced without the amplifier at three codes and
seven temperatures, the ladder alone, resistor units, the whole macro over
temperature at three codes, the supply rejection of the psrr deck at four
points of supply and temperature, the wake, and twelve mismatch samples of
the macro and the ladder for the spreads that the trim yield draws from.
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
COMPARE_TEMPS = [-40.0 + 15.0 * step for step in range(12)]
PLOT_CODES = [0, MID_CODE, CODES - 1]
GATE_V = 2.5
PNP_RATIO = 8.0
# unit counts of the core's resistors in the schematic: R1 three units in parallel,
# R2A nine in series of three in parallel, R2B eight, R5 two in series
R1_UNITS, R2A_UNITS, R2B_UNITS = 1 / 3, 3.0, 8 / 3
R5_UNITS, R6_UNITS = 2.0, 16.0
MISMATCH_SAMPLES = 12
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


def run_macro(folder, header, netlist, supply):
    """vref over temperature at three codes, and the core's nodes at mid code."""
    session = Session()
    reads = []
    for code in PLOT_CODES:
        for index, temp in enumerate(COMPARE_TEMPS):
            session.op(code=code if index == 0 else None, temp=temp)
            tag = f"c{code}t{index}"
            session.read(f"{tag}vref", "v(vref)", TARGET_V)
            reads.append(f"{tag}vref")
            session.read(f"{tag}vos", "v(xdut.xmacro.na)-v(xdut.xmacro.nb)", 0.0)
            reads.append(f"{tag}vos")
            if code == MID_CODE:
                session.read(f"{tag}vtop", "v(xdut.vtop)", TARGET_V)
                reads.append(f"{tag}vtop")
    found = session.run(folder, header_for(header, TNOM, supply), netlist, "macro", supply, reads)
    values = {name: value_of(found, name, 0.0 if name.endswith("vos") else TARGET_V) for name in reads}
    return values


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
        + [f".param lgate{bit}={GATE_V}" for bit in range(6)]
        + [f"vlg{bit} lg{bit} 0 {{lgate{bit}}}" for bit in range(6)])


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
        # alterparam, since a reset undoes an alter
        session.lines += [f"alterparam lgate{bit} = {0 if code >> bit & 1 else GATE_V}" for bit in range(6)]
        session.op(code=MID_CODE if code == 0 else None, temp=TNOM if code == 0 else None)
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


def fit(rows, macro, psrr, wake, release, supply):
    """The model's parameters, and a few figures of the fit itself."""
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
    vos = modelfit.polynomial(COMPARE_TEMPS, [macro[f"c{MID_CODE}t{index}vos"]
                                              for index in range(len(COMPARE_TEMPS))], 2, TNOM)
    # the offset moves with the code as the drive device's gate follows the core's current
    steps = [np.polyfit([(code - MID_CODE) / MID_CODE for code in PLOT_CODES],
                        [macro[f"c{code}t{index}vos"] for code in PLOT_CODES], 1)[0]
             for index in range(len(COMPARE_TEMPS))]
    params["vosk"] = float(np.mean(steps))
    division = [macro[f"c{MID_CODE}t{index}vref"] / macro[f"c{MID_CODE}t{index}vtop"]
                for index in range(len(COMPARE_TEMPS))]
    kdiv = modelfit.polynomial(COMPARE_TEMPS, division, 1, TNOM)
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

    figures = {"ladder_law_err_ohm": law_error, "nf": nf[0], "nq": nq[0], "nv": nv, "xti": params["xti"],
               "leak_125c_na": float(modelfit.leakage_at((lk0, lk1, lkx, tlk), 125.0, TNOM)) * 1e9,
               "vg0_v": params["vg0"], "wake_settle_us": settle * 1e6}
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
               options="reltol=1e-9 vntol=1e-12 abstol=1e-15"):
    if not OSDI.exists():
        raise SpiceError(f"{OSDI.relative_to(ROOT)} is missing: run `make model`")
    lines = [title] + cards + instances
    lines += [f"vsup vsrc 0 dc {supply:g} ac 1", pd, CODE_SOURCES.format(code=code, dvdd=dvdd),
              f".options {options}", ".control", f"pre_osdi {OSDI}",
              "set strict_errorhandling", "set wr_singlescale", "set wr_vecnames"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def run_model(folder, tag, text):
    path = folder / f"{tag}.sp"
    path.write_text(text)
    return run_ngspice(path, folder / f"{tag}.log")


def model_over_temperature(folder, params, supply, dvdd, codes, tag="model_temp", extra=None):
    """The model's vref at each code over the compare grid."""
    card = model_card("part", dict(params, **(extra or {})))
    control = []
    for code in codes:
        control += [f"alter vcode dc = {code}", f"dc temp {COMPARE_TEMPS[0]:g} {COMPARE_TEMPS[-1]:g} 15",
                    f"wrdata {tag}_{code}.txt v(vref)"]
    run_model(folder, tag, model_deck("rigor-vref model over temperature", [card],
                                      [f"n1 {MODEL_PINS} vref vok part", "cload vref 0 5p"],
                                      supply, dvdd, control))
    result = {}
    for code in codes:
        data = read_wrdata(folder / f"{tag}_{code}.txt")
        values = data["v(vref)"].real
        if values.size != len(COMPARE_TEMPS):
            raise SpiceError(f"the model's temperature sweep gave {values.size} points")
        result[code] = values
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


def rejection_at(frequency, gain, target):
    return -20 * math.log10(abs(np.interp(math.log10(target), np.log10(frequency), np.abs(gain))))


def spreads(samples, params):
    """Standard deviations of the parameters that mismatch moves, from the mismatch copies."""
    # the macro's nb - ne2 is R1's drop, the pair's dveb less the offset; R2's drop over R1's
    # is the resistor ratio
    gain = [(sample["vtop"] - sample["veb1"] + sample["vos"]) / sample["dveb"] for sample in samples]
    result = {"vos0": modelfit.spread([sample["vos"] for sample in samples]),
              "veb0": modelfit.spread([sample["veb1"] for sample in samples]),
              "dvbe": modelfit.spread([sample["dveb"] + sample["vos"] for sample in samples]),
              "gain": modelfit.spread(gain) / float(np.mean(gain)),
              "kdiv0": modelfit.spread([sample["vref"] / sample["vtop"] for sample in samples]),
              "rzero": modelfit.spread([sample["rzero"] for sample in samples])}
    for bit in range(6):
        result[f"seg{bit}"] = modelfit.spread([sample["segments"][bit] for sample in samples])
    return result


def draw_parts(params, sigma, count, seed):
    """Model parts with independent normal draws of each spread; correlations are not kept."""
    generator = np.random.default_rng(seed)
    parts = []
    for _ in range(count):
        part = dict(params)
        for key in ("vos0", "veb0", "dvbe", "kdiv0", "rzero") + tuple(f"seg{bit}" for bit in range(6)):
            part[key] = params.get(key, 0.0) + sigma[key] * generator.standard_normal()
        part["r1"] = params["r1"] / (1 + sigma["gain"] * generator.standard_normal())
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
    """Share of parts that the production trim accepts and that sit within the limit at every supply."""
    count = tables[TRIM_SUPPLY].shape[0]
    good = 0
    for index in range(count):
        try:
            code = trimmed(tables[TRIM_SUPPLY][index])
        except TrimReject:
            continue
        if all(abs(table[index][code] - TARGET_V) * 1e3 <= limit_mv for table in tables.values()):
            good += 1
    return 100.0 * good / count


def kit_coefficients(tnom=TNOM):
    """The kit's stated res_xhigh_po tc1 and tc2 moved to the model's tnom."""
    shift = tnom - XHIGH_PO_TNOM_C
    scale = 1 + XHIGH_PO_TC1 * shift + XHIGH_PO_TC2 * shift * shift
    return (XHIGH_PO_TC1 + 2 * XHIGH_PO_TC2 * shift) / scale, XHIGH_PO_TC2 / scale


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        supply = float(environment("SIGNOFF_VDD"))
        dvdd = float(os.environ.get("SIGNOFF_DVDD") or 1.8)
        if os.environ.get("SIGNOFF_SEED"):
            raise SpiceError("the model bench runs its own mismatch copies: run it without samples")

        # the transistor runs are independent: a few single-threaded ngspice runs at a time,
        # the longest first
        with ThreadPoolExecutor(WORKERS) as pool:
            wake_job = pool.submit(run_wake, folder, header, netlist, supply)
            blocks_job = pool.submit(run_blocks, folder, header, netlist)
            macro_job = pool.submit(run_macro, subfolder(folder, "macro"), header, netlist, supply)
            psrr_job = pool.submit(run_psrr, folder, header, netlist)
            sample_jobs = [pool.submit(run_mismatch, subfolder(folder, f"mismatch{seed}"), header, netlist,
                                       TRIM_SUPPLY, seed) for seed in range(1, MISMATCH_SAMPLES + 1)]
            rows, macro, psrr = blocks_job.result(), macro_job.result(), psrr_job.result()
            wake, release = wake_job.result()
            samples = [job.result() for job in sample_jobs]

        params, figures = fit(rows, macro, psrr, wake, release, supply)
        sigma = spreads(samples, params)
        (folder / "model_params.json").write_text(json.dumps({"params": params, "sigma": sigma}, indent=1))

        # model against the transistors over temperature
        model = model_over_temperature(folder, params, supply, dvdd, PLOT_CODES)
        transistors = {code: np.array([macro[f"c{code}t{index}vref"] for index in range(len(COMPARE_TEMPS))])
                       for code in PLOT_CODES}
        with open(folder / "vref_temperature.csv", "w") as table:
            table.write("temp_c,code,transistor_v,model_v\n")
            for code in PLOT_CODES:
                for temp, real, modelled in zip(COMPARE_TEMPS, transistors[code], model[code]):
                    table.write(f"{temp:g},{code},{real:.9f},{modelled:.9f}\n")
        error = {code: float(np.max(np.abs(model[code] - transistors[code]))) * 1e3 for code in PLOT_CODES}

        # supply rejection and wake of the model against the transistors'
        model_rejection = model_psrr(folder, params, dvdd)
        rejection = {}
        for point, data in psrr.items():
            frequency = data["frequency"].real
            for target, name in ((100.0, "100hz"), (1e6, "1mhz")):
                real = rejection_at(frequency, data["v(vref)"] / data["v(vsrc)"], target)
                modelled = rejection_at(model_rejection[point]["frequency"].real,
                                        model_rejection[point]["v(vref)"], target)
                place = f"{point[0]:g}v_{point[1]:g}c".replace("-", "m").replace(".", "p")
                rejection[f"psrr_{name}_{place}_err_db"] = modelled - real
        model_settle = model_wake(folder, params, supply, dvdd, release)

        # trimmed typical part, then the yield over drawn parts
        nominal = code_tables(folder, [params], [TRIM_SUPPLY], dvdd, "nominal_table")[TRIM_SUPPLY][0]
        code = trimmed(nominal)
        sweep = model_over_temperature(folder, params, TRIM_SUPPLY, dvdd, [code], tag="model_trimmed")[code]
        tc1, tc2 = kit_coefficients()
        kit = model_over_temperature(folder, params, TRIM_SUPPLY, dvdd, [code], tag="model_kit_tc",
                                     extra={"tc1": tc1, "tc2": tc2})[code]
        at_trim = float(np.interp(TNOM, COMPARE_TEMPS, sweep))
        drift = box_drift_ppm(COMPARE_TEMPS, list(sweep), nominal=at_trim, refine=True)
        drift_kit = box_drift_ppm(COMPARE_TEMPS, list(kit), nominal=at_trim, refine=True)
        parts = draw_parts(params, sigma, YIELD_PARTS, YIELD_SEED)
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {level: pool.submit(code_tables, folder, parts, [level], dvdd, f"yield_{level:g}")
                    for level in (TRIM_SUPPLY, 2.7, 5.5)}
            tables = {level: job.result()[level] for level, job in jobs.items()}
        share = trim_yield(tables)
    except (SpiceError, FitError, MeasureError, TrimError, TrimReject, OSError, ValueError, KeyError) as error:
        print(f"model bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print(f"vref_err_mv = {error[MID_CODE]:.4f}")
    print(f"vref_err_code0_mv = {error[0]:.4f}")
    print(f"vref_err_code63_mv = {error[CODES - 1]:.4f}")
    print(f"trim_yield_pct = {share:.2f}")
    print(f"yield_parts = {YIELD_PARTS}")
    print(f"code = {code}")
    print(f"drift_ppm = {drift:.3f}")
    print(f"drift_kit_tc_ppm = {drift_kit:.3f}")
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
