"""Calibrated codes of a row run"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

BUSES = (("code_one", "t_one"), ("code_strobe", "t_strobe"), ("code_width", "w"))
BITS = 5


def code_nets(prefix):
    """Names of every code bit as the deck saves them, for example xrow.t_one4."""
    return [f"{prefix}{bus}{bit}" for _name, bus in BUSES for bit in range(BITS)]


def read_codes(table, half, prefix):
    """[(figure, code)] from the code bits at the end of the run; a bit between the rails fails."""
    values = []
    for name, bus in BUSES:
        code = 0
        for bit in range(BITS):
            level = waveform.column(table, f"v({prefix}{bus}{bit})")[-1]
            if abs(level - half) < 0.4 * half:
                raise MeasureError(f"{prefix}{bus}{bit} ends at {level:.3f} V, between the rails")
            code |= int(level > half) << bit
        values.append((name, code))
    return values
