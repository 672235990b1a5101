import numpy
import pytest

import schedule
import synthetic
import threshold
from waveform import MeasureError

STEP_NS = 0.02


def comparator(time_ns, ramp, level, hysteresis, delay_ns, invert=False):
    """DEC of a comparator with hysteresis, delayed by delay_ns."""
    state = False
    out = numpy.zeros_like(ramp)
    for index, value in enumerate(ramp):
        if not state and value > level + hysteresis / 2:
            state = True
        elif state and value < level - hysteresis / 2:
            state = False
        out[index] = state != invert
    shifted = numpy.interp(time_ns - delay_ns, time_ns, out)
    return synthetic.VDD * shifted


def run(levels=None, done_ns=1400.0, delay_ns=1.0, hysteresis=0.01, invert=False):
    levels = levels or {("one", False): 0.8, ("strobe", False): 1.1, ("one", True): 0.52, ("strobe", True): 1.47}
    stop = schedule.threshold_stop_ns()
    time_ns = numpy.arange(0.0, stop, STEP_NS)
    ramp = numpy.interp(time_ns, *zip(*schedule.threshold_points()))
    table = {"time": time_ns * 1e-9, "v(ramp)": ramp, "v(vdd)": numpy.full_like(time_ns, synthetic.VDD)}
    table["v(cal_done)"] = synthetic.VDD * (time_ns > done_ns)
    for name in ("one", "strobe"):
        before = comparator(time_ns, ramp, levels[(name, False)], hysteresis, delay_ns, invert)
        after = comparator(time_ns, ramp, levels[(name, True)], hysteresis, delay_ns, invert)
        table[f"v(dec_{name})"] = numpy.where(time_ns > done_ns, after, before)
    return table


def figures(table):
    result = {}
    for name, value in threshold.figures(table):
        result.setdefault(name, []).append(value)
    return result


def test_known_thresholds():
    result = figures(run())
    assert result["untrimmed_one"] == pytest.approx([0.3], abs=3e-3)
    assert result["untrimmed_strobe"] == pytest.approx([-0.4], abs=3e-3)
    assert result["error_one"] == pytest.approx([0.02], abs=1e-3)
    assert result["error_strobe"] == pytest.approx([-0.03], abs=1e-3)


def test_delay_cancels_and_shows_as_hysteresis():
    slow = figures(run(delay_ns=4.0))
    assert slow["error_one"] == pytest.approx([0.02], abs=1e-3)
    assert slow["hysteresis"] == pytest.approx([0.01 + 2 * 0.005 * 4.0] * 2, abs=1e-3)


def test_inverted_decision_fails():
    with pytest.raises(MeasureError):
        threshold.figures(run(invert=True))


def test_threshold_outside_the_ramp_fails():
    with pytest.raises(MeasureError):
        threshold.figures(run(levels={("one", False): 0.8, ("strobe", False): 1.1,
                                      ("one", True): 0.9, ("strobe", True): 1.47}))


def test_cal_done_during_a_trimmed_ramp_fails():
    with pytest.raises(MeasureError):
        threshold.figures(run(done_ns=1600.0))
