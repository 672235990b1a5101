import numpy
import pytest

import startup
from waveform import MeasureError

NS = 1e-9


RAMP_NS = {"fast": 100.0, "slow": 100000.0}


def run(settle_ns=300.0, final_ua=20.0, sign=-1, slow_settle_ns=None):
    """One table for each ramp; the slow ramp settles after slow_settle_ns (settle_ns unless given)."""
    tables = {}
    for ramp in startup.RAMPS:
        ramp_ns = RAMP_NS[ramp]
        settle = settle_ns if ramp == "fast" or slow_settle_ns is None else slow_settle_ns
        time = numpy.union1d(numpy.linspace(0, ramp_ns, 1001), numpy.linspace(ramp_ns, ramp_ns + 2000, 2001)) * NS
        supply = numpy.clip(time / (ramp_ns * NS), 0, 1) * 1.8
        current = numpy.where(time < (ramp_ns + settle) * NS, 5e-6, final_ua * 1e-6)
        table = {"time": time, "v(vdd)": supply, "i(vmeter)": sign * current}
        for index, output in enumerate(startup.OUTPUTS):
            table[f"v(xheld.xcdc.{output})"] = numpy.full_like(time, 0.8 + 0.1 * index)
        tables[ramp] = table
    return tables


def values(table, name):
    return [value for key, value in startup.figures(table) if key == name]


def test_known_settling_and_unit():
    table = run()
    assert values(table, "unit_ua") == pytest.approx([20.0, 20.0])
    # counted from 99.9 % of the final supply, which the slow ramp reaches 100 ns before its end
    assert values(table, "settle_ns") == pytest.approx([300.1, 400.0], abs=1.0)
    assert values(table, "out_one_v") == pytest.approx([0.9, 0.9])


def test_doubled_settling_is_seen():
    assert values(run(settle_ns=600.0), "settle_ns")[0] == pytest.approx(600.0, abs=1.0)


def test_ramps_are_not_swapped():
    assert values(run(settle_ns=300.0, slow_settle_ns=900.0), "settle_ns") == pytest.approx([300.1, 1000.0], abs=2.0)


def test_current_sign():
    assert values(run(sign=1), "unit_ua") == pytest.approx([-20.0, -20.0])


def test_dead_reference_fails():
    with pytest.raises(MeasureError):
        startup.figures(run(final_ua=0.0))
