"""Fits of the model bench on signals with known answers"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
import spice  # noqa: E402

NS = 1e-9


# second-order section

@pytest.mark.parametrize("zeta", [0.7, 1.2])
def test_second_order_step_comes_back(zeta):
    print(f"second-order step, zeta {zeta}")
    time = numpy.linspace(0, 6 * NS, 1200)
    omega0 = 3.4e9
    signal = 1.42 - 0.07 * fit.second_order_step(time - 1.0 * NS, omega0, zeta)
    found = fit.fit_second_order(time, signal, 1.42, 1.35, 0.9 * NS)
    assert found["omega0"] == pytest.approx(omega0, rel=0.02)
    assert found["zeta"] == pytest.approx(zeta, rel=0.02)
    assert found["start"] == pytest.approx(1.0 * NS, abs=0.01 * NS)


def test_second_order_step_with_free_height_and_short_record():
    print("second-order step cut short, 97 % of its height")
    time = numpy.linspace(0, 2.2 * NS, 500)
    signal = 1.42 - 0.97 * 0.07 * fit.second_order_step(time - 1.0 * NS, 3.4e9, 0.76)
    found = fit.fit_second_order(time, signal, 1.42, 1.35, 0.9 * NS, free_height=True)
    assert found["zeta"] == pytest.approx(0.76, rel=0.02)
    assert found["height"] == pytest.approx(0.97, rel=0.01)


def test_second_order_step_rejects_a_record_that_is_no_step():
    time = numpy.linspace(0, 6 * NS, 600)
    noise = numpy.random.Generator(numpy.random.PCG64(3)).normal(0, 0.05, time.size)
    with pytest.raises(fit.FitError):
        fit.fit_second_order(time, 1.42 + noise, 1.42, 1.35, 1.0 * NS)


def test_step_response_settles_and_overshoots_as_expected():
    # a zeta of 0.76 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)), 2.5 %
    time = numpy.linspace(0, 20 * NS, 20001)
    response = fit.second_order_step(time, 3.4e9, 0.76)
    assert response[0] == 0
    assert response[-1] == pytest.approx(1.0, abs=1e-6)
    assert response.max() - 1 == pytest.approx(math.exp(-math.pi * 0.76 / math.sqrt(1 - 0.76 ** 2)), rel=0.01)


# static transfer

CURVE_UNITS = numpy.array([0.0, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 12.0])


def curve(x):
    return 1.42 - 0.072 * x + 0.0015 * x * x


def test_transfer_passes_through_its_knots_and_between_them():
    print("curved transfer through nine knots")
    knots = fit.transfer_knots(CURVE_UNITS[::-1], curve(CURVE_UNITS[::-1]))
    assert numpy.allclose(fit.transfer(CURVE_UNITS, knots), curve(CURVE_UNITS))
    assert fit.transfer(0.25, knots) == pytest.approx(curve(0.25), abs=1e-4)
    assert fit.transfer(-0.1, knots) == pytest.approx(1.42 + 0.1 * (curve(0) - curve(0.5)) / 0.5)
    assert fit.inverse_transfer(curve(1.5), knots) == pytest.approx(1.5)
    assert fit.inverse_transfer(fit.transfer(0.73, knots), knots) == pytest.approx(0.73)


def test_transfer_refuses_an_output_that_rises_with_current():
    with pytest.raises(fit.FitError):
        fit.transfer_knots(CURVE_UNITS, 2 * 1.42 - curve(CURVE_UNITS))
    with pytest.raises(fit.FitError):
        fit.transfer_knots([0, 1, 1], [1.4, 1.3, 1.2])


def test_chord_in_kilo_ohm():
    assert fit.chord_kohm(1.42329, 1.35128, 21.47e-6) == pytest.approx(3.3540, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.chord_kohm(1.42, 1.35, 0.0)


def test_replica_offset_on_a_known_curve():
    knots = fit.transfer_knots(CURVE_UNITS, curve(CURVE_UNITS))
    volts = fit.transfer(0.5 + 2 * 0.05 - 0.03, knots)
    assert fit.replica_offset(volts, 18, 0.5, knots) == pytest.approx(-0.03, abs=1e-9)


# trim and width searches

def test_search_keeps_the_largest_code_below_the_limit():
    print("binary searches against known crossings")
    assert fit.search_code(lambda code: code < 16.3) == 16
    assert fit.search_code(lambda code: code < 16.7) == 16
    assert fit.search_code(lambda code: code < 17.2) == 17
    assert fit.search_code(lambda code: True) == 31
    assert fit.search_code(lambda code: False) == 0


def test_search_asks_five_trials_from_the_top_bit():
    asked = []
    fit.search_code(lambda code: asked.append(code) or code <= 14)
    assert asked == [16, 8, 12, 14, 15]


def test_search_replayed_from_printed_trials():
    log = "\n".join(["width trial 16 replica 9.88", "width trial 8 replica 12.08", "width trial 12 replica 10.86",
                     "width trial 14 replica 10.34", "width trial 15 replica 10.1"])
    trials = bench.trial_lines(log, "width")
    slow = bench.replayed(trials, lambda found: found["replica"] >= 10.0, "width")
    assert fit.search_code(slow) == 15
    other = bench.replayed(trials, lambda found: found["replica"] >= 11.0, "width")
    with pytest.raises(spice.SpiceError):
        fit.search_code(other)


def test_garbled_or_missing_trials_raise():
    with pytest.raises(spice.SpiceError):
        bench.trial_lines("width trial 16 replica nine", "width")
    with pytest.raises(spice.SpiceError):
        bench.trial_lines("nothing here", "width")


# window bisection

@pytest.mark.parametrize("edge", [0.37, 1.7734, 2.55])
def test_bisection_finds_the_largest_passing_skew(edge):
    print(f"bisection on a pass below {edge} ns")
    window, trials = fit.bisect_window(lambda skew: skew <= edge, 0.0, 2.56, 0.02)
    assert edge - 0.02 <= window <= edge
    assert len(trials) == 7
    assert all(passed == (skew <= edge) for skew, passed in trials)


def test_bisection_with_nothing_passing_stays_at_the_low_end():
    window, trials = fit.bisect_window(lambda skew: False, 0.0, 2.56, 0.02)
    assert window == 0.0
    assert not any(passed for _skew, passed in trials)
    with pytest.raises(fit.FitError):
        fit.bisect_window(lambda skew: True, 1.0, 1.0, 0.02)


# comparator delay

def test_delay_fit_returns_t0_and_k():
    print("delay t0 + k / overdrive")
    overdrive = numpy.array([0.004, 0.011, 0.032, 0.071, 0.123])
    t0, k = fit.fit_delay(overdrive, 0.6e-9 + 6e-12 / overdrive)
    assert t0 == pytest.approx(0.6e-9, rel=1e-6)
    assert k == pytest.approx(6e-12, rel=1e-6)
    t0, k = fit.fit_delay(-overdrive, 0.6e-9 + 6e-12 / overdrive)
    assert k == pytest.approx(6e-12, rel=1e-6)


def test_delay_fit_holds_t0_at_zero_and_refuses_nonsense():
    overdrive = numpy.array([0.01, 0.02, 0.04])
    t0, k = fit.fit_delay(overdrive, 5e-12 / overdrive - 0.1e-9)
    assert t0 == 0.0 and k > 0
    with pytest.raises(fit.FitError):
        fit.fit_delay([0.01, 0.01], [1e-9, 1e-9])
    with pytest.raises(fit.FitError):
        fit.fit_delay([0.01, 0.02], [1e-9, 2e-9])


# pulses and transimpedance

def pulse_table(height_a, rise, fall):
    time = numpy.linspace(0, 10 * NS, 10001)
    current = height_a * numpy.clip((time - rise) / (0.1 * NS), 0, 1) * numpy.clip((fall - time) / (0.1 * NS) + 1, 0, 1)

    # switch charge: a dip before the rise and a spike at the fall
    current -= 0.3 * height_a * numpy.exp(-((time - rise + 0.05 * NS) / (0.02 * NS)) ** 2)
    current += 1.2 * height_a * numpy.exp(-((time - fall) / (0.02 * NS)) ** 2)
    return time, current


def test_pulse_edges_ignore_switch_spikes():
    print("pulse edges through half height with spikes at both edges")
    time, current = pulse_table(21e-6, 3 * NS, 5.5 * NS)
    rise, fall = bench.pulse_edges(time, current, 21e-6, 2 * NS, 8 * NS, "test pulse")
    assert rise == pytest.approx(3.05 * NS, abs=0.01 * NS)
    assert fall - rise == pytest.approx(2.5 * NS, abs=0.03 * NS)
    with pytest.raises(fit.FitError):
        bench.pulse_edges(time, current, 120e-6, 2 * NS, 8 * NS, "test pulse")


def test_transimpedance_per_unit_at_the_end_of_each_pulse():
    time = numpy.linspace(0, 20 * NS, 2001)
    out_main = numpy.full(time.size, 1.42)
    out_main[(time >= 5 * NS) & (time < 7.5 * NS)] = 1.42 - 2 * 0.0705
    events = [{"count": 2, "rise": 5 * NS, "fall": 7.4 * NS}]
    assert bench.transimpedance_steps(time, out_main, events) == pytest.approx([0.0705])


def test_error_in_both_orders():
    assert fit.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert fit.error_pct(1.0, 1.1) == pytest.approx(-9.0909, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.error_pct(1.0, 0.0)


# ngspice output

def test_printed_values_must_all_be_there_and_be_numbers():
    text = "model: a note\nreplica_ns = 9.881\nwindow_ns = 1.76\n meas line = 1 at= 2\n"
    assert spice.values(text, ["replica_ns", "window_ns"]) == {"replica_ns": 9.881, "window_ns": 1.76}
    with pytest.raises(spice.SpiceError):
        spice.values(text, ["replica_ns", "output_width_ns"])
    with pytest.raises(spice.SpiceError):
        spice.values("window_ns = nan\n", ["window_ns"])
    with pytest.raises(spice.SpiceError):
        spice.values("window_ns = 1.7\nwindow_ns = 1.8\n", ["window_ns"])
    with pytest.raises(spice.SpiceError):
        spice.values("window_ns = 1.7q\n", ["window_ns"])


def test_waveform_tables_must_be_whole(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(out_main) v(dec_one)\n0 1.42 0\n1e-9 1.41 0\n2e-9 1.40 1.8\n")
    table = spice.table(good, ["v(out_main)"])
    assert table["v(out_main)"].tolist() == [1.42, 1.41, 1.40]
    with pytest.raises(spice.SpiceError):
        spice.table(tmp_path / "missing.dat", ["v(out_main)"])
    with pytest.raises(spice.SpiceError):
        spice.table(good, ["v(strobe)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(out_main)\n0 1.42\n1e-9 oops\n2e-9 1.40\n")
    with pytest.raises(spice.SpiceError):
        spice.table(garbled, ["v(out_main)"])
    short = tmp_path / "short.dat"
    short.write_text("time v(out_main)\n0 1.42\n1e-9\n2e-9 1.40\n")
    with pytest.raises(spice.SpiceError):
        spice.table(short, ["v(out_main)"])
