#!/usr/bin/env python3
"""OpenROAD flow of the calibration logic"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

FLOW_SOURCE = pathlib.Path(__file__).resolve().parent
ROOT = FLOW_SOURCE.parent
CONFIG = FLOW_SOURCE / "config.mk"
SDC = FLOW_SOURCE / "cal_fsm.sdc"
STAGES = ["synth", "floorplan", "place", "cts", "route"]
CORNERS = ["slow", "fast"]

PATH_START = re.compile(r"^Startpoint: ", re.M)
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.M)
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox = )")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)


class ReportError(Exception):
    pass


def read_report(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def worst_slack(text, check):
    """Worst slack in ns of a report_checks report of setup or hold paths"""
    path_type = {"setup": "max", "hold": "min"}[check]
    starts = [match.start() for match in PATH_START.finditer(text)]
    if not starts:
        raise ReportError(f"no {check} path in the report")
    if text[:starts[0]].strip():
        raise ReportError(f"unexpected text before the first path: {text[:starts[0]].strip()[:80]!r}")

    slacks = []
    for begin, end in zip(starts, starts[1:] + [len(text)]):
        path = text[begin:end]
        types = PATH_TYPE.findall(path)
        if types != [path_type]:
            raise ReportError(f"a {check} path has path type {types}, not [{path_type!r}]")
        found = SLACK.findall(path)
        if len(found) != 1:
            raise ReportError(f"a {check} path has {len(found)} slack lines")
        value, state = found[0]
        slack = float(value)
        if (state == "VIOLATED") != value.startswith("-"):
            raise ReportError(f"slack {value} is marked {state}")
        slacks.append(slack)
    return min(slacks)


def count_drc_violations(text):
    """Number of violations in a report of drt::check_drc"""
    violations = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            violations += 1
        elif DRC_DETAIL.match(line):
            if line.strip().startswith("bbox = "):
                boxes += 1
        else:
            raise ReportError(f"unexpected line in the DRC report: {line!r}")
    if boxes != violations:
        raise ReportError(f"{violations} violations but {boxes} boxes in the DRC report")
    return violations


def count_antenna_violations(log):
    """Nets that check_antennas reports as violating, from its log"""
    found = ANTENNA_NETS.findall(log)
    if len(found) != 1:
        raise ReportError(f"{len(found)} antenna summary lines in the log, not 1")
    return int(found[0])


def flow_environment():
    environment = dict(os.environ)

    # Keep the outer make's flags and variables out of the flow's own make
    for name in ["MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"]:
        environment.pop(name, None)

    # Yosys's abc can hang where TERM is unset and TMPDIR is long, so give it a short one
    environment["TMPDIR"] = "/tmp"
    return environment


def flow_make(work, targets, log):
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=flow_environment(),
                                stdout=output, stderr=subprocess.STDOUT)
    return result.returncode


def flow_variables(work, names):
    log = work / "variables.log"
    if flow_make(work, [f"print-{name}" for name in names], log):
        raise RuntimeError(f"cannot read the flow's variables, see {log}")
    values = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise RuntimeError(f"the flow does not set {', '.join(missing)}")
    return values


def run_openroad(script, directory, settings):
    environment = dict(os.environ, **settings, REPORT_DIR=str(directory))
    log = directory / "openroad.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                cwd=directory, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        raise RuntimeError(f"openroad {script.name} exited with {result.returncode}, see {log}")
    return log


def tail(path, lines=30):
    return "\n".join(pathlib.Path(path).read_text(errors="replace").splitlines()[-lines:])


def main():
    parser = argparse.ArgumentParser(description="OpenROAD flow of cal_fsm with slow and fast timing")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "flow")
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    started = time.time()

    for name in ["FLOW_HOME", "PDK_ROOT"]:
        if not os.environ.get(name):
            print(f"flow: {name} is not set", file=sys.stderr)
            return 1

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    try:
        variables = flow_variables(work, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                                          "SLOW_RC_RULES", "FAST_RC_RULES"])
    except RuntimeError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        upper = corner.upper()
        print(f"flow: {corner} corner: {variables[upper + '_LIB_FILES']}, RC {variables[upper + '_RC_RULES']}",
              flush=True)

    # Run the stock flow to the final database
    final_report = os.path.join(variables["LOG_DIR"], "6_report.log")
    for stage, target in [(stage, stage) for stage in STAGES] + [("final", final_report)]:
        stage_started = time.time()
        log = work / f"{stage}.log"
        if flow_make(work, [target], log):
            print(tail(log), file=sys.stderr)
            print(f"flow: {stage} failed, see {log}", file=sys.stderr)
            return 1
        print(f"flow: {stage} done in {time.time() - stage_started:.0f} s", flush=True)

    database = os.path.join(variables["RESULTS_DIR"], "6_final.odb")
    figures = {}
    errors = []

    # Check routing and antennas
    checks = work / "checks"
    checks.mkdir()
    try:
        log = run_openroad(FLOW_SOURCE / "checks.tcl", checks, {"REPORT_ODB": database})
        drc = count_drc_violations(read_report(checks / "drc.rpt"))
        antenna = count_antenna_violations(read_report(log))
        print(f"flow: {drc} routing DRC violations, {antenna} antenna violations", flush=True)
        figures["violations"] = f"{drc + antenna}"
    except (ReportError, RuntimeError) as error:
        errors.append(f"checks: {error}")

    # Time each corner alone
    for corner in CORNERS:
        upper = corner.upper()
        directory = work / "timing" / corner
        directory.mkdir(parents=True)
        settings = {"REPORT_ODB": database, "REPORT_SDC": str(SDC), "REPORT_LIB": variables[upper + "_LIB_FILES"],
                    "REPORT_RC_RULES": variables[upper + "_RC_RULES"]}
        try:
            run_openroad(FLOW_SOURCE / "timing.tcl", directory, settings)
            for check in ["setup", "hold"]:
                slack = worst_slack(read_report(directory / f"{check}.rpt"), check)
                print(f"flow: {corner} {check} slack {slack:.4f} ns", flush=True)
                figures[f"{check}_slack_{corner}_ns"] = f"{slack:.4f}"
        except (ReportError, RuntimeError) as error:
            errors.append(f"{corner} timing: {error}")

    print(f"flow: finished in {time.time() - started:.0f} s", flush=True)
    for error in errors:
        print(f"flow: {error}", file=sys.stderr)

    # Print the figures last
    for name in ["violations"] + [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ["setup", "hold"]]:
        if name in figures:
            print(f"{name} = {figures[name]}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
