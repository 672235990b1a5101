"""Window bench figures"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402
import schedule  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

NS = 1e-9


def pixel_pulses(table, half):
    time = table["time"]
    return {pixel: waveform.pulses(time, waveform.column(table, f"v(xrow.xpixel{pixel}.pulse)"), half)
            for pixel in range(schedule.PIXELS)}


def pair_results(table, half, pairs):
    """For each pair: (skew_ns, STROBE seen, latency from the trailing current edge to STROBE,
    overlap of the two pulses, the two pulse widths)."""
    time = table["time"]
    strobe = waveform.crossings(time, waveform.column(table, "v(strobe)"), half, 1)
    pulses = pixel_pulses(table, half)
    results = []
    for start, skew, lead, trail in pairs:
        low, high = start * NS, (start + schedule.window_slot_ns(skew)) * NS
        if high > time[-1]:
            raise MeasureError(f"pair at {start} ns runs past the end of the run")
        edges = {}
        for pixel in (lead, trail):
            found = [(rise, fall) for rise, fall in pulses[pixel] if low <= rise < high]
            if len(found) != 1:
                raise MeasureError(f"pixel {pixel} pulsed {len(found)} times in the pair at {start} ns")
            if numpy.isnan(found[0][1]) or found[0][1] >= high:
                raise MeasureError(f"pixel {pixel} pulse of the pair at {start} ns does not end in its slot")
            edges[pixel] = found[0]
        first, second = sorted(edges.values())
        seen = strobe[(strobe >= low) & (strobe < high)]
        latency = (seen[0] - second[0]) / NS if len(seen) else numpy.nan
        overlap = (first[1] - second[0]) / NS
        widths = [(fall - rise) / NS for rise, fall in (first, second)]
        results.append((skew, len(seen) > 0, latency, overlap, widths))
    return results


def window_from(results):
    """Largest skew up to which every pair, in both orders, gave STROBE; None if the first skew fails."""
    window = None
    for skew in sorted({result[0] for result in results}):
        if all(result[1] for result in results if result[0] == skew):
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
    results = pair_results(table, half, pairs)
    for skew, seen, latency, overlap, _widths in results:
        outcome = f"STROBE after {latency:.3f} ns" if seen else "none"
        print(f"skew {skew:.1f} ns, overlap {overlap:.3f} ns: {outcome}", flush=True)
    window = window_from(results)
    if window is None:
        raise MeasureError("no STROBE even for aligned pulses")
    values = codes.read_codes(table, half, "xrow.")
    values.append(("window_ns", window))
    values += [("latency_ns", result[2]) for result in results if result[1]]
    values += [("overlap_ns", result[3]) for result in results if abs(result[0] - window) < 1e-9]
    values += [("pulse_ns", width) for result in results for width in result[4]]
    return values


if __name__ == "__main__":
    waveform.main("window.dat", figures)
