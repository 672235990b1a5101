"""Function bench figures"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402
import schedule  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

NS = 1e-9


def cal_done_time(table, half):
    time = table["time"]
    rises = waveform.crossings(time, waveform.column(table, "v(cal_done)"), half, 1)
    if len(rises) == 0:
        raise MeasureError("CAL_DONE never rises")
    return rises[0]


def cal_cycles(table, half, done):
    """Rising CLK edges from the release of RST_N up to and including the one that raised CAL_DONE."""
    time = table["time"]
    releases = waveform.crossings(time, waveform.column(table, "v(rst_n)"), half, 1)
    if len(releases) == 0:
        raise MeasureError("RST_N is never released")
    clock = waveform.crossings(time, waveform.column(table, "v(clk)"), half, 1)
    edges = clock[(clock > releases[-1]) & (clock < done)]
    if len(edges) == 0:
        raise MeasureError("no clock edge between reset release and CAL_DONE")
    return len(edges)


def decisions(table, half, done, events, window_ns):
    """Count wrong decisions: each event that misses its expected ONE and STROBE pulses,
    and each ONE or STROBE pulse after CAL_DONE outside every event window."""
    time = table["time"]
    one = waveform.crossings(time, waveform.column(table, "v(one)"), half, 1)
    strobe = waveform.crossings(time, waveform.column(table, "v(strobe)"), half, 1)
    one, strobe = one[one > done], strobe[strobe > done]
    errors = 0
    claimed_one = numpy.zeros(len(one), dtype=bool)
    claimed_strobe = numpy.zeros(len(strobe), dtype=bool)
    for start, hits, expected_ones, expected_strobe in events:
        low = start * NS
        high = (start + window_ns) * NS
        if high > time[-1]:
            raise MeasureError(f"event at {start} ns runs past the end of the run")
        in_one = (one >= low) & (one < high)
        in_strobe = (strobe >= low) & (strobe < high)
        claimed_one |= in_one
        claimed_strobe |= in_strobe
        got_ones, got_strobe = int(in_one.sum()), int(in_strobe.sum())
        wrong = got_ones != expected_ones or (got_strobe > 0) != expected_strobe or got_strobe > 1
        offsets = sorted(offset for offset, _pixel in hits)
        expected = f"ONE x{expected_ones}{', STROBE' if expected_strobe else ''}"
        print(f"event {start:.0f} ns, {len(hits)} photons, skew {offsets[-1] - offsets[0]:.1f} ns:"
              f" expect {expected}, got ONE x{got_ones}, STROBE x{got_strobe}"
              f"{'  WRONG' if wrong else ''}", flush=True)
        errors += int(wrong)
    stray = int((~claimed_one).sum() + (~claimed_strobe).sum())
    if stray:
        print(f"{stray} ONE or STROBE pulses outside every event", flush=True)
    return errors + stray


def pulse_widths(table, half, done):
    time = table["time"]
    widths = []
    for pixel in range(schedule.PIXELS):
        signal = waveform.column(table, f"v(xrow.xpixel{pixel}.pulse)")
        for rise, fall in waveform.pulses(time, signal, half):
            if rise > done:
                if numpy.isnan(fall):
                    raise MeasureError(f"pixel {pixel} pulse at {rise:g} s never ends")
                widths.append(fall - rise)
    if not widths:
        raise MeasureError("no pixel pulse after CAL_DONE")
    return widths


def supply_current(table, stop_ns):
    time = table["time"]
    current = waveform.column(table, "i(vdd)")
    stop = stop_ns * NS
    start = stop - schedule.SUPPLY_WINDOW_NS * NS
    return -waveform.mean_between(time, current, start, stop)


def figures(table):
    half = 0.5 * float(numpy.max(waveform.column(table, "v(vdd)")))
    done = cal_done_time(table, half)
    events = schedule.function_events()
    late = done > events[0][0] * NS
    if late:
        print(f"CAL_DONE at {done / NS:.1f} ns, after the first event at {events[0][0]:.0f} ns", flush=True)
    errors = decisions(table, half, done, events, schedule.FUNCTION_WINDOW_NS)
    if late:
        raise MeasureError(f"CAL_DONE at {done / NS:.1f} ns, after the first event")
    result = codes.read_codes(table, half, "xrow.")
    result += [("cal_cycles", cal_cycles(table, half, done)), ("errors", errors)]
    result += [("pulse_ns", width / NS) for width in pulse_widths(table, half, done)]
    result.append(("supply_ma", supply_current(table, schedule.function_stop_ns()) * 1e3))
    return result


if __name__ == "__main__":
    waveform.main("function.dat", figures)
