"""Stimulus schedules of the row benches

The decks include the PWL files that this module writes (python3 benches/post/schedule.py),
and the post scripts read the same schedules, so events and their expected decisions
are defined in one place.
"""

import os
import sys

PIXELS = 12
NS = 1e-9

# supply, reset and calibration
# The benches ramp the supply in 100 ns. make function-slow-ramp runs the function bench after a
# 100 us ramp: ROW_SUPPLY_RAMP_NS then moves its reset release and its events by the longer ramp.
# The window and threshold schedules hold the 100 ns ramp only.
FAST_RAMP_NS = 100.0


def supply_ramp_ns():
    text = os.environ.get("ROW_SUPPLY_RAMP_NS", "")
    if not text:
        return FAST_RAMP_NS
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"ROW_SUPPLY_RAMP_NS={text!r} is not a time in ns") from None
    if not value > 0:
        raise ValueError(f"ROW_SUPPLY_RAMP_NS={text!r} is not a positive time in ns")
    return value


SUPPLY_RAMP_NS = supply_ramp_ns()
RESET_AFTER_VALID_NS = 1000.0
EVENTS_START_NS = SUPPLY_RAMP_NS + 1520.0
WINDOW_START_NS = 960.0

# clock and reset release of each bench
CLOCK_PERIOD_NS = 10.0
CLOCK_FIRST_NS = 5.0
RESET_CYCLES = 2
CAL_CYCLES = 49
CLOCK_LEAD_NS = 10.0
CLOCK_AFTER_DONE_CYCLES = 2
RELEASE_NS = {"function": SUPPLY_RAMP_NS + RESET_AFTER_VALID_NS, "window": 450.0, "threshold": 850.0}

# trigger shape at the SPAD model input
TRIGGER_WIDTH_NS = 5.0
TRIGGER_EDGE_NS = 0.1
# each pixel unit source on alone after the threshold ramps: slot, on time and settling
UNIT_SLOT_NS = 15.0
UNIT_ON_NS = 12.0
UNIT_SETTLE_NS = 6.0

# function bench
FUNCTION_SPACING_NS = 40.0
FUNCTION_WINDOW_NS = 25.0
FUNCTION_QUIET_NS = 100.0
SUPPLY_WINDOW_NS = 80.0

# window bench
# Skews of the window bench: 0.1 ns steps where the window edge lies at the corners (1.8 to 2.0 ns
# in the schematic row run, within the limits of 1.5 to 3.5 ns), coarse steps below and
# above. The window figure is the last skew of an unbroken run of passes, so a coarse step can only
# make it smaller.
WINDOW_SKEWS_NS = ([0.0, 0.5, 1.0] + [round(0.1 * step, 1) for step in range(13, 29)]
                   + [3.0, 3.5, 4.0])
WINDOW_SLOT_BASE_NS = 8.0

# threshold bench
THRESHOLD_NOMINAL = {"one": 0.5, "strobe": 1.5}


def function_events():
    """(start_ns, [(offset_ns, pixel)], expected ONE pulses, expected STROBE)"""
    spacing = FUNCTION_SPACING_NS
    start = EVENTS_START_NS
    groups = [
        ([(0.0, 0)], 1, False),
        ([(0.0, 1), (0.0, 2)], 1, True),
        ([(0.0, 3), (0.0, 4), (0.0, 5)], 1, True),
        ([(0.0, 6)], 1, False),
        ([(0.0, 7), (1.0, 8)], 1, True),
        ([(0.0, 9), (6.0, 10)], 2, False),
        ([(0.0, pixel) for pixel in range(PIXELS)], 1, True),
    ]
    events = [(start + index * spacing, hits, ones, strobe)
              for index, (hits, ones, strobe) in enumerate(groups)]

    # lone photon 30 ns after all twelve, to show recovery
    events.append((events[-1][0] + 30.0, [(0.0, 11)], 1, False))
    return events


def function_stop_ns():
    return function_events()[-1][0] + FUNCTION_QUIET_NS + FUNCTION_WINDOW_NS


def window_slot_ns(skew):
    """Time given to a pair: both pulses, the STROBE and ONE pulses after them and the recovery."""
    return WINDOW_SLOT_BASE_NS + skew


