"""Nodesets of the whole macro, fitted to Newton walks at each corner, so that Newton reaches every operating point."""

import argparse
import itertools
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .spice import RAIL_MARGIN_V, ROOT, SpiceError, check_physical, read_raw, retarget_header, run_ngspice

WALK_FOLDER = ROOT / "build" / "nodesets"
CORNERS = ("tt", "ss_cold", "ff_hot")
# the kit's threshold shift of nfet_g5v0d10v5 is 0 at tt, +20 mV at ss and -20 mV at ff
PROCESS_PARAM = "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5"
PROCESS_STEP = 0.02
PROCESS_SHIFT = {"tt": 0.0, "ss": 1.0, "ff": -1.0}

TEMPS_UP = [35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0]
TEMPS_DOWN = [20.0, 5.0, -10.0, -25.0, -40.0]
SUPPLIES_DOWN = [4.5, 4.0, 3.5, 3.0, 2.7]
SUPPLIES_UP = [5.5]
CODE_TEMPS = (-40.0, 27.0, 125.0)
CODE_SUPPLIES = (2.7, 4.0, 5.5)
CODES = [0, 1, 2, 4, 8, 16, 31, 33, 48, 63]
PD_TEMPS = (-40.0, -10.0, 27.0, 70.0, 125.0)
PD_SUPPLIES = (2.7, 3.5, 4.5, 5.5)
# nothing conducts in power-down, so a node a junction drop outside the rails is a false point
PD_MARGIN_V = 0.1
# smallest steps that a failed step may be split into
MIN_STEP = {"temp": 0.5, "supply": 0.03}

# first point of every walk, near the regulating state at 27 C and 5.0 V
SEED = {"vref": 1.2, "xdut.vtop": 1.215, "xdut.vpre": 2.5, "xdut.xmacro.vcore": 2.42,
        "xdut.xmacro.na": 0.73, "xdut.xmacro.nb": 0.73, "xdut.xmacro.vhalf": 0.6,
        "xdut.xmacro.gb": 1.4, "xdut.ga": 3.7, "xdut.xmacro.ipre": 3.8,
        "xdut.xmacro.pdi": 0.0, "xdut.xmacro.pdbi": 5.0}

CIRCUIT = """
.include {root}/spice/vref_top.spice
.include {root}/benches/harness.spice
xdut vdda 0 dvdd pd trim0 trim1 trim2 trim3 trim4 trim5 vref vok vref_top
vsup vsrc 0 {{vdd}}
vpd pd_src 0 {pd}
.param code={code}
.options reltol=1e-5
"""

# a wake from power-down whose last point seeds Newton when the fixed seed fails;
# the record is only a first guess, so ngspice may reach its start any way it can
SETTLE_PD = "pwl(0 {dvdd} 5u {dvdd} 5.01u 0)"
SETTLE_CONTROL = ["set strict_errorhandling", "option method=gear trtol=1", "tran 20n 250u 249u 20n uic",
                  "set filetype=ascii", "write {tag}.raw"]

# a fitted nodeset is dropped below this size; coefficients below it are left out
COEFFICIENT_FLOOR_V = 0.5e-3
# the pass device has dropped out when vpre sits this close to vdda
DROPOUT_HEADROOM_V = 0.02
# the dropout terms fade in as the vpre that the loop asks for comes this close to vdda
DROPOUT_SPAN_V = 0.03


def code_node(name):
    """Nodes that follow the trim bits: the ladder, the level shifters and their outputs."""
    return ".xtrim." in name or ".xls" in name or re.fullmatch(r"xdut\.xmacro\.[st]\d", name) is not None


# the drawn cells' inner nets take their names from the layout, which any redraw changes
DRAWN_CELLS = ("xdut.xmacro.xcore.", "xdut.xmacro.xtrim.")


def macro_node(name):
    return (name in ("vref", "vok") or name.startswith("xdut.")) and not name.startswith(DRAWN_CELLS)


