from pathlib import Path

from ..cells.sl_driver import BITLINES, COLUMN_ROWS, ROW_PORTS, column_ports
from ..schematic import Sheet, symbol_pins, write_symbol
from .instances import label_pins, port_columns

NAME = "tcam_sl_column"
SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
ROW_PITCH = 400


def direction(port):
    if port in ("SL", "SLB"):
        return "out"
    if port in ("KEY", "EN") or port.split("_")[0] in ("WL0", "WL1", "PCHB"):
        return "in"
    return "inout"


def symbol(folder):
    ports = column_ports()
    inputs = [(port, "in") for port in ports if direction(port) == "in"]
    chains = [(port, "inout") for port in ports if port.startswith("ML")]
    outputs = [(port, "out") for port in ports if direction(port) == "out"]
    return write_symbol(folder, NAME, left=inputs, right=outputs + chains,
                        top=[(line, "inout") for line in BITLINES],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], order=ports, columns=4)


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/sl_column.py")
    pins = {cell: symbol_pins(SYMBOLS / f"{cell}.sym") for cell in ("tcam_sl_driver", "tcam_nand_pair")}
    shared = {name: name for name in ("SL", "SLB", *BITLINES, "VDD", "VSS")}
    placed = [("xdriver", sheet.instance("tcam_sl_driver.sym", "xdriver", 0, 0, pins["tcam_sl_driver"],
                                         {name: name for name in pins["tcam_sl_driver"]}),
               {name: name for name in pins["tcam_sl_driver"]})]
    for row in range(COLUMN_ROWS):
        nets = dict(shared, **{name: f"{name}_R{row}" for name in ROW_PORTS})
        y = -(row + 1) * ROW_PITCH
        placed.append((f"xpair{row}", sheet.instance("tcam_nand_pair.sym", f"xpair{row}", 0, y,
                                                     pins["tcam_nand_pair"], nets), nets))
    label_pins(sheet, placed, set())
    ports = [(port, direction(port)) for port in column_ports()]
    port_columns(sheet, ports, -400)
    return sheet
