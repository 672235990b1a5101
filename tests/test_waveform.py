import numpy
import pytest

import synthetic
import waveform
from waveform import MeasureError


def test_crossing_of_a_triangle_rising_and_falling():
    time = numpy.array([0.0, 10.0, 20.0])
    signal = numpy.array([0.0, 10.0, 0.0])
    assert waveform.crossings(time, signal, 3.3, 1) == pytest.approx([3.3])
    assert waveform.crossings(time, signal, 3.3, -1) == pytest.approx([16.7])


def test_no_crossing_of_the_wrong_edge():
    time = numpy.linspace(0, 10, 11)
    assert len(waveform.crossings(time, time, 4.5, -1)) == 0


def test_pulses_pairs_rise_with_fall():
    builder = synthetic.Builder(100)
    builder.pulses("v(a)", [(10, 12.5), (40, 45)])
    table = builder.table()
    found = waveform.pulses(table["time"], table["v(a)"], 0.9)
    assert [edge / 1e-9 for pair in found for edge in pair] == pytest.approx([10, 12.5, 40, 45])


def test_mean_of_a_ramp():
    time = numpy.linspace(0, 10, 3)
    assert waveform.mean_between(time, time, 0, 10) == pytest.approx(5)
    assert waveform.mean_between(time, time, 2, 4) == pytest.approx(3)
    with pytest.raises(MeasureError):
        waveform.mean_between(time, time, 5, 11)


def test_read_table_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) i(vdd)\n 0 1 -2\n 1e-9 2 -3\n")
    table = waveform.read_table(str(path))
    assert table["v(a)"] == pytest.approx([1, 2])
    assert table["i(vdd)"] == pytest.approx([-2, -3])


@pytest.mark.parametrize("text", [
    "",
    "v(a) time\n0 1\n1 2\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a)\n0 1\n1 nonsense\n",
    "time v(a)\n0 1\n",
    "time v(a)\n1 1\n0 2\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waveform.read_table(str(path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_table(str(tmp_path / "absent.dat"))


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        waveform.column({"time": numpy.zeros(2)}, "v(one)")
