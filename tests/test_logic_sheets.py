import os
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from pipit_tcam.cells.logic_names import ARRAYED, PORTS, array_name, array_port, array_ports
from pipit_tcam.schematic import PIN, symbol_pins
from pipit_tcam.sheets import drawings

ROOT = Path(__file__).resolve().parents[1]


# circuits as (model, drain, gate, source, W, L), body on the supply of the model
def inv(source, output, width_p=0.84, width_n=0.42, length=0.15):
    return [("P", output, source, "VDD", width_p, length), ("N", output, source, "VSS", width_n, length)]


def nand2(a, b, output, series):
    return [("P", output, a, "VDD", 0.84, 0.15), ("P", output, b, "VDD", 0.84, 0.15),
            ("N", output, a, series, 0.84, 0.15), ("N", series, b, "VSS", 0.84, 0.15)]


def nor2(a, b, output, series):
    return [("P", series, b, "VDD", 1.26, 0.15), ("P", output, a, series, 1.26, 0.15),
            ("N", output, a, "VSS", 0.42, 0.15), ("N", output, b, "VSS", 0.42, 0.15)]


def tri(source, output, n_gate, p_gate, p_series, n_series, width_p=0.84, width_n=0.42):
    return [("P", p_series, source, "VDD", width_p, 0.15), ("P", output, p_gate, p_series, width_p, 0.15),
            ("N", output, n_gate, n_series, width_n, 0.15), ("N", n_series, source, "VSS", width_n, 0.15)]


CIRCUITS = {
    "tcam_logic_inv": inv("A", "Y"),
    "tcam_logic_nand2": nand2("A", "B", "Y", "N1"),
    "tcam_logic_nor2": nor2("A", "B", "Y", "P1"),
    "tcam_logic_latch": inv("G", "GB") + tri("D", "X", "G", "GB", "IP", "IN", width_n=0.84)
    + nor2("X", "CLR", "S", "SP") + tri("S", "X", "GB", "G", "FP", "FN") + inv("S", "SB") + inv("SB", "Q"),
    "tcam_logic_dff": inv("CK", "CKB")
    + tri("D", "A", "CKB", "CK", "MIP", "MIN") + nor2("A", "R", "B", "MP") + tri("B", "A", "CK", "CKB", "MFP", "MFN")
    + tri("B", "C", "CK", "CKB", "SIP", "SIN") + nor2("C", "R", "E", "SP") + tri("E", "C", "CKB", "CK", "SFP", "SFN")
    + inv("C", "Q"),
    "tcam_logic_delay": inv("A", "N1", length=0.30) + inv("N1", "N2") + inv("N2", "N3", length=0.30) + inv("N3", "Y"),
    "tcam_logic_pulse": inv("A", "D1", length=0.35) + inv("D1", "D2", length=0.35) + inv("D2", "D3", length=0.35)
    + nand2("A", "D3", "YB", "N1") + inv("YB", "Y"),
}
COUNTS = {"tcam_logic_inv": 2, "tcam_logic_nand2": 4, "tcam_logic_nor2": 4, "tcam_logic_latch": 18,
          "tcam_logic_dff": 28, "tcam_logic_delay": 8, "tcam_logic_pulse": 12}


def netlist(cell, folder):
    drawings()[cell].draw().write(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                             "--tcl", "set lvs_netlist 1; set top_is_subckt 1; set undo_type memory",
                             "-o", str(folder), str(folder / f"{cell}.sch")],
                            env=dict(os.environ, HOME=str(home)), check=True, capture_output=True, text=True,
                            timeout=120)
    assert "Symbol not found" not in result.stdout + result.stderr
    text = (folder / f"{cell}.spice").read_text()
    assert "IS MISSING" not in text
    return text.splitlines()


def devices(lines):
    found = []
    for line in lines:
        if not line.startswith("XM"):
            continue
        words = line.split()
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=") for word in words[6:])
        assert values["nf"] == "1" and values["m"] == "1", line
        kind = {"sky130_fd_pr__pfet_01v8": "P", "sky130_fd_pr__nfet_01v8": "N"}[model]
        assert body == ("VDD" if kind == "P" else "VSS"), line
        found.append((kind, drain, gate, source, float(values["W"]), float(values["L"])))
    return found


