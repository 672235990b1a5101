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


def run(levels=None, done_ns=1340.0, delay_ns=1.0, hysteresis=0.01, invert=False, unit_a=19e-6,
        ramp_unit_a=None, pixel_scale=None):
    """Comparators switching at known levels in units of unit_a, the mean pixel current; the
    ramp current is scaled by ramp_unit_a (unit_a unless given); pixel_scale = {pixel: factor}."""
    levels = levels or {("one", False): 0.8, ("strobe", False): 1.1, ("one", True): 0.52, ("strobe", True): 1.47}
    pixel_scale = pixel_scale or {}
    stop = schedule.threshold_stop_ns()
    time_ns = numpy.arange(0.0, stop, STEP_NS)
    ramp = numpy.interp(time_ns, *zip(*schedule.threshold_points()))
    table = {"time": time_ns * 1e-9, "i(vramp_meter)": ramp * (ramp_unit_a or unit_a),
             "v(vdd)": numpy.full_like(time_ns, synthetic.VDD)}
    for pixel, (on, off, _start, _stop) in enumerate(schedule.threshold_unit_windows()):
        # spread the pixels by +-5 % about a mean of unit_a, each on in its own slot
        share = 1.0 + 0.05 * (pixel - 5.5) / 5.5
        table[f"i(vpixel{pixel})"] = unit_a * share * pixel_scale.get(pixel, 1.0) * (time_ns > on) * (time_ns < off)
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
    # the trimmed ramps run at 0.008 u/ns
    assert slow["hysteresis"] == pytest.approx([0.01 + 2 * 0.008 * 4.0] * 2, abs=1e-3)


def test_inverted_decision_fails():
    with pytest.raises(MeasureError):
        threshold.figures(run(invert=True))


def test_threshold_outside_the_ramp_fails():
    with pytest.raises(MeasureError):
        threshold.figures(run(levels={("one", False): 0.8, ("strobe", False): 1.1,
                                      ("one", True): 0.95, ("strobe", True): 1.47}))


def test_cal_done_during_a_trimmed_ramp_fails():
    with pytest.raises(MeasureError):
        threshold.figures(run(done_ns=1420.0))


def test_unit_is_the_mean_pixel_current():
    # a ramp scaled by half the pixel current reads every level at half its value
    result = figures(run(ramp_unit_a=9.5e-6))
    assert result["error_one"] == pytest.approx([0.52 / 2 - 0.5], abs=1e-3)
    assert result["untrimmed_strobe"] == pytest.approx([1.1 / 2 - 1.5], abs=3e-3)


def test_dead_pixel_fails():
    with pytest.raises(MeasureError):
        threshold.figures(run(pixel_scale={7: 0.0}))


def test_missing_pixel_current_fails():
    table = run()
    del table["i(vpixel4)"]
    with pytest.raises(MeasureError):
        threshold.figures(table)


def test_unit_read_from_each_pixel_alone():
    print("twelve pixels on together at 6.8 % less current after their own slots")
    table = run()
    windows = schedule.threshold_unit_windows()
    time_ns = table["time"] * 1e9
    late = windows[-1][1] + 1.0
    for pixel in range(schedule.PIXELS):
        table[f"i(vpixel{pixel})"] = table[f"i(vpixel{pixel})"] + 19e-6 * 0.932 * (time_ns > late)
    assert threshold.unit_current(table) == pytest.approx(19e-6, rel=1e-3)


def test_pixel_in_the_wrong_slot_fails():
    print("pixel 3 switched in the slot of pixel 4")
    table = run()
    time_ns = table["time"] * 1e9
    on, off, _start, _stop = schedule.threshold_unit_windows()[4]
    table["i(vpixel3)"] = 19e-6 * (time_ns > on) * (time_ns < off)
    with pytest.raises(MeasureError, match="pixel 3"):
        threshold.unit_current(table)
