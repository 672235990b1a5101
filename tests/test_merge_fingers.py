import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import merge_fingers  # noqa: E402

NETLIST = """* test core
.subckt core A B VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.1 ps=1.0 w=2 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3.0 as=0.6 ps=6.0 w=2 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=4.0 as=0.5 ps=5.0
+ w=2 l=0.5
X3 A H B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.1 ps=1.0 w=2 l=0.5
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.1 ps=1.0 w=4 l=0.5
X5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.4 as=129 ps=975 w=2.4 l=0.35
X6 A B VSS sky130_fd_pr__res_high_po_0p35 l=4.5
X7 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.5
X8 A A VSS sky130_fd_pr__res_high_po_0p35 l=4.5
Cw1 A B 1.5e-16
.ends core
"""


def device(text, name):
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == name:
            return words[1:5], dict(word.split("=") for word in words[6:])
    return None


def test_parallel_fingers_become_one_device_with_oriented_junctions():
    text, counts = merge_fingers.merge(NETLIST)
    nets, parameters = device(text, "X0")
    assert nets == ["A", "G", "B", "VSS"]
    assert parameters["m"] == "3" and parameters["mult"] == "3"
    # X1 is drawn with drain and source the other way round, so its areas swap
    assert float(parameters["ad"]) == pytest.approx((0.2 + 0.6 + 0.4) / 3)
    assert float(parameters["as"]) == pytest.approx((0.1 + 0.3 + 0.5) / 3)
    assert float(parameters["pd"]) == pytest.approx((2.0 + 6.0 + 4.0) / 3)
    assert float(parameters["ps"]) == pytest.approx((1.0 + 3.0 + 5.0) / 3)
    assert float(parameters["w"]) == 2 and float(parameters["l"]) == 0.5
    assert device(text, "X1") is None and device(text, "X2") is None
    assert counts == (5, 3, 2)


def test_other_gates_and_widths_stay_apart():
    text, _ = merge_fingers.merge(NETLIST)
    nets, parameters = device(text, "X3")
    assert nets[1] == "H" and "m" not in parameters
    _, parameters = device(text, "X4")
    assert float(parameters["w"]) == 4 and "m" not in parameters


def test_shorted_dummies_go_and_the_rest_stays():
    text, _ = merge_fingers.merge(NETLIST)
    assert device(text, "X5") is None
    assert "X7 " not in text
    assert "X8 A A VSS sky130_fd_pr__res_high_po_0p35 l=4.5" in text
    assert "X6 A B VSS sky130_fd_pr__res_high_po_0p35 l=4.5" in text
    assert "Cw1 A B 1.5e-16" in text
    assert text.index(".subckt") < text.index("X0 ") < text.index(".ends")


def test_garbled_devices_fail():
    with pytest.raises(ValueError, match="no w"):
        merge_fingers.merge(NETLIST.replace("ad=0.2 pd=2.0 as=0.1 ps=1.0 w=2 l=0.5\nX1", "ad=0.2 pd=2.0 as=0.1 ps=1.0 l=0.5\nX1"))
    with pytest.raises(ValueError, match="not a number"):
        merge_fingers.merge(NETLIST.replace("ad=0.3", "ad=0.3u"))
    with pytest.raises(ValueError, match="unexpected word"):
        merge_fingers.merge(NETLIST.replace("ad=0.3", "m=2 ad=0.3"))
    with pytest.raises(ValueError, match="exactly one subcircuit"):
        merge_fingers.merge(NETLIST + NETLIST)


def test_command_line(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(NETLIST)
    target = tmp_path / "merged.spice"
    assert merge_fingers.main([str(source), str(target)]) == 0
    assert target.read_text().startswith("* core.spice with parallel fingers merged")
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(target)]) == 1
    source.write_text(NETLIST.replace("w=4 l=0.5", "w=4 l=x"))
    assert merge_fingers.main([str(source), str(target)]) == 1
