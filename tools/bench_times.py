#!/usr/bin/env python3
"""Run time of each bench in signoff runs, against the budget of CI"""

import json
import os
import sys

# Minutes that the runs of each bench may take in one CI run, one ngspice thread a run. A run's
# time is the span of its folder's files, which is its CPU time while no more runs than cores go
# at once; .ci/run also prints the user and system time of the signoff runs.
BUDGET_MIN = {
    "coincidence/function": 22.0,
    "coincidence/window": 44.0,
    "coincidence/threshold": 50.0,
    "coincidence/startup": 4.0,
    "coincidence/stability": 2.0,
    "coincidence/noise": 1.0,
    "coincidence/tia": 2.0,
    "coincidence/logic": 1.5,
    "coincidence/model": 11.5,
    "coincidence/flow": 3.0,
    "window_slow/window": 44.0,
    "crossed/stability": 4.0,
    "crossed/tia": 4.0,
    "crossed/core": 3.0,
    "core/core": 4.0,
}
TOTAL_BUDGET_MIN = 200.0


def run_folders(spec):
    for root, _dirs, files in os.walk(spec):
        if "run.log" in files or "command.log" in files:
            yield root, files


def bench_seconds(report_path):
    """{config/bench: seconds} from the file times of each run folder beside a report."""
    if not os.path.isfile(report_path):
        raise FileNotFoundError(f"no report {report_path}")
    with open(report_path) as handle:
        report = json.load(handle)
    name = report.get("name", os.path.basename(os.path.dirname(report_path)))
    spec = os.path.join(os.path.dirname(report_path), "spec")
    totals = {}
    for folder, files in sorted(run_folders(spec)):
        stamps = [os.path.getmtime(os.path.join(folder, file_name)) for file_name in files]
        bench = os.path.relpath(folder, spec).split(os.sep)[0]
        key = f"{name}/{bench}"
        totals[key] = totals.get(key, 0.0) + max(stamps) - min(stamps)
    return report.get("verdict", "?"), totals


def main(report_paths):
    totals = {}
    for path in report_paths:
        try:
            verdict, seconds = bench_seconds(path)
        except (FileNotFoundError, ValueError) as error:
            print(f"bench_times: {error}", file=sys.stderr)
            return 1
        print(f"bench_times: {path}, verdict {verdict}, {len(seconds)} benches")
        totals.update(seconds)
    if not totals:
        print("bench_times: no bench run was found", file=sys.stderr)
        return 1
    print(f"{'bench':28s} {'minutes':>8s} {'budget':>8s}")
    for key in sorted(set(totals) | set(BUDGET_MIN)):
        minutes = totals.get(key, 0.0) / 60
        budget = BUDGET_MIN.get(key)
        flag = "  over its share" if budget is not None and minutes > budget else ""
        shown = f"{budget:8.1f}" if budget is not None else "       -"
        print(f"{key:28s} {minutes:8.1f} {shown}{flag}")
    total = sum(totals.values()) / 60
    verdict = "within" if total <= TOTAL_BUDGET_MIN else "OVER"
    print(f"bench run time: {total:.1f} min in all, {verdict} the {TOTAL_BUDGET_MIN:.0f} min budget")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["build/signoff/coincidence/report.json"]))
