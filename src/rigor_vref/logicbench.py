"""Logic bench: the controller's reset test in Icarus, then the controller around the macro's model in ngspice.

Run by signoff as a command bench from the project's root at the typical corner. The
model's card comes from the model bench's own fit of the transistors, run here again
with the same code, netlists and corner, since benches share no results. Prints
'name = value' lines and exits non-zero when a simulation fails or the record cannot
be judged.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import modelbench
from .measure import MeasureError, read_wrdata
from .modelfit import FitError
from .spice import SpiceError, run_ngspice

RTL = Path("rtl/vref_ctrl.sv")
RESET_BENCH = Path("benches/logic/reset_tb.sv")
DECK = Path("benches/logic/logic.sp")
MODEL = Path("build/model/vref.osdi")
CARD = "model_card.spice"
# the stimulus must clear each supply threshold of the card by this much
THRESHOLD_ROOM_V = 0.05
# the dip goes this far below the supply at which vok falls
DIP_DEPTH_V = 0.1

WAIT_S = 40e-6
SETTLE_BAND_V = 1.2e-3
# ready follows vok or pd through the bridges and an asynchronous clear, far inside a clock period
DROP_S = 20e-9
# a write while active must leave vref where it was, within the model's numerical noise
HELD_V = 0.1e-3
# a phase whose end still moves by more than this over its last microseconds has no final value
SETTLED_V = 0.1e-3
SETTLED_WINDOW_S = 5e-6
WRITE_IDLE_CODE = 40
MID_CODE = 32

SCHEDULE = ["dvdd", "release", "write_idle", "wake", "write_active", "dip", "sleep", "brownout", "late_wake",
            "late_supply", "stop"]
# ngspice carries on when Icarus cannot load or run the controller, so its complaints end the run
COSIM_FAILURES = re.compile(r"unable to open|error|warning|\$stop|\$fatal", re.IGNORECASE)
VECTORS = ["v(vref)", "v(vok)", "v(vdda)", "v(pd)", "v(ready)"] + [f"v(trim{bit})" for bit in range(6)]


class BenchError(Exception):
    """A run that failed, or a record that cannot tell whether the controller works."""


def parse_reset(output):
    """Checks and failures that the reset testbench printed."""
    counts = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*reset (checks|failures) = (.*?)\s*", line)
        if match is None:
            continue
        if not match.group(2).isdigit():
            raise BenchError(f"reset test: unparsed line '{line.strip()}'")
        counts[match.group(1)] = int(match.group(2))
    for name in ("checks", "failures"):
        if name not in counts:
            raise BenchError(f"reset test printed no {name} count")
    if counts["checks"] == 0:
        raise BenchError("reset test made no checks")
    return counts["checks"], counts["failures"]


def read_schedule(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    schedule = {}
    for line in filter(str.strip, lines):
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            schedule[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"{path}: unparsed line '{line.strip()}'") from None
    missing = [name for name in SCHEDULE if name not in schedule]
    if missing:
        raise BenchError(f"{path}: no time for {', '.join(missing)}")
    return schedule


def crossings(time, values, level, rising):
    """Interpolated instants at which values pass level upward (rising) or downward."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_between(instants, start, stop):
    inside = instants[(instants >= start) & (instants < stop)]
    return float(inside[0]) if inside.size else None


def last_before(instants, moment):
    before = instants[instants <= moment]
    return float(before[-1]) if before.size else None


class Record:
    """The run's waveforms, with the logic levels and edges that the checks use."""

    def __init__(self, vectors, dvdd):
        missing = [name for name in ["time"] + VECTORS if name not in vectors]
        if missing:
            raise BenchError(f"the record has no {', '.join(missing)}")
        self.time = np.asarray(vectors["time"], dtype=float)
        if np.any(np.diff(self.time) < 0):
            raise BenchError("the record's time runs backwards")
        self.vectors = vectors
        self.level = dvdd / 2
        self.edges = {}
        for name in ("pd", "vok", "ready"):
            wave = vectors[f"v({name})"]
            self.edges[name] = (crossings(self.time, wave, self.level, True),
                                crossings(self.time, wave, self.level, False))

    def rises(self, name):
        return self.edges[name][0]

    def falls(self, name):
        return self.edges[name][1]

    def value(self, name, moment):
        return float(np.interp(moment, self.time, self.vectors[f"v({name})"]))

    def high(self, name, moment):
        return self.value(name, moment) >= self.level

    def code(self, moment):
        return sum(int(self.high(f"trim{bit}", moment)) << bit for bit in range(6))


