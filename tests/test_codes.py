import numpy
import pytest

import codes
import synthetic
from waveform import MeasureError


def table(**kwargs):
    time = numpy.linspace(0.0, 1e-6, 11)
    return synthetic.add_codes({"time": time}, **kwargs)


def test_codes_read_back():
    values = dict(codes.read_codes(table(one=3, strobe=28, width=17), synthetic.VDD / 2, "xrow."))
    assert values == {"code_one": 3, "code_strobe": 28, "code_width": 17}


def test_bit_order_is_not_swapped():
    values = dict(codes.read_codes(table(one=1, strobe=16, width=2), synthetic.VDD / 2, "xrow."))
    assert values == {"code_one": 1, "code_strobe": 16, "code_width": 2}


def test_bit_between_the_rails_fails():
    data = table()
    data["v(xrow.w3)"][-1] = 0.5 * synthetic.VDD
    with pytest.raises(MeasureError):
        codes.read_codes(data, synthetic.VDD / 2, "xrow.")


def test_missing_bit_fails():
    data = table()
    del data["v(xrow.t_strobe0)"]
    with pytest.raises(MeasureError):
        codes.read_codes(data, synthetic.VDD / 2, "xrow.")
