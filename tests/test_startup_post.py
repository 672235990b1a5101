import numpy
import pytest

import startup
from waveform import MeasureError

NS = 1e-9


def run(settle_ns=300.0, final_ua=20.0, sign=-1):
    time = numpy.linspace(0, 2000, 2001) * NS
    table = {"time": time}
    for ramp in startup.RAMPS:
        supply = numpy.clip(time / (100 * NS), 0, 1) * 1.8
        current = numpy.where(time < (100 + settle_ns) * NS, 5e-6, final_ua * 1e-6)
        table[f"v(vdd_{ramp})"] = supply
        table[f"i(vmeter_{ramp})"] = sign * current
        for index, output in enumerate(startup.OUTPUTS):
            table[f"v(x{ramp}.xcdc.{output})"] = numpy.full_like(time, 0.8 + 0.1 * index)
    return table


def values(table, name):
    return [value for key, value in startup.figures(table) if key == name]


def test_known_settling_and_unit():
    table = run()
    assert values(table, "unit_ua") == pytest.approx([20.0, 20.0])
    assert values(table, "settle_ns") == pytest.approx([300.0, 300.0], abs=1.0)
    assert values(table, "out_one_v") == pytest.approx([0.9, 0.9])


def test_doubled_settling_is_seen():
    assert values(run(settle_ns=600.0), "settle_ns")[0] == pytest.approx(600.0, abs=1.0)


def test_current_sign():
    assert values(run(sign=1), "unit_ua") == pytest.approx([-20.0, -20.0])


def test_dead_reference_fails():
    with pytest.raises(MeasureError):
        startup.figures(run(final_ua=0.0))