class Checker:
    def __init__(self, record, schedule):
        self.record = record
        self.schedule = schedule
        self.failures = []
        self.waits = []
        self.drops = []

    def fail(self, moment, what):
        self.failures.append(f"{moment * 1e6:.3f} us: {what}")

    def expect(self, condition, moment, what):
        if not condition:
            self.fail(moment, what)
        return condition

    def stimulus(self, moment, what):
        """An event that the model alone must produce: without it the case tests nothing."""
        if moment is None:
            raise BenchError(what)
        return moment

    def run(self):
        self.reset()
        self.wake()
        self.write_active()
        self.dip()
        self.late_vok()
        self.every_ready_rise()
        self.every_drop()
        self.settled_when_ready()
        return self.failures

    def reset(self):
        moment = self.schedule["release"] - 0.1e-6
        record = self.record
        self.expect(record.high("pd", moment), moment, "pd is not high in reset")
        self.expect(not record.high("ready", moment), moment, "ready is high in reset")
        self.expect(record.code(moment) == MID_CODE, moment, f"trim is {record.code(moment)} in reset, not {MID_CODE}")

    def wake(self):
        record, start, stop = self.record, self.schedule["wake"], self.schedule["write_active"]
        code = record.code(start)
        self.expect(code == WRITE_IDLE_CODE, start, f"trim is {code} after the write in power-down, "
                    f"not {WRITE_IDLE_CODE}")
        pd_fall = first_between(record.falls("pd"), start, stop)
        if not self.expect(pd_fall is not None, start, "wake: pd never falls after enable"):
            return
        self.stimulus(first_between(record.rises("vok"), pd_fall, stop), "wake: vok never rises after pd falls")
        self.expect(first_between(record.rises("ready"), start, stop) is not None, start, "wake: ready never rises")

    def write_active(self):
        record, start, stop = self.record, self.schedule["write_active"], self.schedule["dip"]
        before = start - 0.5e-6
        if not self.expect(record.high("ready", before), before, "ready is not high before the write while active"):
            return
        window = (record.time >= before) & (record.time < stop)
        for bit in range(6):
            wave = record.vectors[f"v(trim{bit})"][window]
            if np.any((wave >= record.level) != (wave[0] >= record.level)):
                self.fail(start, f"trim{bit} moves on a write while active")
        vref = record.vectors["v(vref)"][window]
        moved = np.max(np.abs(vref - record.value("vref", before)))
        self.expect(moved <= HELD_V, start, f"vref moves by {moved * 1e3:.3f} mV on a write while active")
        ready = record.vectors["v(ready)"][window]
        self.expect(np.all(ready >= record.level), start, "ready falls on a write while active")

    def dip(self):
        record, start, stop = self.record, self.schedule["dip"], self.schedule["sleep"]
        self.expect(record.high("ready", start), start, "ready is not high before the supply dip")
        vok_fall = self.stimulus(first_between(record.falls("vok"), start, stop),
                                 "dip: vok never falls, so the case tests nothing")
        vok_back = self.stimulus(first_between(record.rises("vok"), vok_fall, stop), "dip: vok never returns")
        self.expect(first_between(record.rises("ready"), vok_back, stop) is not None, vok_back,
                    "dip: ready never rises again after vok returns")

    def late_vok(self):
        record = self.record
        sleep, wake, stop = self.schedule["sleep"], self.schedule["late_wake"], self.schedule["stop"]
        self.expect(first_between(record.rises("pd"), sleep, wake) is not None, sleep,
                    "late vok: pd never rises when enable falls")
        pd_fall = first_between(record.falls("pd"), wake, stop)
        if not self.expect(pd_fall is not None, wake, "late vok: pd never falls after enable"):
            return
        vok_rise = self.stimulus(first_between(record.rises("vok"), pd_fall, stop),
                                 "late vok: vok never rises after the supply returns")
        if vok_rise - pd_fall < WAIT_S:
            raise BenchError(f"late vok: vok rises {(vok_rise - pd_fall) * 1e6:.1f} us after pd falls, "
                             f"so the case cannot tell the two apart")
        self.expect(first_between(record.rises("ready"), vok_rise, stop) is not None, vok_rise,
                    "late vok: ready never rises after vok")

    def every_ready_rise(self):
        """ready rises only with pd low and vok high, 40 us after the later of the two began."""
        record = self.record
        for rise in record.rises("ready"):
            if record.high("pd", rise) or not record.high("vok", rise):
                self.fail(rise, "ready rises with pd high or vok low")
                continue
            starts = [last_before(record.falls("pd"), rise), last_before(record.rises("vok"), rise)]
            begun = max(start if start is not None else float(record.time[0]) for start in starts)
            wait = rise - begun
            self.waits.append(wait)
            self.expect(wait >= WAIT_S, rise, f"ready rises {wait * 1e6:.2f} us after pd low and vok high")

    def every_drop(self):
        """ready falls at once when vok falls or pd rises."""
        record = self.record
        for name, edges in (("vok", record.falls("vok")), ("pd", record.rises("pd"))):
            for edge in edges:
                if not record.high("ready", edge):
                    continue
                fall = first_between(record.falls("ready"), edge, np.inf)
                delay = np.inf if fall is None else fall - edge
                self.drops.append(delay)
                self.expect(delay <= DROP_S, edge, f"ready is still high {delay * 1e9:.1f} ns after {name} changed")

    def settled_when_ready(self):
        """Between stimulus events and pd edges, ready is never high while vref is outside the band of the phase's end."""
        record = self.record
        # pd moves the macro's target, so its edges end phases too
        events = {self.schedule[name] for name in SCHEDULE if name != "dvdd"}
        events |= set(record.rises("pd")) | set(record.falls("pd"))
        bounds = sorted(moment for moment in events | {0.0} if moment <= self.schedule["stop"])
        vref, ready = record.vectors["v(vref)"], record.vectors["v(ready)"]
        for start, stop in zip(bounds[:-1], bounds[1:]):
            phase = (record.time >= start) & (record.time < stop)
            if not np.any(phase & (ready >= record.level)):
                continue
            tail = phase & (record.time >= stop - SETTLED_WINDOW_S)
            if np.count_nonzero(tail) < 2:
                raise BenchError(f"the phase from {start * 1e6:.1f} us has too few samples at its end")
            spread = np.ptp(vref[tail])
            if not self.expect(spread <= SETTLED_V, stop, f"vref still moves by {spread * 1e3:.3f} mV at the end "
                               f"of a phase in which ready is high"):
                continue
            final = vref[tail][-1]
            error = np.abs(vref[phase & (ready >= record.level)] - final)
            self.expect(error.max() <= SETTLE_BAND_V, start, f"ready is high with vref {error.max() * 1e3:.3f} mV "
                        f"from the phase's final value")


