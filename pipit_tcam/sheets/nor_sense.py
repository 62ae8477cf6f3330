from pathlib import Path

from ..cells.nor_sense import BITS, LINES, NAME, REPLICA_BIT, ports
from ..schematic import Sheet, symbol_pins, write_symbol
from .instances import instance_row, label_pins, port_columns

SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
ROW_PITCH = 500


def placements(replica):
    row = []
    suffix = "_REPLICA" if replica else ""
    for bit in range(BITS):
        if replica:
            name = f"xreplica{bit}"
            cell = "tcam_nor_replica" if bit == REPLICA_BIT else "tcam_nor_replica_idle"
        else:
            name, cell = f"xw{bit}", "tcam_nor_cell"
        nets = {line: f"{line}_B{bit}" for line in LINES}
        nets.update(WL=f"WL{suffix}", ML=f"ML{suffix}", VDD="VDD", VSS="VSS")
        row.append((name, cell, nets, False))
    sense = ("xreplica_sense", "tcam_precharge_replica") if replica else ("xsense", "tcam_precharge")
    row.append((*sense, dict(PREB="PREB", ML=f"ML{suffix}", MLS=f"MLS{suffix}", VDD="VDD", VSS="VSS"), False))
    return row


def direction(port):
    if port.startswith("MLS"):
        return "out"
    if port.startswith(("BL", "ML")) or port in ("VDD", "VSS"):
        return "inout"
    return "in"


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/nor_sense.py")
    for index, replica in enumerate((True, False)):
        row = placements(replica)
        pins = {cell: symbol_pins(SYMBOLS / f"{cell}.sym") for _, cell, _, _ in row}
        placed = instance_row(sheet, row, pins, set(), y=index * ROW_PITCH)
        label_pins(sheet, placed, set())
    sheet.text("replica row", -200, -200, 0.4)
    port_columns(sheet, [(port, direction(port)) for port in ports()], -400)
    return sheet


def symbol(folder):
    pins = [(port, direction(port)) for port in ports()]
    half = (len(pins) + 1) // 2
    return write_symbol(folder, NAME, left=pins[:half], right=pins[half:])
