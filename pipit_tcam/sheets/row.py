import re
from pathlib import Path

from ..model.rows import bit_of_cell, replica_row_name, row_name
from ..schematic import Sheet, symbol_pins, write_symbol
from .instances import instance_row, label_pins, port_columns

SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
LINES = ("SL", "SLB", "BLV", "BLVB", "BLM", "BLMB")
CHAIN_NET = re.compile(r"^ML[01][AB]")


def chain(block, column, side):
    """Chain nets of one column and half word, starter node first: the repeater's input
    is node n/2 and its output node R."""
    half = block // 2
    prefix = f"ML{column}{side.upper()}"
    return ([f"{prefix}{k}" for k in range(half + 1)] + [f"{prefix}R"]
            + [f"{prefix}{k}" for k in range(half + 1, block + 1)])


def pair_nets(block, side, index):
    half = block // 2
    bit = bit_of_cell(block, side, index)
    nets = {"WL0": "WL0", "WL1": "WL1", "PCHB": "PCHB", "VDD": "VDD", "VSS": "VSS"}
    nets.update({line: f"{line}_B{bit}" for line in LINES})
    for column in (0, 1):
        nodes = chain(block, column, side)
        left = index if index < half else index + 1
        nets[f"ML{column}L"], nets[f"ML{column}R"] = nodes[left], nodes[left + 1]
    return nets


def placements(block, pair="tcam_nand_pair"):
    """(instance, cell, nets, flipped) from left to right, as in the row floorplan."""
    half = block // 2
    ends = {column: {side: chain(block, column, side)[-1] for side in "ab"} for column in (0, 1)}

    def starter(side):
        return {"EVAL": "EVAL", "PCHB": "PCHB", "ML0": chain(block, 0, side)[0],
                "ML1": chain(block, 1, side)[0], "VDD": "VDD", "VSS": "VSS"}

    def repeater(side):
        nets = {"PCHB": "PCHB", "VDD": "VDD", "VSS": "VSS"}
        for column in (0, 1):
            nodes = chain(block, column, side)
            nets[f"ML{column}L"], nets[f"ML{column}R"] = nodes[half], nodes[half + 1]
        return nets

    row = [("xsa", "tcam_starter", starter("a"), False)]
    for index in range(block):
        if index == half:
            row.append(("xra", "tcam_repeater", repeater("a"), False))
        row.append((f"xa{index}", pair, pair_nets(block, "a", index), False))
    row.append(("xpm", "tcam_partial_match",
                {"PCHB": "PCHB", "ML0A": ends[0]["a"], "ML1A": ends[1]["a"], "ML0B": ends[0]["b"],
                 "ML1B": ends[1]["b"], "P0": "P0", "P1": "P1", "VDD": "VDD", "VSS": "VSS"}, False))
    row.append(("xmm", "tcam_main_match",
                {"P0": "P0", "P1": "P1", "STB2": "STB2", "CLR": "CLR", "ML0B": ends[0]["b"], "ML1B": ends[1]["b"],
                 "MLOUT0": "MLOUT0", "MLOUT1": "MLOUT1", "VDD": "VDD", "VSS": "VSS"}, False))
    for index in reversed(range(block)):
        row.append((f"xb{index}", pair, pair_nets(block, "b", index), True))
        if index == half:
            row.append(("xrb", "tcam_repeater", repeater("b"), True))
    row.append(("xsb", "tcam_starter", starter("b"), True))
    return row


def ports(block, replica=False):
    # the supplies lead, because ngspice drops a port named like a .param (vdd) from the
    # 100th place on
    names = ["VDD", "VSS", "WL0", "WL1", "PCHB", "EVAL", "STB2", "CLR", "MLOUT0", "MLOUT1"]
    if replica:
        names += ["P0", "P1"]
    return names + [f"{line}_B{bit}" for bit in range(2 * block) for line in LINES]


def direction(port):
    if port.startswith("MLOUT") or port in ("P0", "P1"):
        return "out"
    if port.startswith("BL") or port in ("VDD", "VSS"):
        return "inout"
    return "in"


def name(block, replica=False):
    return replica_row_name(block) if replica else row_name(block)


def draw(block, replica=False):
    """A word row, or with replica its replica row of tcam_nand_replica pairs, whose
    partial-match outputs are ports for the gate that senses them."""
    sheet = Sheet(name(block, replica), "pipit_tcam.sheets.row")
    row = placements(block, "tcam_nand_replica" if replica else "tcam_nand_pair")
    pins = {cell: symbol_pins(SYMBOLS / f"{cell}.sym") for cell in {cell for _, cell, _, _ in row}}
    outputs = () if replica else ("P0", "P1")
    internal = {net for _, _, nets, _ in row for net in nets.values() if CHAIN_NET.match(net) or net in outputs}
    placed = instance_row(sheet, row, pins, internal)
    label_pins(sheet, placed, internal)
    port_columns(sheet, [(port, direction(port)) for port in ports(block, replica)], -400)
    return sheet


def symbol(folder, block, replica=False):
    half = (len(ports(block, replica)) + 1) // 2
    pins = [(port, direction(port)) for port in ports(block, replica)]
    return write_symbol(folder, name(block, replica), left=pins[:half], right=pins[half:])
