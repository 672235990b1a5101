"""Poisson streams, their replay and the window estimator"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402
import poisson  # noqa: E402

NS = 1e-9
PULSE = 2.5 * NS
WINDOW = 1.76 * NS


def test_streams_are_seeded_and_keep_the_trigger_dead_time():
    print("seeded streams at 4 MHz")
    first = poisson.trigger_streams(7, 4e6, 0.0, 100e-6)
    again = poisson.trigger_streams(7, 4e6, 0.0, 100e-6)
    other = poisson.trigger_streams(8, 4e6, 0.0, 100e-6)
    assert all(numpy.array_equal(a, b) for a, b in zip(first, again))
    assert not all(numpy.array_equal(a, b) for a, b in zip(first, other))
    assert len(first) == 12
    for times in first:
        assert numpy.all(numpy.diff(times) >= poisson.TRIGGER_DEAD_S)
        assert times.min() >= 0.0 and times.max() < 100e-6
    total = sum(times.size for times in first)
    assert 12 * 400 * 0.9 < total < 12 * 400 * 1.05


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_replay_decides_each_pair_by_its_skew(order):
    print(f"replayed pairs, pixel order {order}")
    skews = numpy.array([0.0, 0.5, 1.0, 1.7, 1.75, 1.77, 1.8, 2.4, 3.0]) * NS
    starts = 100 * NS * numpy.arange(1, skews.size + 1)
    streams = [numpy.array([]) for _ in range(12)]
    streams[order[0]] = starts
    streams[order[1]] = starts + skews
    events = poisson.replay(streams, PULSE, WINDOW, 2.5 * NS)
    passed = skews <= WINDOW
    assert events.size == passed.sum()
    assert numpy.allclose(events, starts[passed] + skews[passed] + PULSE - WINDOW)


def test_replay_counts_a_pile_up_once_and_ignores_retriggers():
    streams = [numpy.array([]) for _ in range(12)]
    streams[0] = numpy.array([10 * NS, 11 * NS])
    streams[1] = numpy.array([10.2 * NS])
    streams[2] = numpy.array([10.4 * NS])
    events = poisson.replay(streams, PULSE, WINDOW, 2.5 * NS)
    assert events.size == 1
    with pytest.raises(ValueError):
        poisson.replay(streams, PULSE, 3 * NS, 2.5 * NS)


def test_estimator_on_known_counts():
    counts = [1000] * 12
    assert poisson.pair_rate_sum(counts, 1.0) == pytest.approx(66e6)
    assert poisson.window_estimate(100, counts, 1.0) == pytest.approx(100 / (2 * 66e6))
    assert poisson.window_estimate(100, counts, 2.0) == pytest.approx(4 * 100 / (2 * 66e6) / 2)
    with pytest.raises(ValueError):
        poisson.window_estimate(10, [5] + [0] * 11, 1.0)
    with pytest.raises(ValueError):
        poisson.relative_error(0)


def test_estimator_finds_the_window_at_a_low_rate():
    print("window from a replay at 0.25 MHz")
    duration = poisson.duration_for(3000, 0.25e6, WINDOW)
    streams = poisson.trigger_streams(11, 0.25e6, 0.0, duration)
    events = poisson.replay(streams, PULSE, WINDOW, 2.5 * NS)
    counts = [times.size for times in streams]
    estimate = poisson.window_estimate(events.size, counts, duration)
    assert estimate == pytest.approx(WINDOW, rel=4 * poisson.relative_error(events.size))


def test_pile_up_lowers_the_estimate_at_4_mhz_alike_for_both_sides():
    print("window from a replay at 4 MHz")
    duration = poisson.duration_for(3000, 4e6, WINDOW)
    streams = poisson.trigger_streams(12, 4e6, 0.0, duration)
    counts = [times.size for times in streams]
    events = poisson.replay(streams, PULSE, WINDOW, 2.5 * NS)
    estimate = poisson.window_estimate(events.size, counts, duration)
    assert 0.8 * WINDOW < estimate < 0.97 * WINDOW
    wider = poisson.replay(streams, PULSE, 1.1 * WINDOW, 2.5 * NS)
    assert poisson.window_estimate(wider.size, counts, duration) / estimate == pytest.approx(1.1, rel=0.05)


def test_duration_gives_the_wanted_count():
    duration = poisson.duration_for(500, 4e6, WINDOW)
    assert 2 * WINDOW * 66 * 16e12 * duration == pytest.approx(500)


def test_rising_edges_of_a_sampled_signal():
    time = numpy.linspace(0, 10 * NS, 1001)
    signal = 1.8 * ((time > 2 * NS) & (time < 4 * NS) | (time > 7 * NS))
    edges = fit.crossings(time, signal, 0.9, rising=True)
    assert edges.size == 2
    assert edges == pytest.approx([2.005 * NS, 7.005 * NS], abs=0.01 * NS)