def test_circuits_count_as_listed():
    assert {cell: len(circuit) for cell, circuit in CIRCUITS.items()} == COUNTS


@pytest.mark.parametrize("cell", sorted(CIRCUITS))
def test_netlist_is_the_circuit(cell, tmp_path):
    lines = netlist(cell, tmp_path)
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert subckt == [[".subckt", cell, *PORTS[cell]]]
    assert Counter(devices(lines)) == Counter(CIRCUITS[cell])


@pytest.mark.parametrize("cell", sorted(CIRCUITS))
def test_ports_follow_the_symbol(cell):
    sheet = drawings()[cell].draw()
    pins = list(symbol_pins(ROOT / "xschem" / f"{cell}.sym"))
    assert pins == PORTS[cell]
    assert sorted(net for net, _ in sheet.ports) == sorted(pins)


@pytest.mark.parametrize("cell", sorted(ARRAYED))
def test_array_brings_out_every_pin(cell, tmp_path):
    lines = netlist(array_name(cell), tmp_path)
    subckt = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    header = lines[subckt].split()
    for line in lines[subckt + 1:]:
        if not line.startswith("+"):
            break
        header += line.split()[1:]
    assert header == [".subckt", array_name(cell), *array_ports(cell)]
    body = lines[subckt:lines.index(".ends", subckt)]
    instances = sorted(line.split() for line in body if line.startswith("x"))
    assert instances == sorted([f"xr{row}c{column}", *(array_port(pin, row, column) for pin in ARRAYED[cell]), cell]
                               for row in (0, 1) for column in (0, 1))
    assert array_port("VDD", 1, 0) == "VDD" and array_port("A", 1, 0) == "A_R1C0"


def directions(path):
    return {name: direction for *_, name, direction in PIN.findall(path.read_text())}


@pytest.mark.parametrize("cell", sorted(ARRAYED))
def test_array_pins_keep_the_directions_of_the_cell(cell):
    own = directions(ROOT / "xschem" / f"{cell}.sym")
    array = directions(ROOT / "xschem" / f"{array_name(cell)}.sym")
    assert list(array) == array_ports(cell)
    assert array == {array_port(pin, row, column): direction for pin, direction in own.items()
                     for row in (0, 1) for column in (0, 1)}


# instance: cell and nets in the cell's port order
COMPOSED = {
    "tcam_strobe": (["REP", "STB", "VDD", "VSS"], {
        "xsense": ("tcam_logic_inv", "REP RS"), "xmargin": ("tcam_logic_delay", "RS MD"),
        "xpulse": ("tcam_logic_pulse", "MD PY"), "xbuffer": ("tcam_logic_inv", "PY STBB"),
        "xdrive0": ("tcam_logic_inv", "STBB STB"), "xdrive1": ("tcam_logic_inv", "STBB STB"),
        "xdrive2": ("tcam_logic_inv", "STBB STB")}),
    "tcam_bank_enable": (["ML0", "ML1", "STB1", "CLK", "BEN0", "BEN1", "BEN2", "VDD", "VSS"], {
        "xnone": ("tcam_logic_nor2", "ML0 ML1 NONE"), "xclear": ("tcam_logic_pulse", "CLK CLR"),
        "xlatch0": ("tcam_logic_latch", "ML0 STB1 CLR BEN0"), "xlatch1": ("tcam_logic_latch", "ML1 STB1 CLR BEN1"),
        "xlatch2": ("tcam_logic_latch", "NONE STB1 CLR BEN2")}),
}


@pytest.mark.parametrize("cell", sorted(COMPOSED))
def test_composed_cell_is_wired_as_listed(cell, tmp_path):
    ports, instances = COMPOSED[cell]
    lines = netlist(cell, tmp_path)
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} "))
    assert lines[start].split()[2:] == ports
    assert list(symbol_pins(ROOT / "xschem" / f"{cell}.sym")) == ports
    body = lines[start:lines.index(".ends", start)]
    found = {words[0]: (words[-1], words[1:-1]) for words in (line.split() for line in body if line.startswith("x"))}
    assert found == {name: (sub, nets.split() + ["VDD", "VSS"]) for name, (sub, nets) in instances.items()}