def judge(folder):
    """Failures of the mixed-signal run in folder, and its figures."""
    schedule = read_schedule(Path(folder) / "schedule.txt")
    try:
        vectors = read_wrdata(Path(folder) / "logic.txt")
    except MeasureError as error:
        raise BenchError(str(error)) from None
    record = Record(vectors, schedule["dvdd"])
    if record.time[-1] < schedule["stop"] * (1 - 1e-6):
        raise BenchError(f"the record ends at {record.time[-1] * 1e6:.1f} us, before {schedule['stop'] * 1e6:.1f} us")
    checker = Checker(record, schedule)
    failures = checker.run()
    if not checker.waits:
        raise BenchError("ready never rose, so the wait was never measured")
    figures = {"wait_us": min(checker.waits) * 1e6}
    if checker.drops:
        figures["drop_ns"] = max(checker.drops) * 1e9
    return failures, figures


def deck_params(text):
    """Plain numeric .param values of a deck; expressions are left out."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)(\w*)\s*", line.strip())
        if match and not match.group(3):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed parameter line '{line.strip()}'") from None
    return found


def card_text(params, deck):
    """The include that gives the deck its model card and the dip's depth, after checking that the
    deck's supply levels clear the card's monitor and dropout thresholds."""
    levels = deck_params(deck)
    missing = [name for name in ("supply", "brownout_low") if name not in levels]
    if missing:
        raise BenchError(f"the logic deck sets no plain {', '.join(missing)}")
    try:
        falling = max(params["vmonitor"], params["vdropout"])
        rising = max(params["vmonitor"] + params["vmonhys"], params["vdropout"] + params["vdrophys"])
        lowest = params["vmonitor"]
    except KeyError as error:
        raise BenchError(f"the model's card has no {error}") from None
    if levels["supply"] < rising + THRESHOLD_ROOM_V:
        raise BenchError(f"the deck's supply {levels['supply']:g} V is too close to the card's rising "
                         f"threshold {rising:.4f} V for vok to rise")
    if levels["brownout_low"] > lowest - THRESHOLD_ROOM_V:
        raise BenchError(f"the brown-out to {levels['brownout_low']:g} V does not reach below the card's "
                         f"monitor at {lowest:.4f} V")
    return "\n".join([modelbench.model_card("vref_model", params),
                      f".param dip_low={falling - DIP_DEPTH_V:.6g}", ""])


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return result.stdout


def reset_test(root, folder):
    program = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(program), str(root / RESET_BENCH), str(root / RTL)], folder,
        folder / "reset_build.log")
    output = run(["vvp", "-n", str(program)], folder, folder / "reset.log")
    return parse_reset(output)


def mixed_signal(root, folder, model, params):
    run(["iverilog", "-g2012", "-o", str(folder / "vref_ctrl.vvp"), str(root / RTL)], folder,
        folder / "controller_build.log")
    shutil.copyfile(model, folder / "vref.osdi")
    deck = (root / DECK).read_text()
    (folder / CARD).write_text(card_text(params, deck))
    (folder / "logic.sp").write_text(deck)
    for stale in ("logic.txt", "schedule.txt"):
        (folder / stale).unlink(missing_ok=True)
    try:
        run_ngspice(folder / "logic.sp", folder / "logic.log")
    except SpiceError as error:
        raise BenchError(str(error)) from None
    for line in (folder / "logic.log").read_text().splitlines():
        if COSIM_FAILURES.search(line):
            raise BenchError(f"ngspice: {line.strip()}, see {folder / 'logic.log'}")
    return judge(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rigor_vref.logicbench")
    parser.add_argument("--model", type=Path, default=MODEL, help="compiled Verilog-A model of the macro")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)

    root = Path.cwd()
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    try:
        try:
            header = Path(modelbench.environment("SIGNOFF_HEADER")).read_text()
            netlist = modelbench.environment("SIGNOFF_NETLIST")
            supply = float(modelbench.environment("SIGNOFF_VDD"))
        except (SpiceError, OSError, ValueError) as error:
            raise BenchError(f"no transistors to fit the model's card to: {error}") from None
        for needed in (RTL, RESET_BENCH, DECK):
            if not (root / needed).is_file():
                raise BenchError(f"{root / needed} is missing: run from the project's root")
        if not args.model.is_file():
            raise BenchError(f"{args.model} is missing: run `make model`")
        for tool in ("iverilog", "vvp", "ngspice"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        folder = folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)

        checks, reset_failures = reset_test(root, folder)
        try:
            fit_folder = folder / "fit"
            fit_folder.mkdir(exist_ok=True)
            params, _ = modelbench.fitted_card(fit_folder, header, netlist, supply)
        except (SpiceError, FitError, MeasureError, OSError, ValueError, KeyError) as error:
            raise BenchError(f"the model's fit failed: {type(error).__name__}: {error}") from None
        failures, figures = mixed_signal(root, folder, args.model.resolve(), params)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"logic bench: {failure}", file=sys.stderr)
    if reset_failures:
        print(f"logic bench: {reset_failures} reset failures, see {folder / 'reset.log'}", file=sys.stderr)
    print(f"reset_failures = {reset_failures}")
    print(f"bench_failures = {len(failures)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"monitor_fall_v = {params['vmonitor']:.4f}")
    print(f"dropout_fall_v = {params['vdropout']:.4f}")
    print(f"failures = {reset_failures + len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
