#!/usr/bin/env python3
"""Run the stock OpenROAD flow on vref_ctrl, then time and count the result."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = "sky130hd/vref_ctrl/base"
CORNERS = ("slow", "slow_cold", "fast")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def last_count(log, pattern, what):
    found = re.findall(pattern, read_text(log))
    if not found:
        raise FlowError(f"{log}: no {what}")
    return int(found[-1])


def count_drc(report, log):
    """Violations in the router's DRC report, checked against its log."""
    count = 0
    expect = "type"
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:") and expect in ("type", "next"):
            count += 1
            expect = "srcs"
        elif line.startswith("\tsrcs:") and expect == "srcs":
            expect = "bbox"
        elif re.match(r"\t(congestion information|comment):", line) and expect in ("bbox", "next"):
            pass
        elif re.match(r"\tbbox = \(.*\) - \(.*\) on Layer \S+$", line) and expect in ("srcs", "bbox"):
            expect = "next"
        else:
            raise FlowError(f"{report}:{number}: unexpected line: {line!r}")
    if expect not in ("type", "next"):
        raise FlowError(f"{report}: ends inside a violation")
    logged = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "final violation count")
    if logged != count:
        raise FlowError(f"{report}: {count} violations listed, {log} says {logged}")
    return count


def count_antennas(report, log):
    """Nets that break an antenna rule, checked against the log."""
    nets = []
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("Net: "):
            nets.append(False)
        elif not nets:
            raise FlowError(f"{report}:{number}: a line outside any net: {line!r}")
        elif re.match(r"  Pin: +\S+ \(\S+\)$|    Layer: \S+$|      (Partial|Cumulative) area ratio: +[\d.]+$", line):
            pass
        elif re.match(r"      Required ratio: +[\d.]+ \([\w ]+\)", line):
            nets[-1] = nets[-1] or line.rstrip().endswith("(VIOLATED)")
        else:
            raise FlowError(f"{report}:{number}: unexpected line: {line!r}")
    if not all(nets):
        raise FlowError(f"{report}: a listed net has no violated ratio")
    logged = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net count")
    if logged != len(nets):
        raise FlowError(f"{report}: {len(nets)} nets listed, {log} says {logged}")
    return len(nets)


def read_slacks(text):
    """setup_slack_ns and hold_slack_ns from one corner's timing run."""
    slacks = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(setup_slack_ns|hold_slack_ns) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in slacks:
            raise FlowError(f"{name} printed twice")
        try:
            slacks[name] = float(value)
        except ValueError:
            raise FlowError(f"{name}: not a number: {value!r}") from None
        if not math.isfinite(slacks[name]):
            raise FlowError(f"{name}: not finite: {value}")
    missing = {"setup_slack_ns", "hold_slack_ns"} - set(slacks)
    if missing:
        raise FlowError(f"no {', '.join(sorted(missing))} in the timing output")
    return slacks


def make(flow_home, *targets, log=None):
    command = ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}", *targets]
    # run outside the flow's own tree, which it would otherwise write to
    output = open(log, "w") if log else subprocess.PIPE
    try:
        result = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT, text=True)
    finally:
        if log:
            output.close()
    if result.returncode != 0:
        where = f", see {log}" if log else ""
        raise FlowError(f"make {' '.join(targets) or 'all'} failed (exit {result.returncode}){where}")
    return result.stdout


def liberty(flow_home, corner):
    name = f"{corner.upper()}_LIB_FILES"
    text = make(flow_home, f"print-{name}")
    match = re.search(rf"^{name}: (\S+)\s*$", text, re.MULTILINE)
    if not match or not Path(match.group(1)).is_file():
        raise FlowError(f"{CONFIG}: {name} names no single Liberty file")
    return match.group(1)


def time_corner(corner, lib):
    results = WORK / "results" / DESIGN
    env = dict(os.environ, CTRL_ODB=str(results / "6_final.odb"), CTRL_SPEF=str(results / "6_final.spef"),
               CTRL_LIBERTY=lib, CTRL_SDC=str(SDC))
    log = WORK / f"sta_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(STA)],
                                cwd=WORK, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed (exit {result.returncode}), see {log}")
    return read_slacks(read_text(log))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", action="store_true", help="time and count the last run without running the flow")
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder", file=sys.stderr)
        return 1
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            print(f"{tool} is not on PATH", file=sys.stderr)
            return 1

    # the flow
    WORK.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        if not args.keep:
            for folder in ("logs", "objects", "reports", "results"):
                shutil.rmtree(WORK / folder, ignore_errors=True)
            make(flow_home, log=WORK / "flow.log")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {time.monotonic() - start:.0f} s", file=sys.stderr)

    figures = {}
    failed = False

    # routing violations
    reports = WORK / "reports" / DESIGN
    route_log = WORK / "logs" / DESIGN / "5_2_route.log"
    try:
        figures["violations"] = (count_drc(reports / "5_route_drc.rpt", route_log)
                                 + count_antennas(reports / "drt_antennas.log", route_log))
    except FlowError as error:
        print(f"violations: {error}", file=sys.stderr)
        failed = True

    # timing, one corner at a time
    for corner in CORNERS:
        try:
            slacks = time_corner(corner, liberty(flow_home, corner))
        except FlowError as error:
            print(f"{corner}: {error}", file=sys.stderr)
            failed = True
            continue
        figures[f"setup_slack_{corner}_ns"] = slacks["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold_slack_ns"]

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow and timing: {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
