import pytest

import schedule
import synthetic
import window
from waveform import MeasureError


def run(limit_ns=2.3, latency_ns=1.2, fail=None, strobe=True, widths=None):
    """Pairs give STROBE up to limit_ns of skew; fail = (skew, order) drops one more;
    widths = {pixel: ns} changes the pulse width of some pixels from 2.5 ns."""
    widths = widths or {}
    builder = synthetic.Builder(schedule.window_stop_ns())
    builder.step("v(cal_done)", 940.0)
    pixels = {pixel: [] for pixel in range(schedule.PIXELS)}
    strobes = []
    for index, (start, skew, lead, trail) in enumerate(schedule.window_pairs()):
        pixels[lead].append((start + 0.3, start + 0.3 + widths.get(lead, 2.5)))
        pixels[trail].append((start + skew + 0.3, start + skew + 0.3 + widths.get(trail, 2.5)))
        if skew <= limit_ns + 1e-9 and fail != (skew, index % 2) and strobe:
            second = start + skew + 0.3
            strobes.append((second + latency_ns, second + latency_ns + 2.5))
    for pixel, intervals in pixels.items():
        builder.pulses(f"v(xrow.xpixel{pixel}.pulse)", intervals)
    builder.pulses("v(strobe)", strobes)
    return synthetic.add_codes(builder.table())


def figures(table):
    result = window.figures(table)
    return ([value for name, value in result if name == "window_ns"],
            [value for name, value in result if name == "latency_ns"])


def named(table, name):
    return [value for figure, value in window.figures(table) if figure == name]


def test_window_and_latency():
    found, latency = figures(run())
    assert found == [pytest.approx(2.3)]
    # skews up to 2.3 ns: 0, 0.5, 1.0 and 1.3 to 2.3 ns in steps of 0.1 ns, in both orders
    assert len(latency) == 2 * 14
    assert latency == pytest.approx([1.2] * len(latency), abs=1e-3)


def test_doubled_latency_is_seen():
    _found, latency = figures(run(latency_ns=2.4))
    assert latency[0] == pytest.approx(2.4, abs=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_a_miss_in_either_order_ends_the_window(order):
    found, _latency = figures(run(fail=(1.0, order)))
    assert found == [pytest.approx(0.5)]


@pytest.mark.parametrize("order", [0, 1])
def test_a_miss_on_the_fine_steps_ends_the_window(order):
    found, _latency = figures(run(fail=(1.8, order)))
    assert found == [pytest.approx(1.7)]


def test_no_strobe_at_all_fails():
    with pytest.raises(MeasureError):
        window.figures(run(strobe=False))


def test_missing_pixel_pulse_fails():
    table = run()
    table["v(xrow.xpixel3.pulse)"] = table["v(xrow.xpixel3.pulse)"] * 0
    with pytest.raises(MeasureError):
        window.figures(table)


def test_overlap_at_the_window_edge():
    overlap = named(run(), "overlap_ns")
    assert overlap == pytest.approx([0.2, 0.2], abs=1e-3)


def test_overlap_follows_the_leading_pulse_in_either_order():
    # pixel 1 leads the pair at 2.3 ns of skew and trails the other order
    lead, trail = schedule.window_pairs()[26][2:]
    assert (lead, trail) == (1, 7)
    overlap = named(run(widths={1: 3.0}), "overlap_ns")
    assert overlap == pytest.approx([0.7, 0.2], abs=1e-3)


def test_every_pulse_width_is_printed():
    widths = named(run(widths={3: 1.25}), "pulse_ns")
    assert len(widths) == 2 * len(schedule.window_pairs())
    assert min(widths) == pytest.approx(1.25, abs=1e-3)
    assert max(widths) == pytest.approx(2.5, abs=1e-3)


def test_pulse_running_into_the_next_slot_fails():
    with pytest.raises(MeasureError):
        window.figures(run(widths={4: 20.0}))
