import os
import subprocess

import pytest

from pipit_tcam.schematic import SchematicError, Sheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def inverter(output_net="Y"):
    sheet = Sheet("inv_test", "tests/test_schematic.py")
    up = sheet.fet("pfet_01v8", "MP", 100, -60, dict(D="Y", G="A", S="VDD", B="VDD"), 0.84)
    down = sheet.fet("nfet_01v8", "MN", 100, 60, dict(D="Y", G="A", S="VSS", B="VSS"), 0.42)
    sheet.wire("Y", up["D"], down["D"])
    sheet.wire("A", up["G"], (60, -60), (60, 60), down["G"])
    sheet.wire("A", (40, 0), (60, 0))
    sheet.port("A", 40, 0, "in")
    sheet.wire(output_net, (120, 0), (200, 0))
    sheet.port(output_net, 200, 0, "out")
    for supply, pins in (("VDD", up), ("VSS", down)):
        end = (120, -120) if supply == "VDD" else (120, 120)
        sheet.wire(supply, pins["S"], end)
        sheet.port(supply, *end)
        sheet.label(supply, *pins["B"])
    return sheet


def test_a_wire_ending_on_another_net_fails():
    with pytest.raises(SchematicError, match="touches a wire of Y"):
        inverter(output_net="Z").check()


def test_an_unconnected_pin_fails():
    sheet = Sheet("open", "tests/test_schematic.py")
    sheet.fet("nfet_01v8", "MN", 0, 0, dict(D="D", G="G", S="S", B="VSS"), 0.42)
    with pytest.raises(SchematicError, match="not connected"):
        sheet.check()


def test_a_diagonal_wire_fails():
    with pytest.raises(SchematicError, match="not straight"):
        Sheet("bent", "tests/test_schematic.py").wire("A", (0, 0), (10, 10))


def test_a_device_with_a_missing_net_fails():
    with pytest.raises(SchematicError, match="must name"):
        Sheet("short", "tests/test_schematic.py").fet("nfet_01v8", "MN", 0, 0, dict(D="D", G="G", S="S"), 0.42)


def test_xschem_reads_the_drawing_as_drawn(tmp_path):
    inverter().write(tmp_path)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", os.path.join(ROOT, "xschem", "xschemrc"),
                    "--tcl", "set lvs_netlist 1; set top_is_subckt 1; set undo_type memory",
                    "-o", str(tmp_path), str(tmp_path / "inv_test.sch")],
                   env=dict(os.environ, HOME=str(home)), check=True, capture_output=True, timeout=120)
    devices = sorted(line.split()[:5] for line in (tmp_path / "inv_test.spice").read_text().splitlines()
                     if line.startswith("XM"))
    assert devices == [["XMN", "Y", "A", "VSS", "VSS"], ["XMP", "Y", "A", "VDD", "VDD"]]


def test_a_net_name_joins_nothing_and_is_given_once():
    sheet = inverter()
    sheet.name_net("Y", 120, 0)
    with pytest.raises(SchematicError, match="named twice"):
        sheet.name_net("Y", 150, 0)
    with pytest.raises(SchematicError, match="none of its wires"):
        inverter().name_net("Y", 60, 0)
