"""Waveform tables and edge finding"""

import os
import sys

import numpy


class MeasureError(Exception):
    """A bench output that cannot be measured"""


def run_dir():
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no header line starting with 'time'")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no column {name} (have {', '.join(sorted(table))})")
    return table[key]


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, rising (edge=+1) or falling (edge=-1), interpolated."""
    if edge not in (1, -1):
        raise ValueError("edge must be +1 or -1")
    level = numpy.broadcast_to(numpy.asarray(level, dtype=float), signal.shape)
    above = signal > level
    if edge == 1:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for i in index:
        before = signal[i] - level[i]
        after = signal[i + 1] - level[i + 1]
        share = before / (before - after) if after != before else 0.0
        times.append(time[i] + share * (time[i + 1] - time[i]))
    return numpy.array(times)


def pulses(time, signal, level):
    """Pairs (rise, fall) of the pulses above level; a pulse still high at the end has fall = nan."""
    rises = crossings(time, signal, level, 1)
    falls = crossings(time, signal, level, -1)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        result.append((rise, later[0] if len(later) else numpy.nan))
    return result


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} outside the run ({time[0]:g} to {time[-1]:g})")
    return float(numpy.interp(when, time, signal))


def mean_between(time, signal, start, stop):
    """Time average of signal between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run")
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = numpy.interp(grid, time, signal)
    return float(numpy.trapezoid(values, grid) / (stop - start))


def emit(name, value):
    if not numpy.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def main(file_name, figures):
    """Print the figures of the table that a deck wrote; a MeasureError gives a non-zero exit."""
    path = os.path.join(run_dir(), file_name)
    print(f"reading {path}", flush=True)
    try:
        for name, value in figures(read_table(path)):
            emit(name, value)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
