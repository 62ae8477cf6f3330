import re
from pathlib import Path

from ..schematic import Sheet, symbol_pins
from .instances import instance_row, label_pins, port_columns

NAME = "tcam_nand_pair_2x2"
SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
LINES = ("SL", "SLB", "BLV", "BLVB", "BLM", "BLMB")
ROW_PITCH = 500


def pair_nets(row, bit):
    nets = {"WL0": f"WL0_R{row}", "WL1": f"WL1_R{row}", "PCHB": f"PCHB_R{row}", "VDD": "VDD", "VSS": "VSS"}
    nets.update({line: f"{line}_B{bit}" for line in LINES})
    for column in (0, 1):
        middle = f"ML{column}_R{row}_MID"
        nets[f"ML{column}L"] = f"ML{column}L_R{row}" if bit == 0 else middle
        nets[f"ML{column}R"] = middle if bit == 0 else f"ML{column}R_R{row}"
    return nets


def draw():
    sheet = Sheet(NAME, "pipit_tcam.sheets.nand_pair_2x2")
    pins = {"tcam_nand_pair": symbol_pins(SYMBOLS / "tcam_nand_pair.sym")}
    for row in range(2):
        cells = [(f"xr{row}b{bit}", "tcam_nand_pair", pair_nets(row, bit), False) for bit in range(2)]
        internal = {f"ML{column}_R{row}_MID" for column in (0, 1)}
        placed = instance_row(sheet, cells, pins, internal, y=row * ROW_PITCH)
        label_pins(sheet, placed, internal)
    symbol = (SYMBOLS / f"{NAME}.sym").read_text()
    ports = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\w+)\}", symbol, re.MULTILINE)
    port_columns(sheet, ports, -300)
    return sheet
