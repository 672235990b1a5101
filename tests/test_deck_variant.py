import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import deck_variant  # noqa: E402

DECK = "Title\n.include a.sp\n.tran 0.05n {stop_time} 0 1n\n.end\n"


def test_lines_are_replaced_in_place():
    text = deck_variant.variant(DECK, [(".tran 0.05n {stop_time} 0 1n", ".tran 0.01n {stop_time} 0 0.2n"),
                                       (".include a.sp", ".include b.sp")])
    assert text == "Title\n.include b.sp\n.tran 0.01n {stop_time} 0 0.2n\n.end\n"


def test_a_missing_line_fails():
    with pytest.raises(ValueError, match="0 lines"):
        deck_variant.variant(DECK, [(".tran 0.05n {stop_time}", ".tran 0.01n {stop_time}")])


def test_a_repeated_line_fails():
    with pytest.raises(ValueError, match="2 lines"):
        deck_variant.variant(DECK + ".include a.sp\n", [(".include a.sp", ".include b.sp")])


def test_command_line_writes_the_copy(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text(DECK)
    target = tmp_path / "copy.sp"
    assert deck_variant.main([str(source), str(target), "--replace", ".include a.sp", ".include c.sp"]) == 0
    assert ".include c.sp\n" in target.read_text()


def test_command_line_fails_on_a_missing_source_or_line(tmp_path):
    target = tmp_path / "copy.sp"
    assert deck_variant.main([str(tmp_path / "none.sp"), str(target), "--replace", "a", "b"]) == 1
    source = tmp_path / "deck.sp"
    source.write_text(DECK)
    assert deck_variant.main([str(source), str(target), "--replace", ".include z.sp", "b"]) == 1
    assert not target.exists()
