import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import netlist  # noqa: E402

AMPLIFIER = """* test amplifier
.subckt amp IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* load
XR1 VDD OUT VSS sky130_fd_pr__res_high_po_0p35 l=10

* wire budgets
Cwire_out OUT VSS 20f
CWIRE_in IN VSS 5f
.ends amp
"""

TOP = """* test top
.subckt top A B VDD VSS
Xfirst A MID VDD VSS amp
Xsecond MID B VDD VSS amp
.ends top
"""


@pytest.fixture
def sources(tmp_path):
    amplifier = tmp_path / "amp.sp"
    amplifier.write_text(AMPLIFIER)
    top = tmp_path / "top.sp"
    top.write_text(TOP)
    return [amplifier, top]


def test_flatten_leaves_out_wire_budgets(sources):
    print("flattening a two-stage netlist with wire budgets")
    ports, devices = netlist.Netlist(sources).flatten("top")
    assert ports == ["A", "B", "VDD", "VSS"]
    assert [device.name for device in devices] == ["first.XM1", "first.XR1", "second.XM1", "second.XR1"]
    assert devices[2].nets == ["B", "MID", "VSS", "VSS"]
    assert devices[0].params["w"] == pytest.approx(2)


def test_lvs_text_drops_only_wire_budgets(sources):
    print("writing the LVS and budget schematics")
    lvs = netlist.schematic_text(sources, wire_budgets=False)
    budget = netlist.schematic_text(sources)
    assert "Cwire_out" not in lvs and "CWIRE_in" not in lvs
    assert "Cwire_out OUT VSS 20f" in budget and "CWIRE_in IN VSS 5f" in budget
    assert lvs.count("sky130_fd_pr__") == budget.count("sky130_fd_pr__") == 2
    assert len(budget.splitlines()) - len(lvs.splitlines()) == 2


def test_other_ideal_element_fails(sources, tmp_path):
    print("reading a netlist with an ideal capacitor that is no wire budget")
    broken = tmp_path / "broken.sp"
    broken.write_text(AMPLIFIER.replace("Cwire_out", "Cload_out"))
    with pytest.raises(ValueError, match="neither a subcircuit nor a kit device"):
        netlist.Netlist([broken, sources[1]]).flatten("top")


def test_missing_file_fails(tmp_path):
    print("reading a netlist that does not exist")
    with pytest.raises(FileNotFoundError):
        netlist.Netlist([tmp_path / "absent.sp"])