class Walker:
    def __init__(self, folder, header, netlist, jobs):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.jobs = jobs
        self.count = itertools.count(1)

    def solve(self, temp, supply, code, nodesets):
        """Newton from the given nodesets; every node voltage of the macro, or None."""
        tag = f"op_{temp:g}_{supply:g}_{code}_{next(self.count)}"
        lines = [f".nodeset v({name})={value:.6f}" for name, value in nodesets.items()]
        return self.operating_point(tag, temp, supply, CIRCUIT.format(root=ROOT, code=code, pd=0), lines,
                                    "optran 1 0 0 0 1u 0", macro_node, RAIL_MARGIN_V)

    def solve_powerdown(self, temp, supply):
        """The power-down state by Newton with gmin and source stepping, never ngspice's transient op."""
        return self.operating_point(f"pd_{temp:g}_{supply:g}", temp, supply,
                                    CIRCUIT.format(root=ROOT, code=32, pd="{dvdd}"), [],
                                    "optran 1 1 1 0 1u 0", lambda name: macro_node(name) and not code_node(name),
                                    PD_MARGIN_V)

    def operating_point(self, tag, temp, supply, circuit, nodesets, optran, keep, margin):
        folder = self.folder / "walk"
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["rigor-vref nodeset walk", retarget_header(self.header, temp, supply),
                 f".include {self.netlist}", circuit, *nodesets,
                 ".control", "set strict_errorhandling", optran, "op",
                 "set filetype=ascii", f"write {tag}.raw", ".endc", ".end", ""]
        deck = folder / f"{tag}.sp"
        deck.write_text("\n".join(lines))
        try:
            run_ngspice(deck, folder / f"{tag}.log")
            voltages = {name: value for name, value in read_raw(folder / f"{tag}.raw").items() if keep(name)}
            check_physical(voltages, supply, margin)
        except SpiceError:
            return None
        finally:
            (folder / f"{tag}.raw").unlink(missing_ok=True)
        deck.unlink()
        (folder / f"{tag}.log").unlink(missing_ok=True)
        return voltages

    def walk_powerdown(self):
        grid = [(temp, supply) for temp in PD_TEMPS for supply in PD_SUPPLIES]
        with ThreadPoolExecutor(self.jobs) as pool:
            results = list(pool.map(lambda point: self.solve_powerdown(*point), grid))
        points = {(temp, supply, 32): result for (temp, supply), result in zip(grid, results) if result is not None}
        failed = [(temp, supply, 32) for (temp, supply), result in zip(grid, results) if result is None]
        return points, failed

    def settle(self, temp, supply, code):
        """Node voltages at the end of a wake transient, as a seed for Newton."""
        tag = f"settle_{temp:g}_{supply:g}_{code}"
        folder = self.folder / "walk"
        folder.mkdir(parents=True, exist_ok=True)
        control = [line.format(tag=tag) for line in SETTLE_CONTROL]
        lines = ["rigor-vref nodeset seed", retarget_header(self.header, temp, supply),
                 f".include {self.netlist}", CIRCUIT.format(root=ROOT, code=code, pd=SETTLE_PD),
                 ".control", *control, ".endc", ".end", ""]
        deck = folder / f"{tag}.sp"
        deck.write_text("\n".join(lines))
        run_ngspice(deck, folder / f"{tag}.log")
        seed = {name: value for name, value in read_raw(folder / f"{tag}.raw", last_point=True).items()
                if macro_node(name)}
        check_physical(seed, supply)
        return seed

    def chain(self, start, steps, axis):
        """Step from a solved point through the targets, halving a step that fails."""
        (temp, supply, code), solution = start
        reached, history, failed = [], [(temp if axis == "temp" else supply, solution)], []
        for target in steps:
            pending = [target]
            while pending:
                value = pending[-1]
                guess = self.predict(history, value, axis)
                point = (value, supply, code) if axis == "temp" else (temp, value, code)
                result = self.solve(*point, guess)
                if result is not None:
                    history.append((value, result))
                    pending.pop()
                    if value == target:
                        reached.append((point, result))
                    continue
                middle = round(0.5 * (history[-1][0] + value), 4)
                if abs(middle - history[-1][0]) < MIN_STEP[axis]:
                    failed.append(point)
                    return reached, failed
                pending.append(middle)
        return reached, failed

    @staticmethod
    def predict(history, value, axis):
        """The last solution, with the nodes that ride on the supply moved along with it."""
        last_value, last = history[-1]
        guess = {name: volts for name, volts in last.items() if not code_node(name)}
        if axis != "supply":
            return guess
        if len(history) >= 2:
            before_value, before = history[-2]
            share = (value - last_value) / (last_value - before_value)
            return {name: volts + share * (volts - before[name]) for name, volts in guess.items()}
        shift = value - last_value
        return {name: volts + shift if volts > 3.0 else volts for name, volts in guess.items()}

    def walk(self):
        points, failed = {}, []
        start = self.solve(27.0, 5.0, 32, SEED)
        if start is None:
            start = self.solve(27.0, 5.0, 32, self.settle(27.0, 5.0, 32))
        if start is None:
            raise SpiceError("newton failed at 27 C and 5.0 V from the seed nodesets and from a settled wake")
        points[(27.0, 5.0, 32)] = start

        with ThreadPoolExecutor(self.jobs) as pool:
            first = ((27.0, 5.0, 32), start)
            for reached, missed in pool.map(lambda steps: self.chain(first, steps, "temp"),
                                            [TEMPS_UP, TEMPS_DOWN]):
                points.update(reached)
                failed += missed

            starts = [(point, solution) for point, solution in points.items()]
            tasks = [(begin, steps) for begin in starts for steps in (SUPPLIES_DOWN, SUPPLIES_UP)]
            for reached, missed in pool.map(lambda task: self.chain(task[0], task[1], "supply"), tasks):
                points.update(reached)
                failed += missed

            # other codes, from the mid-code point with the code nodes left free
            tasks = [((temp, supply, code), points[(temp, supply, 32)])
                     for temp in CODE_TEMPS for supply in CODE_SUPPLIES for code in CODES
                     if (temp, supply, 32) in points]
            results = pool.map(lambda task: self.solve(*task[0], {name: volts for name, volts in task[1].items()
                                                                  if not code_node(name)}), tasks)
            missed = []
            for (point, _), result in zip(tasks, results):
                if result is None:
                    missed.append(point)
                else:
                    points[point] = result

            # a code missed from the mid-code point is walked in temperature at its own code from 27 C:
            # at 125 C, 2.7 V and the top codes vpre asks for more than the supply and the pass device
            # drops out, a state that Newton does not reach in one jump from code 32
            tasks = [(((27.0, supply, code), points[(27.0, supply, code)]),
                      [step for step in (TEMPS_UP if temp > 27.0 else TEMPS_DOWN)
                       if min(temp, 27.0) <= step <= max(temp, 27.0)])
                     for temp, supply, code in missed if temp != 27.0 and (27.0, supply, code) in points]
            results = pool.map(lambda task: self.chain(task[0], task[1], "temp"), tasks)
            for (_, steps), (reached, _) in zip(tasks, results):
                points.update((point, solution) for point, solution in reached if point[0] == steps[-1])
            failed += [point for point in missed if point not in points]
        return points, failed