def window_pairs():
    """(start_ns, skew_ns, leading pixel, trailing pixel), both orders of each skew"""
    pairs = []
    start = WINDOW_START_NS
    for index, skew in enumerate(WINDOW_SKEWS_NS):
        first = index % PIXELS
        second = (index + PIXELS // 2) % PIXELS
        for lead, trail in ((first, second), (second, first)):
            pairs.append((start, skew, lead, trail))
            start += window_slot_ns(skew)
    return pairs


def window_stop_ns():
    start, skew, _lead, _trail = window_pairs()[-1]
    return start + window_slot_ns(skew) + 10.0


def threshold_ramps():
    """(name, trimmed, start_ns, stop_ns, from_unit, to_unit): the slow segments of the ramp."""
    ramps = []
    plan = [
        # untrimmed: 1.5 u either side, wider than the trim range, and faster, in reset with codes 16
        ("one", False, 350.0, 1.5, 0.04),
        ("strobe", False, 580.0, 1.5, 0.04),
        # trimmed: 0.4 u either side, beyond the limits of 0.2 u, at 0.008 u/ns, after CAL_DONE
        ("one", True, 1360.0, 0.4, 0.008),
        ("strobe", True, 1610.0, 0.4, 0.008),
    ]
    for name, trimmed, start, span, slope in plan:
        centre = THRESHOLD_NOMINAL[name]
        low, high = centre - span, centre + span
        length = 2 * span / slope
        up_start = start + 20.0
        down_start = up_start + length + 10.0
        ramps.append((name, trimmed, up_start, up_start + length, low, high))
        ramps.append((name, trimmed, down_start, down_start + length, high, low))
    return ramps


def threshold_unit_windows():
    """(on_ns, off_ns, start_ns, stop_ns) of each pixel unit source in turn after the last ramp.

    Each source is on alone, so the main input carries one unit as in normal operation, and its
    mean current between start_ns and stop_ns is its share of the unit of the run. With all twelve
    on together the main input sits at 12.8 u and the sources sink several per cent less."""
    first = threshold_ramps()[-1][3] + 10.0
    windows = []
    for pixel in range(PIXELS):
        on = first + UNIT_SLOT_NS * pixel
        windows.append((on, on + UNIT_ON_NS, on + UNIT_SETTLE_NS, on + UNIT_ON_NS - 1.0))
    return windows


def threshold_stop_ns():
    return threshold_unit_windows()[-1][1] + 5.0


def trigger_points(times_ns):
    """PWL points of a trigger line with a pulse at each time."""
    points = [(0.0, 0)]
    for time in sorted(times_ns):
        rise = time - TRIGGER_EDGE_NS / 2
        fall = time + TRIGGER_WIDTH_NS - TRIGGER_EDGE_NS / 2
        points += [(rise, 0), (rise + TRIGGER_EDGE_NS, 1), (fall, 1), (fall + TRIGGER_EDGE_NS, 0)]
    return points


def threshold_points():
    """PWL points of the ramp, in unit currents."""
    points = [(0.0, 0.0)]
    for name, trimmed, start, stop, begin, end in threshold_ramps():
        if begin < end:
            points += [(start - 18.0, 0.0), (start - 13.0, begin), (start, begin), (stop, end)]
        else:
            points += [(start, begin), (stop, end), (stop + 5.0, 0.0)]
    return points


def pwl_line(name, nodes, points, high=None):
    """A PWL source; with high, levels 0 and 1 become 0 and that expression."""
    def level(value):
        if high is None:
            return f"{value:.6g}"
        return high if value else "0"
    body = " ".join(f"{time:.4f}n {level(value)}" for time, value in points)
    return f"{name} {nodes} pwl({body})\n"


def clock_plan(bench, stop_ns):
    """(first edge, cycles) of the clock that runs from a few cycles before the reset release.

    A few cycles right after the supply ramp apply the asynchronous reset to the logic, and the
    clock starts again one cycle before the release. The function bench keeps it running to its
    end, as in normal operation. The window and threshold benches stop it two cycles after
    CAL_DONE to save run time, because the logic then only holds its outputs."""
    release = RELEASE_NS[bench]
    first = CLOCK_FIRST_NS + CLOCK_PERIOD_NS * ((release - CLOCK_LEAD_NS - CLOCK_FIRST_NS) // CLOCK_PERIOD_NS)
    if bench == "function":
        cycles = int((stop_ns - first) // CLOCK_PERIOD_NS) + 1
    else:
        cycles = int((release - first) // CLOCK_PERIOD_NS) + 1 + CAL_CYCLES + CLOCK_AFTER_DONE_CYCLES
    return first, cycles


def header_params(bench, stop_ns):
    first, cycles = clock_plan(bench, stop_ns)
    return (f".param stop_time={stop_ns:.1f}n release={RELEASE_NS[bench]:.1f}n supply_ramp={SUPPLY_RAMP_NS:.1f}n\n"
            f".param reset_clock_start={SUPPLY_RAMP_NS + CLOCK_FIRST_NS:.1f}n reset_cycles={RESET_CYCLES}\n"
            f".param clock_start={first:.1f}n clock_cycles={cycles}\n")


def write(folder):
    header = "* Generated by benches/post/schedule.py; do not edit\n"
    function_times = {pixel: [] for pixel in range(PIXELS)}
    for start, hits, _ones, _strobe in function_events():
        for offset, pixel in hits:
            function_times[pixel].append(start + offset)
    window_times = {pixel: [] for pixel in range(PIXELS)}
    for start, skew, lead, trail in window_pairs():
        window_times[lead].append(start)
        window_times[trail].append(start + skew)

    files = {
        "function_triggers.inc": ("function", function_times, function_stop_ns()),
        "window_triggers.inc": ("window", window_times, window_stop_ns()),
    }
    if SUPPLY_RAMP_NS != FAST_RAMP_NS:
        # only the function bench runs after a slow ramp
        del files["window_triggers.inc"]
    for file_name, (bench, times, stop) in files.items():
        with open(os.path.join(folder, file_name), "w") as handle:
            handle.write(header)
            handle.write(header_params(bench, stop))
            for pixel in range(PIXELS):
                handle.write(pwl_line(f"Vhit{pixel}", f"hit{pixel} 0", trigger_points(times[pixel]), "{vdd}"))
        print(f"wrote {file_name}", flush=True)
    if SUPPLY_RAMP_NS != FAST_RAMP_NS:
        return

    with open(os.path.join(folder, "threshold_ramp.inc"), "w") as handle:
        handle.write(header)
        handle.write(header_params("threshold", threshold_stop_ns()))
        handle.write(pwl_line("Vramp", "ramp 0", threshold_points()))
        for pixel, (on, off, _start, _stop) in enumerate(threshold_unit_windows()):
            points = [(0.0, 0), (on, 0), (on + TRIGGER_EDGE_NS, 1), (off, 1), (off + TRIGGER_EDGE_NS, 0)]
            handle.write(pwl_line(f"Vpixel_on{pixel}", f"pixel_on_source{pixel} 0", points, "{vdd}"))
    print("wrote threshold_ramp.inc", flush=True)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "stimulus")
    os.makedirs(target, exist_ok=True)
    write(target)
