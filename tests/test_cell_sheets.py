import os
import subprocess
from pathlib import Path

import pytest

from pipit_tcam.schematic import Sheet, symbol_pins
from pipit_tcam.sheets import drawings

ROOT = Path(__file__).resolve().parents[1]

# nets that benches probe by name
INTERNAL = {
    "tcam_nand_pair": ["V0", "VB0", "M0", "MB0", "G0", "V1", "VB1", "M1", "MB1", "G1"],
    "tcam_nor_cell": ["X", "XB", "Y", "YB", "NSL", "NSLB"],
}


def netlist(sheet, folder):
    sheet.write(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                    "--tcl", "set lvs_netlist 1; set top_is_subckt 1; set undo_type memory",
                    "-o", str(folder), str(folder / f"{sheet.name}.sch")],
                   env=dict(os.environ, HOME=str(home)), check=True, capture_output=True, timeout=120)
    return (folder / f"{sheet.name}.spice").read_text().splitlines()


@pytest.mark.parametrize("cell", sorted(INTERNAL))
def test_ports_follow_the_symbol(cell):
    sheet = drawings()[cell].draw()
    assert [net for net, _ in sheet.ports] == list(symbol_pins(ROOT / "xschem" / f"{cell}.sym"))


@pytest.mark.parametrize("cell", sorted(INTERNAL))
def test_internal_nets_keep_their_names(cell, tmp_path):
    lines = netlist(drawings()[cell].draw(), tmp_path)
    subckt = next(line for line in lines if line.lower().startswith(".subckt"))
    assert subckt.split()[2:] == list(symbol_pins(ROOT / "xschem" / f"{cell}.sym"))
    nets = {net for line in lines if line.startswith("XM") for net in line.split()[1:5]}
    assert set(INTERNAL[cell]) <= nets
    assert not any(net.startswith("net") for net in nets), sorted(nets)


def test_an_upside_down_pmos_netlists_as_drawn(tmp_path):
    sheet = Sheet("gate_test", "tests/test_cell_sheets.py")
    n = sheet.fet("nfet_01v8", "MN", 100, 0, dict(D="A", G="C", S="Z", B="VSS"), 0.42)
    p = sheet.fet("pfet_01v8", "MP", 260, 0, dict(D="A", G="CB", S="Z", B="VDD"), 0.42, rotation=2)
    assert p["D"] == (240, -30) and p["S"] == (240, 30) and p["G"] == (280, 0)
    sheet.wire("A", n["D"], p["D"])
    sheet.wire("Z", n["S"], p["S"])
    for net, pin, direction in (("C", n["G"], "in"), ("CB", p["G"], "in"), ("A", n["D"], "inout"),
                                ("Z", n["S"], "inout"), ("VSS", n["B"], "inout"), ("VDD", p["B"], "inout")):
        sheet.port(net, *pin, direction)
    lines = netlist(sheet, tmp_path)
    devices = sorted(line.split()[:5] for line in lines if line.startswith("XM"))
    assert devices == [["XMN", "A", "C", "Z", "VSS"], ["XMP", "A", "CB", "Z", "VDD"]]
