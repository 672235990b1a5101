import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import bench_times  # noqa: E402


def make_run(spec, bench, run, start, stop):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def make_report(tmp_path, name="coincidence"):
    top = tmp_path / name
    top.mkdir()
    (top / "report.json").write_text(json.dumps({"name": name, "verdict": "OPEN"}))
    return top


def test_run_times_add_up_by_bench(tmp_path):
    top = make_report(tmp_path)
    make_run(top / "spec", "window", "tt", 1000.0, 1600.0)
    make_run(top / "spec", "window", "slow", 1000.0, 1900.0)
    make_run(top / "spec", "noise", "tt", 1000.0, 1030.0)
    verdict, seconds = bench_times.bench_seconds(str(top / "report.json"))
    assert verdict == "OPEN"
    assert seconds == {"coincidence/window": pytest.approx(1500.0), "coincidence/noise": pytest.approx(30.0)}


def test_over_budget_is_printed(tmp_path, capsys):
    top = make_report(tmp_path)
    make_run(top / "spec", "window", "tt", 0.0, 201.0 * 60)
    assert bench_times.main([str(top / "report.json")]) == 0
    output = capsys.readouterr().out
    assert "over its share" in output
    assert "OVER the 200 min budget" in output


def test_missing_report_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "none" / "report.json")]) == 1


def test_garbled_report_fails(tmp_path):
    top = make_report(tmp_path)
    (top / "report.json").write_text("{ not json")
    assert bench_times.main([str(top / "report.json")]) == 1


def test_shares_sum_to_the_total():
    assert sum(bench_times.BUDGET_MIN.values()) == pytest.approx(bench_times.TOTAL_BUDGET_MIN)
