#!/usr/bin/env python3
"""Whole-row run at one corner, with progress"""

import argparse
import os
import re
import subprocess
import sys
import time

CONFIG = "signoff/coincidence.toml"
BENCH = "function"
POLL_S = 20.0


def clock_cycles_done(log_path):
    """Clock cycles that the co-simulated logic has reported in the run log, or None."""
    try:
        with open(log_path, "rb") as handle:
            handle.seek(max(0, os.path.getsize(log_path) - 65536))
            tail = handle.read().decode(errors="replace")
    except OSError:
        return None
    found = re.findall(r"^cal_fsm_cosim: (\d+) clock cycles$", tail, re.MULTILINE)
    return int(found[-1]) if found else None


def deck_params(deck_path):
    """Numeric .param values of a deck, in ns where they carry an n suffix."""
    try:
        with open(deck_path) as handle:
            text = handle.read()
    except OSError:
        return {}
    return {name: float(value) for name, value in
            re.findall(r"\b(\w+)=([0-9.]+)n?(?=\s|$)", "\n".join(
                line for line in text.splitlines() if line.startswith(".param")))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    out = os.path.join("build", "signoff", f"row-{args.corner}")
    folder = os.path.join(out, "spec", BENCH, args.corner)
    log_path = os.path.join("build", f"row-{args.corner}.log")
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", args.corner, "--samples", "0", "--out", out]
    print(f"row: {' '.join(command)}", flush=True)
    started = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)

        # report the clock cycles simulated so far, which the logic prints every 10 cycles
        while process.poll() is None:
            time.sleep(POLL_S)
            cycles = clock_cycles_done(os.path.join(folder, "run.log"))
            params = deck_params(os.path.join(folder, "run.sp"))
            total = params.get("reset_cycles", 0) + params.get("clock_cycles", 0)
            minutes = (time.time() - started) / 60
            if cycles is not None and total:
                print(f"row: {cycles} of {total:.0f} clock cycles simulated after {minutes:.1f} min", flush=True)
            else:
                print(f"row: running for {minutes:.1f} min", flush=True)

    # show what the post script found, even when it failed
    post_log = os.path.join(folder, "post.log")
    if os.path.isfile(post_log):
        with open(post_log) as handle:
            sys.stdout.write(handle.read())
    with open(log_path) as handle:
        signoff_lines = handle.read().splitlines()
    for line in signoff_lines:
        print(line)

    # end on the judgement of the function row
    rows = [line for line in signoff_lines if line.startswith("row function")]
    if process.returncode != 0 or not rows:
        print(f"row: FAILED, signoff sim exited {process.returncode} with no function row; see {log_path}")
        return 1
    verdict = rows[-1]
    print(f"row: {'PASS' if ', met ' in verdict else 'FAIL'}: {verdict}")
    return 0 if ", met " in verdict else 1


if __name__ == "__main__":
    sys.exit(main())
