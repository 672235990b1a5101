import importlib
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import schedule  # noqa: E402


@pytest.fixture
def reload_with(monkeypatch):
    """schedule read again with ROW_SUPPLY_RAMP_NS set to text, or unset for None."""
    def reload(text):
        if text is None:
            monkeypatch.delenv("ROW_SUPPLY_RAMP_NS", raising=False)
        else:
            monkeypatch.setenv("ROW_SUPPLY_RAMP_NS", text)
        return importlib.reload(schedule)
    yield reload
    monkeypatch.delenv("ROW_SUPPLY_RAMP_NS", raising=False)
    importlib.reload(schedule)


def test_default_ramp_keeps_the_committed_schedule(reload_with):
    module = reload_with(None)
    assert module.SUPPLY_RAMP_NS == 100.0
    assert module.RELEASE_NS["function"] == 1100.0
    assert module.function_events()[0][0] == 1620.0
    assert "supply_ramp=100.0n" in module.header_params("window", 1411.6)


def test_slow_ramp_moves_the_function_schedule(reload_with, tmp_path):
    module = reload_with("100000")
    assert module.RELEASE_NS["function"] == 101000.0
    assert module.function_events()[0][0] == 101520.0
    assert module.function_stop_ns() == pytest.approx(101915.0)
    module.write(str(tmp_path))
    assert sorted(os.listdir(tmp_path)) == ["function_triggers.inc"]
    text = (tmp_path / "function_triggers.inc").read_text()
    assert "release=101000.0n supply_ramp=100000.0n" in text
    assert "reset_clock_start=100005.0n" in text


@pytest.mark.parametrize("text", ["abc", "0", "-5", "1e5x"])
def test_garbled_ramp_fails(reload_with, text):
    with pytest.raises(ValueError):
        reload_with(text)
