from ..schematic import Sheet
from .gates import cell_ports, cell_symbol, inverter

NAME = "tcam_logic_inv"


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/logic_inv.py")
    gate = inverter(sheet, "", 240, 200, "A", "Y")
    sheet.wire("A", (60, 200), gate["input"])
    sheet.wire("Y", gate["output"], (360, 200))
    cell_ports(sheet, NAME, {"A": (60, 200), "Y": (360, 200)}, (60, 360))
    return sheet


def symbol(folder):
    return cell_symbol(folder, NAME)
