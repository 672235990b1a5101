"""Start-up bench figures"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

NS = 1e-9
SETTLED = 0.01
RAMPS = ("fast", "slow")
OUTPUTS = ("out_main", "out_one", "out_strobe")


def settle_time(time, supply, current):
    """Time from the supply reaching its final level to the current staying within 1 % of its final value."""
    final_supply = supply[-1]
    reached = numpy.nonzero(supply >= 0.999 * final_supply)[0]
    if len(reached) == 0:
        raise MeasureError("the supply never reaches its final level")
    final = current[-1]
    if abs(final) < 1e-9:
        raise MeasureError("no unit current at the end of the run")
    outside = numpy.nonzero(numpy.abs(current - final) > SETTLED * abs(final))[0]
    settled = time[outside[-1] + 1] if len(outside) else time[0]
    return max(0.0, settled - time[reached[0]])


def figures(tables):
    """Figures from {ramp: table}, one run for each supply ramp."""
    values = []
    for ramp in RAMPS:
        current = -waveform.column(tables[ramp], "i(vmeter)")
        values.append(("unit_ua", current[-1] * 1e6))
    for ramp in RAMPS:
        table = tables[ramp]
        supply = waveform.column(table, "v(vdd)")
        current = -waveform.column(table, "i(vmeter)")
        values.append(("settle_ns", settle_time(table["time"], supply, current) / NS))
    for ramp in RAMPS:
        for output in OUTPUTS:
            values.append((f"{output}_v", waveform.column(tables[ramp], f"v(xheld.xcdc.{output})")[-1]))
    return values


def main():
    try:
        tables = {}
        for ramp in RAMPS:
            path = os.path.join(waveform.run_dir(), f"startup_{ramp}.dat")
            print(f"reading {path}", flush=True)
            tables[ramp] = waveform.read_table(path)
        for name, value in figures(tables):
            waveform.emit(name, value)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
