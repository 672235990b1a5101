import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import pulse_spread  # noqa: E402


def write_run(folder, replica, ratios):
    folder.mkdir(parents=True)
    lines = ["Circuit: pulse match", f"replica_ns = {replica}"]
    for ratio in ratios:
        lines += [f"pulse_ns = {2.5 * (1 + ratio / 100):.5f}", f"ratio_pct = {ratio}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_known_spread(tmp_path, capsys):
    write_run(tmp_path / "slow_sample_1", 10.0, [-1.0, 1.0] * 6)
    write_run(tmp_path / "slow_sample_2", 10.5, [2.0] * 11 + [-4.0])
    assert pulse_spread.main(str(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    first = lines[2].split()
    assert first[0] == "slow_sample_1" and float(first[3]) == pytest.approx(1.0)
    second = lines[3].split()
    assert float(second[1]) == pytest.approx(10.5)
    assert (float(second[4]), float(second[5])) == (pytest.approx(-4.0), pytest.approx(2.0))


def test_missing_pulse_fails(tmp_path):
    write_run(tmp_path / "slow_sample_1", 10.0, [0.5] * 11)
    assert pulse_spread.main(str(tmp_path)) == 1


def test_no_runs_fails(tmp_path):
    assert pulse_spread.main(str(tmp_path / "none")) == 1
