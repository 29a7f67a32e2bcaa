#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "flow"
WORK = ROOT / "build" / "flow"
LOG = WORK / "flow.log"
RESULTS = WORK / "results" / "sky130hd" / "search" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "search" / "base"
LOGS = WORK / "logs" / "sky130hd" / "search" / "base"
CORNERS = ("slow", "fast")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations",
                  "max_capacitance_violations", "max_fanout_violations",
                  "antenna_violations", "cells")
CORES = 2


class FlowError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def read_figures(path, names):
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    found = {}
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{index}"
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise FlowError(f"{where}: unreadable line {line!r}")
        name, text = match.groups()
        if name in found:
            raise FlowError(f"{where}: {name} given twice")
        found[name] = number(text, where)
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return found


def count_route_drc(report, log):
    # the report lists what the router's last pass left, and its log must give the same count
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path}: report missing")
    listed = 0
    for index, line in enumerate(report.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not (listed and line[0].isspace()):
            raise FlowError(f"{report}:{index}: unreadable line {line!r}")
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", log.read_text(), re.M)
    if not counts:
        raise FlowError(f"{log}: no violation count from the detailed router")
    logged = number(counts[-1], log)
    if logged != listed:
        raise FlowError(f"{report}: {listed} violations listed, but the router's log ends at {counts[-1]}")
    return listed


def judge(figures, drc):
    antennas = {figures[corner]["antenna_violations"] for corner in CORNERS}
    if len(antennas) != 1:
        raise FlowError(f"antenna counts differ between corners: {sorted(antennas)}")
    for corner in CORNERS:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            # the timer gives a huge slack when no path is constrained
            if abs(figures[corner][name]) > 1e3:
                raise FlowError(f"{corner}: {name} {figures[corner][name]:g} means no constrained path")
    electrical = sum(figures[corner][name] for corner in CORNERS for name in
                     ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"))
    return {
        "violations": int(drc + antennas.pop() + electrical),
        "setup_slack_ns": min(figures[corner]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(figures[corner]["hold_slack_ns"] for corner in CORNERS),
    }


def make(targets, log, extra=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    # home, temporary and runtime folders of the tools stay inside build/flow
    private = {}
    for name, folder in (("HOME", "home"), ("TMPDIR", "tmp"), ("XDG_RUNTIME_DIR", "runtime")):
        path = WORK / folder
        path.mkdir(mode=0o700, exist_ok=True)
        private[name] = str(path)
    # the flow's own makefile fails under a parallel make's job server, so the caller's make settings stay out
    inherited = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment = dict(inherited, PYTHONDONTWRITEBYTECODE="1", **private, **(extra or {}))
    command = ["make", f"--file={flow_home}/Makefile", f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", *targets]
    log.write(f"$ {' '.join(command)}\n")
    log.flush()
    # the flow runs from inside build/flow, so files that its tools drop in the working folder stay there
    result = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"make {' '.join(targets)} failed ({result.returncode}), see {log.name}")


def run():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    if not (ROOT / "rtl" / "search.sv").is_file():
        raise FlowError("rtl/search.sv missing")

    with LOG.open("w") as log:
        # synthesis to finish
        say(f"flow: synthesis to finish, log in {LOG.relative_to(ROOT)}")
        start = time.monotonic()
        make(["finish"], log)
        say(f"flow: finished in {(time.monotonic() - start) / 60:.1f} min")
        if not (RESULTS / "6_final.odb").is_file():
            raise FlowError("6_final.odb missing after the flow")
        if not (RESULTS / "6_final.spef").is_file():
            say("flow: no 6_final.spef, the reports estimate parasitics from the global route")

        # one timing session for each corner
        figures = {}
        for corner in CORNERS:
            path = WORK / f"figures_{corner}.txt"
            make(["run"], log, {"RUN_SCRIPT": str(HERE / "report.tcl"),
                                "RUN_LOG_NAME_STEM": f"7_report_{corner}",
                                "REPORT_CORNER": corner, "REPORT_FIGURES": str(path)})
            figures[corner] = read_figures(path, CORNER_FIGURES)
            say(f"flow: {corner} " + ", ".join(f"{name} {value:g}" for name, value in figures[corner].items()))

    drc = count_route_drc(REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.log")
    say(f"flow: {drc} detailed-route violations")
    return judge(figures, drc)


def main():
    try:
        result = run()
    except (FlowError, OSError) as error:
        say(f"flow: {error}")
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
