import pytest

import schedule
import synthetic
import window
from waveform import MeasureError


def run(limit_ns=2.3, latency_ns=1.2, fail=None, strobe=True):
    """Pairs give STROBE up to limit_ns of skew; fail = (skew, order) drops one more."""
    builder = synthetic.Builder(schedule.window_stop_ns())
    builder.step("v(cal_done)", 1200.0)
    pixels = {pixel: [] for pixel in range(schedule.PIXELS)}
    strobes = []
    for index, (start, skew, lead, trail) in enumerate(schedule.window_pairs()):
        pixels[lead].append((start + 0.3, start + 2.8))
        pixels[trail].append((start + skew + 0.3, start + skew + 2.8))
        if skew <= limit_ns + 1e-9 and fail != (skew, index % 2) and strobe:
            second = start + skew + 0.3
            strobes.append((second + latency_ns, second + latency_ns + 2.5))
    for pixel, intervals in pixels.items():
        builder.pulses(f"v(xrow.xpixel{pixel}.pulse)", intervals)
    builder.pulses("v(strobe)", strobes)
    return builder.table()


def figures(table):
    result = window.figures(table)
    return ([value for name, value in result if name == "window_ns"],
            [value for name, value in result if name == "latency_ns"])


def test_window_and_latency():
    found, latency = figures(run())
    assert found == [pytest.approx(2.3)]
    assert len(latency) == 2 * 24
    assert latency == pytest.approx([1.2] * len(latency), abs=1e-3)


def test_doubled_latency_is_seen():
    _found, latency = figures(run(latency_ns=2.4))
    assert latency[0] == pytest.approx(2.4, abs=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_a_miss_in_either_order_ends_the_window(order):
    found, _latency = figures(run(fail=(1.0, order)))
    assert found == [pytest.approx(0.9)]


def test_no_strobe_at_all_fails():
    with pytest.raises(MeasureError):
        window.figures(run(strobe=False))


def test_missing_pixel_pulse_fails():
    table = run()
    table["v(xrow.xpixel3.pulse)"] = table["v(xrow.xpixel3.pulse)"] * 0
    with pytest.raises(MeasureError):
        window.figures(table)
