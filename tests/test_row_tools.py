import os
import subprocess
import sys

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import row  # noqa: E402
import schedule  # noqa: E402
import synthetic  # noqa: E402

PLOT = os.path.join(HERE, "..", "tools", "plot_row.py")


def test_latest_cycle_count_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cal_fsm_cosim: 50 clock cycles\nnoise\ncal_fsm_cosim: 100 clock cycles\n")
    assert row.clock_cycles_done(str(log)) == 100


def test_log_without_progress_gives_none(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: whole row\ncal_fsm_cosim: many clock cycles\n")
    assert row.clock_cycles_done(str(log)) is None
    assert row.clock_cycles_done(str(tmp_path / "missing.log")) is None


def test_deck_params_are_read(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param stop_time=2015.0n release=1100.0n\n.param clock_cycles=187\n.tran 0.1n 10n\n")
    assert row.deck_params(str(deck)) == {"stop_time": 2015.0, "release": 1100.0, "clock_cycles": 187.0}
    assert row.deck_params(str(tmp_path / "missing.sp")) == {}


def test_plot_of_a_row_table(tmp_path):
    builder = synthetic.Builder(schedule.function_stop_ns(), step_ns=5.0)
    builder.step("v(cal_done)", 1600.0)
    for name in ("v(one)", "v(strobe)", "v(xrow.dec_one)", "v(xrow.dec_strobe)"):
        builder.pulses(name, [(1700.0, 1702.5)])
    for pixel in range(schedule.PIXELS):
        builder.pulses(f"v(xrow.xpixel{pixel}.pulse)", [(1650.0 + pixel, 1652.5 + pixel)])
    for name in ("v(sum)", "v(xrow.xcdc.out_main)", "v(xrow.xcdc.out_one)", "v(xrow.xcdc.out_strobe)"):
        builder.curve(name, [(0.0, 1.2), (schedule.function_stop_ns(), 1.2)])
    data = tmp_path / "function.dat"
    synthetic.write(builder.table(), str(data))
    png = tmp_path / "row.png"
    done = subprocess.run([sys.executable, PLOT, str(data), str(png)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert png.stat().st_size > 10000


def test_plot_of_a_garbled_table_fails(tmp_path):
    data = tmp_path / "function.dat"
    data.write_text("time v(one)\n0 0\n1e-9 oops\n")
    done = subprocess.run([sys.executable, PLOT, str(data), str(tmp_path / "row.png")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "row.png").exists()
