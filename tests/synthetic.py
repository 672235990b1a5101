"""Synthetic bench tables with known answers"""

import numpy

NS = 1e-9
VDD = 1.8
EDGE_NS = 0.05


class Builder:
    """Digital and analog signals on a shared time grid that holds every edge point."""

    def __init__(self, stop_ns, step_ns=1.0):
        self.stop_ns = stop_ns
        self.points = set(numpy.arange(0.0, stop_ns + step_ns / 2, step_ns).round(6))
        self.digital = {}
        self.analog = {}

    def pulses(self, name, intervals_ns):
        """A 0/VDD signal high during each (rise, fall), rise and fall at mid-edge."""
        self.digital[name] = list(intervals_ns)
        for rise, fall in intervals_ns:
            for time in (rise, fall):
                self.points.update((round(time - EDGE_NS / 2, 6), round(time + EDGE_NS / 2, 6)))

    def step(self, name, at_ns):
        self.pulses(name, [(at_ns, self.stop_ns + 1.0)])

    def clock(self, name, period_ns, first_rise_ns):
        rises = numpy.arange(first_rise_ns, self.stop_ns, period_ns)
        self.pulses(name, [(rise, rise + period_ns / 2) for rise in rises])

    def curve(self, name, points_ns):
        """A piecewise-linear analog signal through (time_ns, value)."""
        self.analog[name] = list(points_ns)
        self.points.update(round(time, 6) for time, _value in points_ns)

    def table(self):
        time_ns = numpy.array(sorted(point for point in self.points if 0 <= point <= self.stop_ns))
        table = {"time": time_ns * NS}
        for name, intervals in self.digital.items():
            level = numpy.zeros_like(time_ns)
            for rise, fall in intervals:
                level = numpy.maximum(level, numpy.clip((time_ns - rise) / EDGE_NS + 0.5, 0, 1)
                                      * numpy.clip((fall - time_ns) / EDGE_NS + 0.5, 0, 1))
            table[name] = VDD * level
        for name, points in self.analog.items():
            times, values = zip(*points)
            table[name] = numpy.interp(time_ns, times, values)
        table["v(vdd)"] = numpy.full_like(time_ns, VDD)
        return table


def write(table, path):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def add_codes(table, prefix="xrow.", one=16, strobe=17, width=9):
    """Code bit columns that end at the given codes."""
    for bus, code in (("t_one", one), ("t_strobe", strobe), ("w", width)):
        for bit in range(5):
            table[f"v({prefix}{bus}{bit})"] = VDD * ((code >> bit) & 1) * numpy.ones_like(table["time"])
    return table
