#!/usr/bin/env python3
"""Plot the main waveforms of a whole-row run"""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import schedule  # noqa: E402
import waveform  # noqa: E402

NS = 1e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="function.dat of a function bench run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    try:
        table = waveform.read_table(args.table)
    except waveform.MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    time_ns = table["time"] / NS
    start = schedule.EVENTS_START_NS - 20.0
    shown = time_ns >= start

    def trace(name):
        return waveform.column(table, name)[shown]

    print(f"plot: {args.table} from {start:.0f} ns", flush=True)
    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(10, 9), height_ratios=[3, 1.2, 1.6, 1.2, 1.6])
    when = time_ns[shown]

    # pixel pulses, stacked
    for pixel in range(schedule.PIXELS):
        level = trace(f"v(xrow.xpixel{pixel}.pulse)")
        axes[0].plot(when, level / level.max() * 0.8 + pixel, linewidth=0.8)
    axes[0].set_ylabel("pixel PULSE")
    axes[0].set_yticks(range(schedule.PIXELS))

    axes[1].plot(when, trace("v(sum)") * 1e3, color="black", linewidth=0.8)
    axes[1].set_ylabel("SUM (mV)")

    axes[2].plot(when, trace("v(xrow.xcdc.out_main)"), label="OUT_MAIN", linewidth=0.9)
    axes[2].plot(when, trace("v(xrow.xcdc.out_one)"), label="OUT_ONE", linewidth=0.9)
    axes[2].plot(when, trace("v(xrow.xcdc.out_strobe)"), label="OUT_STROBE", linewidth=0.9)
    axes[2].set_ylabel("TIA out (V)")
    axes[2].legend(loc="lower right", fontsize=7)

    axes[3].plot(when, trace("v(xrow.dec_one)"), label="DEC_ONE", linewidth=0.9)
    axes[3].plot(when, trace("v(xrow.dec_strobe)"), label="DEC_STROBE", linewidth=0.9)
    axes[3].set_ylabel("DEC (V)")
    axes[3].legend(loc="upper right", fontsize=7)

    axes[4].plot(when, trace("v(one)"), label="ONE", linewidth=0.9)
    axes[4].plot(when, trace("v(strobe)") + 0.05, label="STROBE", linewidth=0.9)
    axes[4].plot(when, trace("v(cal_done)"), label="CAL_DONE", linewidth=0.9, linestyle="--")
    axes[4].set_ylabel("outputs (V)")
    axes[4].set_xlabel("time (ns)")
    axes[4].legend(loc="upper right", fontsize=7)

    if args.title:
        axes[0].set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"plot: wrote {args.png}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
