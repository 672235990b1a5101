#!/usr/bin/env python3
"""Wall time of each bench run of a signoff run"""

import json
import os
import sys


def run_folders(spec):
    for root, _dirs, files in os.walk(spec):
        if "run.log" in files or "command.log" in files:
            yield root, files


def main(report_path):
    if not os.path.isfile(report_path):
        print(f"bench_times: no report {report_path}", file=sys.stderr)
        return 1
    with open(report_path) as handle:
        report = json.load(handle)
    spec = os.path.join(os.path.dirname(report_path), "spec")
    totals = {}
    print(f"wall time of each run ({report.get('name', '?')}, verdict {report.get('verdict', '?')})")
    for folder, files in sorted(run_folders(spec)):
        stamps = [os.path.getmtime(os.path.join(folder, name)) for name in files]
        seconds = max(stamps) - min(stamps)
        run = os.path.relpath(folder, spec)
        bench = run.split(os.sep)[0]
        totals[bench] = totals.get(bench, 0.0) + seconds
        print(f"  {run:40s} {seconds:8.1f} s")
    if not totals:
        print("bench_times: no bench run was found", file=sys.stderr)
        return 1
    for bench, seconds in sorted(totals.items()):
        print(f"bench {bench:12s} {seconds:8.1f} s in all runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/coincidence/report.json"))
