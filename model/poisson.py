"""Poisson streams and the window estimator"""

import itertools

import numpy

PIXELS = 12

# a SPAD trigger stays high 5 ns and needs a further 0.5 ns low before it can rise again
TRIGGER_DEAD_S = 5.5e-9


def trigger_streams(seed, rate_hz, start_s, stop_s, pixels=PIXELS, dead_s=TRIGGER_DEAD_S):
    """Seeded Poisson trigger times for each pixel in [start_s, stop_s), less those that fall within
    the dead time of the trigger line before them."""
    generator = numpy.random.Generator(numpy.random.PCG64(seed))
    streams = []
    for _ in range(pixels):
        expected = rate_hz * (stop_s - start_s)
        count = generator.poisson(expected)
        times = numpy.sort(generator.uniform(start_s, stop_s, count))
        delivered = []
        for time in times:
            if not delivered or time - delivered[-1] >= dead_s:
                delivered.append(time)
        streams.append(numpy.array(delivered))
    return streams




def replay(streams, pulse_s, window_s, output_s):
    """STROBE times of an ideal row: each trigger starts a pulse of pulse_s (a trigger while its pixel's
    pulse runs is ignored), a stretch with two or more pulses on gives STROBE once it has lasted
    pulse_s - window_s, and STROBE ignores a new decision while its own pulse of output_s runs."""
    if not 0 < window_s <= pulse_s:
        raise ValueError(f"the window {window_s:g} s must lie in (0, {pulse_s:g}] s")
    edges = []
    for times in streams:
        busy_until = -numpy.inf
        for time in numpy.sort(times):
            if time >= busy_until:
                edges += [(time, 1), (time + pulse_s, -1)]
                busy_until = time + pulse_s
    edges.sort(key=lambda edge: (edge[0], edge[1]))
    overlap = pulse_s - window_s
    events = []
    count = 0
    began = None
    output_until = -numpy.inf
    for time, change in edges:
        before = count
        count += change
        if before < 2 <= count:
            began = time
        elif before >= 2 > count:
            decided = began + overlap
            if time - began >= overlap * (1 - 1e-12) and decided >= output_until:
                events.append(decided)
                output_until = decided + output_s
            began = None
    return numpy.array(events)


def pair_rate_sum(counts, duration_s):
    """Sum over pixel pairs of the product of their rates."""
    rates = numpy.asarray(counts, float) / duration_s
    return float(sum(first * second for first, second in itertools.combinations(rates, 2)))


def window_estimate(strobes, counts, duration_s):
    """Coincidence window as the STROBE rate over twice the sum of the pair products of the rates."""
    pairs = pair_rate_sum(counts, duration_s)
    if pairs <= 0:
        raise ValueError("no two pixels were triggered")
    return strobes / duration_s / (2.0 * pairs)


def relative_error(strobes):
    """Relative statistical error of a window estimate from its STROBE count."""
    if strobes <= 0:
        raise ValueError("no STROBE event was counted")
    return 1.0 / numpy.sqrt(strobes)


def duration_for(strobes, rate_hz, window_s, pixels=PIXELS):
    """Stream length that gives about the wanted number of STROBE events."""
    pairs = pixels * (pixels - 1) / 2 * rate_hz * rate_hz
    return strobes / (2.0 * window_s * pairs)
