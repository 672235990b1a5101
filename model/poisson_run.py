#!/usr/bin/env python3
"""Poisson record of the row model"""

import argparse
import datetime
import json
import math
import multiprocessing
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import bench  # noqa: E402
import fit  # noqa: E402
import poisson  # noqa: E402
import spice  # noqa: E402

RATES_HZ = (0.25e6, 0.5e6, 1e6, 2e6, 4e6)
STROBES = 500
TRIGGERS_PER_SEGMENT = 2000
LIMIT_PCT = 10.0
NS = 1e-9


def segment_task(task):
    """One segment in a worker; a failure comes back as text, so that the record keeps it."""
    folder, params, vdd, rate_hz, seed, duration_s = task
    try:
        return bench.poisson_segment(folder, params, vdd, rate_hz, seed, duration_s)
    except (spice.SpiceError, fit.FitError, ValueError) as error:
        return {"seed": seed, "error": str(error)}


def commit(root):
    """The commit of the working tree, marked when it has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return head + (" with uncommitted changes" if dirty else "")


def score(rate_hz, segments, summary):
    """Window estimates of one rate from its finished segments."""
    pulse_s = summary["widths"]["pixel_pulse_ns"] * NS
    output_s = summary["widths"]["output_pulse_ns"] * NS
    window_s = summary["window_swept_ns"] * NS
    result = bench.score_window(segments, pulse_s, window_s, output_s)
    result["rate_hz"] = rate_hz
    result["relative_error"] = poisson.relative_error(result["model_strobes"])
    result["error_pct"] = fit.error_pct(result["model_window_s"], result["replay_window_s"])
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model_params.json of the model bench")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--record", required=True, help="record to write")
    parser.add_argument("--workers", type=int, default=min(3, os.cpu_count() or 1))
    parser.add_argument("--seed", type=int, default=2)
    parser.add_argument("--strobes", type=int, default=STROBES, help="STROBE events that size each rate")
    parser.add_argument("--command", default="make poisson", help="the command named in the record")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= 3:
        parser.error("use one to three workers")

    summary = json.loads(Path(args.params).read_text())
    params, vdd = summary["model_params"], summary["vdd"]
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_init(folder, spice.compile_model(bench.MODEL_SOURCE, folder))
    started = time.time()

    # segments of each rate, each with its own seed
    tasks = []
    for index, rate_hz in enumerate(RATES_HZ):
        duration = poisson.duration_for(args.strobes, rate_hz, summary["window_swept_ns"] * NS)
        count = max(1, math.ceil(duration * rate_hz * poisson.PIXELS / TRIGGERS_PER_SEGMENT))
        for part in range(count):
            seed = args.seed * 100000 + index * 1000 + part
            tasks.append((str(folder), params, vdd, rate_hz, seed, duration / count))
    print(f"poisson: {len(tasks)} segments at {', '.join(f'{rate / 1e6:g}' for rate in RATES_HZ)} MHz per pixel "
          f"on {args.workers} workers", flush=True)

    # run them, reporting each rate as it completes
    done = {rate: [] for rate in RATES_HZ}
    failures = []
    with multiprocessing.Pool(args.workers) as pool:
        for number, result in enumerate(pool.imap(segment_task, tasks), start=1):
            rate_hz = tasks[number - 1][3]
            if "error" in result:
                failures.append(f"{rate_hz / 1e6:g} MHz, seed {result['seed']}: {result['error']}")
                print(f"poisson: segment {number}/{len(tasks)} failed: {result['error']}", flush=True)
                continue
            done[rate_hz].append(result)
            print(f"poisson: segment {number}/{len(tasks)}, {rate_hz / 1e6:g} MHz, {result['strobes'].size} STROBE, "
                  f"{result['cpu_s']:.1f} s CPU", flush=True)
    cpu = sum(result["cpu_s"] for results in done.values() for result in results)
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024

    # scores
    rows = []
    for rate_hz in RATES_HZ:
        expected = sum(1 for task in tasks if task[3] == rate_hz)
        if len(done[rate_hz]) != expected:
            rows.append({"rate_hz": rate_hz, "missing": expected - len(done[rate_hz])})
            continue
        try:
            rows.append(score(rate_hz, done[rate_hz], summary))
        except ValueError as error:
            failures.append(f"{rate_hz / 1e6:g} MHz: {error}")
            rows.append({"rate_hz": rate_hz, "missing": 0, "error": str(error)})
    scored = [row for row in rows if "error_pct" in row]
    met = len(scored) == len(RATES_HZ) and all(abs(row["error_pct"]) <= LIMIT_PCT for row in scored)

    # record
    widths = summary["widths"]
    lines = [f"Generated by {args.command} on {datetime.date.today().isoformat()} at commit {commit(HERE.parent)}.",
             f"Model parameters from the model bench at {summary['corner']} ({summary['vdd']} V), extracted core:",
             f"{Path(args.params)}.",
             f"Window swept on the transistors: {summary['window_swept_ns']:.3f} ns; pixel pulse "
             f"{widths['pixel_pulse_ns']:.3f} ns, output pulse {widths['output_pulse_ns']:.3f} ns.",
             f"Each rate drives all twelve pixels with seeded Poisson triggers, sized for about {args.strobes} STROBE",
             f"events and split into segments of about {TRIGGERS_PER_SEGMENT} triggers; the seed of a segment is",
             f"{args.seed} * 100000 + 1000 * rate index + segment index.",
             "The window is the STROBE rate over twice the sum of the pair products of the delivered trigger rates;",
             "the replay applies the same estimator to an event-level replay of the same triggers at the swept window,",
             "and the error is that of the model against the replay. The statistical error is one over the square",
             "root of the model's STROBE count.",
             "",
             "| rate (MHz) | segments | triggers | model STROBE | replay STROBE | model window (ns) "
             "| replay window (ns) | error (%) |",
             "|---|---|---|---|---|---|---|---|"]
    table = len(lines) - 2
    for row in rows:
        rate = row["rate_hz"] / 1e6
        if "error_pct" not in row:
            lines.append(f"| {rate:g} | failed | | | | | | |")
            continue
        segments = sum(1 for task in tasks if task[3] == row["rate_hz"])
        window = row["model_window_s"] / NS
        lines.append(f"| {rate:g} | {segments} | {sum(row['counts'])} | {row['model_strobes']} | "
                     f"{row['replay_strobes']} | "
                     f"{window:.3f} +- {window * row['relative_error']:.3f} | {row['replay_window_s'] / NS:.3f} | "
                     f"{row['error_pct']:+.2f} |")
    lines += ["", f"CPU of the ngspice runs: {cpu:.0f} s; peak memory of the largest worker or ngspice run: "
              f"{peak_mb:.0f} MB; wall time "
              f"{time.time() - started:.0f} s on {args.workers} workers."]
    lines += ["Failures: " + ("none" if not failures else "")] + [f"- {failure}" for failure in failures]
    verdict = (f"poisson: every rate within {LIMIT_PCT:g} % of its replay" if met else
               f"poisson: FAILED, {len(failures)} failures, "
               f"{sum(1 for row in scored if abs(row['error_pct']) > LIMIT_PCT)} rates beyond {LIMIT_PCT:g} %")
    lines.append(verdict)
    Path(args.record).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[table:]), flush=True)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