def features(shift, temp, supply, code):
    """The fit's terms: a cubic surface in temperature and supply for each process, and the trim bits."""
    t = (temp - 42.5) / 82.5
    u = (supply - 4.1) / 1.4
    surface = [1.0, t, t * t, t ** 3, u, u * u, u ** 3, t * u, t * t * u, t * u * u]
    bits = [float((code >> bit) & 1) for bit in range(6)]
    terms = surface + [shift * x for x in surface] + [shift * shift * x for x in surface]
    for factor in (1.0, t, u, shift, shift * shift, u * u):
        terms += [factor * bit for bit in bits]
    return terms


# the same terms as ngspice parameters of the deck
FEATURE_PARAMS = """.param nodeset_temp=27 nodeset_vdd={vdd}
.param ns_t={(nodeset_temp-42.5)/82.5} ns_u={(nodeset_vdd-4.1)/1.4} ns_p={%s/%g}
.param ns_b0={floor(code)-2*floor(code/2)} ns_b1={floor(code/2)-2*floor(code/4)}
.param ns_b2={floor(code/4)-2*floor(code/8)} ns_b3={floor(code/8)-2*floor(code/16)}
.param ns_b4={floor(code/16)-2*floor(code/32)} ns_b5={floor(code/32)-2*floor(code/64)}
""" % (PROCESS_PARAM, PROCESS_STEP)


