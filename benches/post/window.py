"""Window bench figures"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import schedule  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

NS = 1e-9


def pixel_rises(table, half):
    time = table["time"]
    return {pixel: waveform.crossings(time, waveform.column(table, f"v(xrow.xpixel{pixel}.pulse)"), half, 1)
            for pixel in range(schedule.PIXELS)}


def pair_results(table, half, pairs, slot_ns):
    """For each pair: (skew_ns, STROBE seen, latency from the trailing current edge to STROBE)."""
    time = table["time"]
    strobe = waveform.crossings(time, waveform.column(table, "v(strobe)"), half, 1)
    rises = pixel_rises(table, half)
    results = []
    for start, skew, lead, trail in pairs:
        low, high = start * NS, (start + slot_ns) * NS
        if high > time[-1]:
            raise MeasureError(f"pair at {start} ns runs past the end of the run")
        edges = {}
        for pixel in (lead, trail):
            found = rises[pixel][(rises[pixel] >= low) & (rises[pixel] < high)]
            if len(found) != 1:
                raise MeasureError(f"pixel {pixel} pulsed {len(found)} times in the pair at {start} ns")
            edges[pixel] = found[0]
        second = max(edges.values())
        seen = strobe[(strobe >= low) & (strobe < high)]
        latency = (seen[0] - second) / NS if len(seen) else numpy.nan
        results.append((skew, len(seen) > 0, latency))
    return results


def window_from(results):
    """Largest skew up to which every pair, in both orders, gave STROBE; None if the first skew fails."""
    window = None
    for skew in sorted({skew for skew, _seen, _latency in results}):
        if all(seen for s, seen, _latency in results if s == skew):
            window = skew
        else:
            break
    return window


def figures(table):
    half = 0.5 * float(numpy.max(waveform.column(table, "v(vdd)")))
    done = waveform.crossings(table["time"], waveform.column(table, "v(cal_done)"), half, 1)
    pairs = schedule.window_pairs()
    if len(done) == 0 or done[0] > pairs[0][0] * NS:
        raise MeasureError("CAL_DONE is not high before the first pair")
    results = pair_results(table, half, pairs, schedule.WINDOW_SLOT_NS)
    for skew, seen, latency in results:
        print(f"skew {skew:.1f} ns: {'STROBE' if seen else 'none'}", flush=True)
    window = window_from(results)
    if window is None:
        raise MeasureError("no STROBE even for aligned pulses")
    return [("window_ns", window)] + [("latency_ns", latency) for _skew, seen, latency in results if seen]


if __name__ == "__main__":
    waveform.main("window.dat", figures)
