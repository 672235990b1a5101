import subprocess
import sys
import os

import pytest

import function
import schedule
import synthetic
from waveform import MeasureError

RELEASE_NS = 1090.0
PERIOD_NS = 10.0
FIRST_CLOCK_NS = 5.0


def run(done_cycles=49, drop_strobe=None, add_strobe=None, stray_one=None, width_ns=2.5, supply_a=-1.5e-3,
        cal_done=True):
    stop = schedule.function_stop_ns()
    builder = synthetic.Builder(stop)
    builder.step("v(rst_n)", RELEASE_NS)
    builder.clock("v(clk)", PERIOD_NS, FIRST_CLOCK_NS)
    first_edge = FIRST_CLOCK_NS + PERIOD_NS * (int((RELEASE_NS - FIRST_CLOCK_NS) // PERIOD_NS) + 1)
    if cal_done:
        builder.step("v(cal_done)", first_edge + PERIOD_NS * (done_cycles - 1) + 0.2)
    else:
        builder.pulses("v(cal_done)", [])
    ones, strobes = [], []
    pixels = {pixel: [] for pixel in range(schedule.PIXELS)}
    for index, (start, hits, expected_ones, strobe) in enumerate(schedule.function_events()):
        offsets = sorted({offset for offset, _pixel in hits})
        for offset, pixel in hits:
            pixels[pixel].append((start + offset + 0.3, start + offset + 0.3 + width_ns))
        for offset in offsets[:expected_ones]:
            ones.append((start + offset + 1.5, start + offset + 4.0))
        if (strobe and index != drop_strobe) or index == add_strobe:
            strobes.append((start + max(offsets) + 2.0, start + max(offsets) + 4.5))
    if stray_one is not None:
        ones.append((stray_one, stray_one + 2.5))
    builder.pulses("v(one)", ones)
    builder.pulses("v(strobe)", strobes)
    for pixel, intervals in pixels.items():
        builder.pulses(f"v(xrow.xpixel{pixel}.pulse)", intervals)
    builder.curve("i(vdd)", [(0, supply_a), (stop, supply_a)])
    return synthetic.add_codes(builder.table())


def values(table, name):
    return [value for key, value in function.figures(table) if key == name]


def test_clean_run():
    table = run()
    assert values(table, "errors") == [0]
    assert values(table, "cal_cycles") == [49]
    widths = values(table, "pulse_ns")
    assert len(widths) == sum(len(hits) for _start, hits, _ones, _strobe in schedule.function_events())
    assert widths == pytest.approx([2.5] * len(widths), abs=1e-3)
    assert values(table, "supply_ma") == pytest.approx([1.5])


def test_cycle_count_follows_cal_done():
    assert values(run(done_cycles=52), "cal_cycles") == [52]


def test_missed_strobe_is_one_error():
    assert values(run(drop_strobe=1), "errors") == [1]


def test_strobe_on_a_lone_photon_is_one_error():
    assert values(run(add_strobe=0), "errors") == [1]


def test_stray_one_is_one_error():
    assert values(run(stray_one=1960.0), "errors") == [1]


def test_double_width_pulses_are_seen():
    assert values(run(width_ns=5.0), "pulse_ns")[0] == pytest.approx(5.0, abs=1e-3)


def test_supply_sign():
    assert values(run(supply_a=1.5e-3), "supply_ma") == pytest.approx([-1.5])


def test_no_cal_done_fails():
    with pytest.raises(MeasureError):
        function.figures(run(cal_done=False))


def test_late_cal_done_fails():
    with pytest.raises(MeasureError):
        function.figures(run(done_cycles=80))


def test_missing_column_fails():
    table = run()
    del table["v(strobe)"]
    with pytest.raises(MeasureError):
        function.figures(table)


def test_script_prints_figures_and_fails_on_garbage(tmp_path):
    synthetic.write(run(), tmp_path / "function.dat")
    script = os.path.join(os.path.dirname(function.__file__), "function.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "errors = 0" in done.stdout and "cal_cycles = 49" in done.stdout
    (tmp_path / "function.dat").write_text("time v(one)\n0 nonsense\n")
    done = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "errors =" not in done.stdout
    (tmp_path / "function.dat").unlink()
    done = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
