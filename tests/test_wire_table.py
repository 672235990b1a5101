import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import wire_table  # noqa: E402

SCHEMATIC = """* amplifier and comparators
.subckt tia IN OUT VBT VDD VSS
XM1 ND G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
Cwire_g G VSS 14f
Cwire_out OUT VSS 20f
.ends tia
.subckt comparator INP INN OUT VBC VDD VSS
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5
Cwire_a A VSS 5f
.ends comparator
.subckt core IN IN_ONE IN_STROBE DEC_ONE DEC_STROBE OUT_MAIN OUT_ONE OUT_STROBE VBT VBC VDD VSS
Xmain IN OUT_MAIN VBT VDD VSS tia
Xone IN_ONE OUT_ONE VBT VDD VSS tia
Xcomp_one OUT_ONE OUT_MAIN DEC_ONE VBC VDD VSS comparator
Xcomp_strobe OUT_STROBE OUT_MAIN DEC_STROBE VBC VDD VSS comparator
.ends core
"""

EXTRACTED = """* extracted core
.subckt core IN IN_ONE IN_STROBE DEC_ONE DEC_STROBE OUT_MAIN OUT_ONE OUT_STROBE VBT VBC VDD VSS
Cw0 xmain_g VSS 10f
Cw1 OUT_MAIN xmain_g 2e-15
Cw2 OUT_MAIN VDD 21f
Cw3 xone_g VSS 30f
Cw4 xcomp_one_a VSS 4e-15
Cw5 xcomp_strobe_a VDD 3.0f
Cw6 xcomp_strobe_a xcomp_strobe_a 9f
.ends core
"""


@pytest.fixture
def files(tmp_path):
    schematic = tmp_path / "core_budget.spice"
    schematic.write_text(SCHEMATIC)
    extracted = tmp_path / "core_extracted.spice"
    extracted.write_text(EXTRACTED)
    return schematic, extracted


def test_known_wiring(files):
    print("summing the wiring of five budgeted nets")
    rows = {net: (budget, total, held) for net, budget, total, held in wire_table.table(*files)}
    assert set(rows) == {"xmain_g", "out_main", "xcomp_one_a", "xcomp_strobe_a"}
    assert rows["xmain_g"] == (pytest.approx(14e-15), pytest.approx(12e-15), True)
    assert rows["out_main"] == (pytest.approx(20e-15), pytest.approx(23e-15), False)
    assert rows["xcomp_one_a"][1] == pytest.approx(4e-15)
    # a capacitor from a net to itself carries nothing
    assert rows["xcomp_strobe_a"][1] == pytest.approx(3e-15)


def test_replica_is_not_budgeted(files):
    print("leaving the replica's G out of the table")
    nets = [row[0] for row in wire_table.table(*files)]
    assert "xone_g" not in nets


def test_net_missing_from_extraction_fails(files):
    print("extraction without the main G")
    schematic, extracted = files
    extracted.write_text(EXTRACTED.replace("Cw0 xmain_g VSS 10f\n", "").replace("Cw1 OUT_MAIN xmain_g 2e-15\n", ""))
    with pytest.raises(wire_table.TableError, match="xmain_g"):
        wire_table.table(schematic, extracted)


def test_garbled_capacitor_fails(files):
    print("a capacitor with no value")
    schematic, extracted = files
    extracted.write_text(EXTRACTED.replace("Cw2 OUT_MAIN VDD 21f", "Cw2 OUT_MAIN VDD twenty"))
    with pytest.raises(wire_table.TableError, match="twenty"):
        wire_table.table(schematic, extracted)


def test_schematic_without_budgets_fails(files, tmp_path):
    print("a schematic with no wire budget")
    schematic, extracted = files
    schematic.write_text("\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith("Cwire")))
    with pytest.raises(wire_table.TableError, match="no wire budget"):
        wire_table.table(schematic, extracted)


def test_missing_file_fails(files, tmp_path):
    print("an extracted netlist that does not exist")
    with pytest.raises(OSError):
        wire_table.table(files[0], tmp_path / "absent.spice")
