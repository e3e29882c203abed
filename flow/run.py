#!/usr/bin/env python3
# Cherm trim register flow

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "cherm_trim"
PLATFORM = "ihp-sg13g2"
START = time.monotonic()


class FlowError(Exception):
    pass


def say(message):
    print(f"flow: {message}", flush=True)


def run(command, log, env=None, watch=None):
    """Run a tool into its log, echoing the lines that match watch."""
    say(f"running {command[0]}, log {log}")
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=env, cwd=ROOT)
        for line in process.stdout:
            out.write(line)
            if watch and re.search(watch, line):
                say("  " + line.rstrip())
        status = process.wait()
    if status != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} stopped with status {status}, see {log}")
    return Path(log).read_text()


def read_number(text, pattern, what):
    """Return the one number that pattern finds in text, or stop."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"found {len(found)} readings of {what}, expected one")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} reads {found[0]}, so nothing is constrained")
    return value


def check_tools():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def run_flow(home, work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    start = time.monotonic()
    run(command, work / "flow.log", watch=r"^Running \S+, stage ")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"stock flow took {wall:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU")


def count_drc(report, log):
    """Count the violations in the detailed router's final report, and check them against its log."""
    if not report.is_file() or not log.is_file():
        raise FlowError(f"{report} or {log} is missing")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))

    # An empty report also follows a crash, so the router's last count must agree with it
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise FlowError(f"{log} holds no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"{report} lists {listed} violations and {log} counts {counts[-1]}")
    return listed


def time_corner(corner, liberty, results, work):
    env = dict(os.environ,
               TIMING_LIBERTY=str(liberty),
               TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(FLOW / "cherm_trim.sdc"))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "timing.tcl")],
               work / f"timing_{corner}.log", env=env)
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"openroad reported an error while timing the {corner} corner")
    if re.search(r"unconstrained endpoint|unclocked register", text):
        raise FlowError(f"the SDC leaves endpoints or registers untimed at the {corner} corner")
    setup = read_number(text, r"^worst setup slack (\S+) ns$", f"setup slack at {corner}")
    hold = read_number(text, r"^worst hold slack (\S+) ns$", f"hold slack at {corner}")
    say(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    return setup, hold


def count_antennas(results, work):
    env = dict(os.environ, ANTENNA_ODB=str(results / "6_final.odb"))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "antennas.tcl")],
               work / "antennas.log", env=env)
    return int(read_number(text, r"^antenna violations (\d+)$", "antenna violations"))


def main():
    home = check_tools()
    outside = os.environ.get("SIGNOFF_DIR")
    work = (Path(outside) if outside else ROOT / "build") / "flow"
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    libraries = home / "platforms" / PLATFORM / "lib"

    run_flow(home, work)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    figures = {}
    figures["setup_slack_slow_ns"], figures["hold_slack_slow_ns"] = time_corner(
        "slow", libraries / "sg13g2_stdcell_slow_1p08V_125C.lib", results, work)
    figures["setup_slack_fast_ns"], figures["hold_slack_fast_ns"] = time_corner(
        "fast", libraries / "sg13g2_stdcell_fast_1p32V_m40C.lib", results, work)
    figures["drc_violations"] = count_drc(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    figures["antenna_violations"] = count_antennas(results, work)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"done in {time.monotonic() - START:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