def feature_expressions():
    surface = ["1", "ns_t", "ns_t*ns_t", "ns_t*ns_t*ns_t", "ns_u", "ns_u*ns_u", "ns_u*ns_u*ns_u",
               "ns_t*ns_u", "ns_t*ns_t*ns_u", "ns_t*ns_u*ns_u"]
    bits = [f"ns_b{bit}" for bit in range(6)]

    def times(factor, term):
        return term if factor == "1" else factor if term == "1" else f"{factor}*{term}"

    terms = surface + [times("ns_p", x) for x in surface] + [times("ns_p*ns_p", x) for x in surface]
    for factor in ("1", "ns_t", "ns_u", "ns_p", "ns_p*ns_p", "ns_u*ns_u"):
        terms += [times(factor, bit) for bit in bits]
    return terms


# in dropout the pre-regulator's loop is open and its nodes leave the smooth surface, so they get
# terms of their own, weighted by how far the asked vpre reaches into the supply
DROPOUT_EXPRESSIONS = ["ns_d", "ns_p*ns_d", "ns_p*ns_p*ns_d"]


def dropout_share(headroom):
    """Weight of the dropout terms: 0 with DROPOUT_SPAN_V of headroom or more, 1 with none."""
    return np.clip(1.0 - np.asarray(headroom, dtype=float) / DROPOUT_SPAN_V, 0.0, 1.0)


def fit(walks, dropout=False):
    """Least-squares coefficients for every node seen in every walk.

    Returns nodes, coefficients, worst error, and with dropout the coefficients of the vpre that the
    pre-regulator asks for, fitted to the points where it regulates (None without).
    """
    rows, solutions, supplies, shifts = [], [], [], []
    for walk in walks:
        for temp, supply, code, voltages in walk["points"]:
            rows.append(features(walk["shift"], temp, supply, code))
            solutions.append(voltages)
            supplies.append(supply)
            shifts.append(walk["shift"])
    nodes = sorted(set.intersection(*(set(voltages) for voltages in solutions)))
    matrix = np.array(rows)
    targets = np.array([[voltages[node] for node in nodes] for voltages in solutions])
    asked = None
    if dropout:
        supplies, shifts = np.array(supplies), np.array(shifts)
        vpre = targets[:, nodes.index("xdut.vpre")]
        regulating = supplies - vpre > DROPOUT_HEADROOM_V
        asked, *_ = np.linalg.lstsq(matrix[regulating], vpre[regulating], rcond=None)
        share = dropout_share(supplies - matrix @ asked)
        matrix = np.hstack([matrix, share[:, None] * np.stack([np.ones_like(shifts), shifts, shifts ** 2], axis=1)])
    coefficients, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
    worst = np.abs(targets - matrix @ coefficients).max(axis=0)
    # terms that move a node by less than the floor anywhere in the data are left out
    reach = np.abs(matrix).max(axis=0)[:, None] * np.abs(coefficients)
    coefficients[reach < COEFFICIENT_FLOOR_V] = 0.0
    return nodes, coefficients, worst, asked


def sum_of_terms(coefficients, digits=4):
    terms = []
    for expression, value in zip(feature_expressions() + DROPOUT_EXPRESSIONS, coefficients):
        if value != 0.0:
            terms.append(f"{value:.{digits}g}" if expression == "1" else f"{value:.{digits}g}*{expression}")
    return "+".join(terms).replace("+-", "-") or "0"


def nodeset_lines(nodes, coefficients, rename):
    lines = []
    for index, node in enumerate(nodes):
        body = sum_of_terms(coefficients[:, index])
        for name in rename(node):
            lines.append(f".nodeset v({name})={{{body}}}")
    return lines


def dropout_params(asked):
    """The asked vpre and the dropout terms' weight as ngspice parameters."""
    return (f".param ns_ask={{{sum_of_terms(asked, 6)}}}\n"
            f".param ns_d={{max(0, min(1, 1-(nodeset_vdd-ns_ask)/{DROPOUT_SPAN_V:g}))}}\n")


