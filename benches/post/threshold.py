"""Threshold bench figures"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import schedule  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

NS = 1e-9
DECISION = {"one": "v(dec_one)", "strobe": "v(dec_strobe)"}


def unit_current(table):
    """Mean current of the twelve pixel unit sources, each read while it is on alone."""
    time = table["time"]
    currents = [waveform.mean_between(time, waveform.column(table, f"i(vpixel{pixel})"), start * NS, stop * NS)
                for pixel, (_on, _off, start, stop) in enumerate(schedule.threshold_unit_windows())]
    middle = float(numpy.median(currents))
    if middle <= 0:
        raise MeasureError(f"the pixel unit sources sink no current ({middle:g} A)")
    for pixel, current in enumerate(currents):
        if not 0.5 * middle < current < 1.5 * middle:
            raise MeasureError(f"pixel {pixel} sinks {current * 1e6:.3f} uA against a median of {middle * 1e6:.3f} uA")
    return float(numpy.mean(currents))


def crossing_level(table, half, name, start_ns, stop_ns, rising, unit):
    """Ramp current, in units, at the one DEC edge inside a ramp segment."""
    time = table["time"]
    low, high = start_ns * NS, stop_ns * NS
    edges = waveform.crossings(time, waveform.column(table, DECISION[name]), half, 1 if rising else -1)
    found = edges[(edges >= low) & (edges <= high)]
    if len(found) != 1:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"{len(found)} {direction} {name} edges in the ramp from {start_ns} to {stop_ns} ns")
    return waveform.value_at(time, waveform.column(table, "i(vramp_meter)"), found[0]) / unit


def thresholds(table, half, ramps, unit):
    """{(name, trimmed): (threshold, hysteresis)} from each up and down ramp pair."""
    levels = {}
    for name, trimmed, start, stop, begin, end in ramps:
        rising = end > begin
        level = crossing_level(table, half, name, start, stop, rising, unit)
        levels.setdefault((name, trimmed), {})[rising] = level
    result = {}
    for key, pair in levels.items():
        if set(pair) != {True, False}:
            raise MeasureError(f"{key[0]} needs an up and a down ramp")
        result[key] = (0.5 * (pair[True] + pair[False]), pair[True] - pair[False])
    return result


def figures(table):
    time = table["time"]
    half = 0.5 * float(numpy.max(waveform.column(table, "v(vdd)")))
    ramps = schedule.threshold_ramps()

    # check each ramp ran in the state it is meant for
    done = waveform.crossings(time, waveform.column(table, "v(cal_done)"), half, 1)
    if len(done) == 0:
        raise MeasureError("CAL_DONE never rises")
    for name, trimmed, start, stop, _begin, _end in ramps:
        if trimmed != (done[0] < start * NS):
            raise MeasureError(f"CAL_DONE at {done[0] / NS:.1f} ns overlaps the {name} ramp at {start} ns")

    unit = unit_current(table)
    print(f"unit current {unit * 1e6:.4f} uA, the mean of {schedule.PIXELS} pixel sources each on alone", flush=True)
    result = thresholds(table, half, ramps, unit)
    nominal = schedule.THRESHOLD_NOMINAL
    values = [(f"untrimmed_{name}", result[(name, False)][0] - nominal[name]) for name in nominal]
    values += [(f"error_{name}", result[(name, True)][0] - nominal[name]) for name in nominal]
    values += [("hysteresis", result[(name, True)][1]) for name in nominal]
    return values


if __name__ == "__main__":
    waveform.main("threshold.dat", figures)