def macro_names(node):
    """The same node in the loop bench, where the macro is instantiated bare with its loops broken."""
    if node == "xdut.vtop":
        return ["core_x", "core_y"]
    if node == "xdut.vpre":
        return ["vpre"]
    if node == "xdut.ga":
        return ["pre_x", "pre_y"]
    if node.startswith("xdut.xmacro."):
        return ["xdut." + node[len("xdut.xmacro."):]]
    return [node]


ACTIVE_FILES = (("nodeset.spice", lambda node: [node]), ("nodeset_macro.spice", macro_names))
# the power-down state on the same surface at code 32; the trim nodes are left free
POWERDOWN_FILES = (("nodeset_pd.spice", lambda node: [node]),)


def write_nodesets(walks, folder, files=ACTIVE_FILES, kind="walks", dropout=True):
    nodes, coefficients, worst, asked = fit(walks, dropout)
    generated = (f"* generated by `python3 -m rigor_vref.nodesets fit` from the {kind} of "
                 + ", ".join(walk["corner"] for walk in walks) + "; do not edit\n")
    params = FEATURE_PARAMS + (dropout_params(asked) if asked is not None else "")
    for name, rename in files:
        text = generated + params + "\n".join(nodeset_lines(nodes, coefficients, rename)) + "\n"
        (Path(folder) / name).write_text(text)
    return nodes, worst


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set: run this through signoff")
    return value


def main_walk(args):
    corner = environment("SIGNOFF_CORNER")
    process = environment("SIGNOFF_PROCESS")
    if process not in PROCESS_SHIFT:
        raise SpiceError(f"process {process} has no shift in the fit (tt, ss, ff)")
    walker = Walker(environment("SIGNOFF_DIR"), Path(environment("SIGNOFF_HEADER")).read_text(),
                    environment("SIGNOFF_NETLIST"), args.jobs)
    points, failed = walker.walk_powerdown() if args.powerdown else walker.walk()
    WALK_FOLDER.mkdir(parents=True, exist_ok=True)
    record = {"corner": corner, "process": process, "shift": PROCESS_SHIFT[process],
              "points": [[temp, supply, code, voltages] for (temp, supply, code), voltages in sorted(points.items())],
              "failed": sorted(failed)}
    (WALK_FOLDER / f"{corner}{'_pd' if args.powerdown else ''}.json").write_text(json.dumps(record))
    print(f"points = {len(points)}")
    print(f"failed = {len(failed)}")
    return 0


def load_walks(suffix):
    walks = []
    for corner in CORNERS:
        path = WALK_FOLDER / f"{corner}{suffix}.json"
        try:
            walk = json.loads(path.read_text())
            if walk.get("corner") != corner or not walk.get("points"):
                raise ValueError("no points of this corner")
        except (OSError, ValueError) as error:
            raise SpiceError(f"{path}: no usable walk ({error}); run `make nodesets`") from None
        walks.append(walk)
    return walks


def main_fit(args):
    nodes, worst = write_nodesets(load_walks(""), args.out)
    print(f"{len(nodes)} nodes; fit error median {np.median(worst) * 1e3:.2f} mV, worst {worst.max() * 1e3:.1f} mV"
          f" at {nodes[int(np.argmax(worst))]}")
    nodes, worst = write_nodesets(load_walks("_pd"), args.out, POWERDOWN_FILES, "power-down walks", dropout=False)
    print(f"power-down: {len(nodes)} nodes; fit error median {np.median(worst) * 1e3:.2f} mV,"
          f" worst {worst.max() * 1e3:.1f} mV at {nodes[int(np.argmax(worst))]}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rigor_vref.nodesets")
    commands = parser.add_subparsers(dest="command", required=True)
    walk = commands.add_parser("walk", help="walk one corner (a signoff command bench)")
    walk.add_argument("--jobs", type=int, default=2)
    walk.add_argument("--powerdown", action="store_true", help="the power-down state with pd high")
    fitting = commands.add_parser("fit", help="fit the walks into the benches' nodeset files")
    fitting.add_argument("--out", default=str(ROOT / "benches"))
    args = parser.parse_args(argv)
    try:
        return main_walk(args) if args.command == "walk" else main_fit(args)
    except SpiceError as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
