from pathlib import Path

from ..cells.column import NAND
from ..schematic import Sheet, symbol_pins, write_symbol
from .instances import label_pins, port_columns

SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
ROW_PITCH = 400
ROWS = 4
BITLINES = ("BLV", "BLVB", "BLM", "BLMB")
CHAINS = ("PCHB", "ML0L", "ML0R", "ML1L", "ML1R")


def ports(name=NAND):
    found = [("PHASE", "in"), ("COL0", "in"), ("COL1", "in")]
    found += [(f"ROW{row}", "in") for row in range(ROWS)]
    found += [(port, "in") for port in ("BLPB", "WE", "WDATA", "WMASK", "SAE")]
    found += [("RDATA", "out"), ("RMASK", "out")]
    found += [(f"{line}_R{row}", "out") for row in range(ROWS) for line in ("WL0", "WL1")]
    found += [(line, "inout") for line in ("SL", "SLB", *BITLINES)]
    found += [(f"{port}_R{row}", "in" if port == "PCHB" else "inout") for row in range(ROWS + 2) for port in CHAINS]
    return found + [("VDD", "inout"), ("VSS", "inout")]


def symbol(folder, name=NAND):
    listed = ports(name)
    inputs = [item for item in listed if item[1] == "in"]
    outputs = [item for item in listed if item[1] != "in" and item[0] not in ("VDD", "VSS")]
    return write_symbol(folder, name, left=inputs, right=outputs, bottom=[("VDD", "inout"), ("VSS", "inout")],
                        order=[port for port, _ in listed], columns=4)


def draw(name=NAND):
    sheet = Sheet(name, "pipit_tcam/sheets/column.py")
    cells = ("tcam_wl_driver", "tcam_nand_pair", "tcam_nand_replica", "tcam_bitline_nand")
    pins = {cell: symbol_pins(SYMBOLS / f"{cell}.sym") for cell in cells}
    placed = []

    def place(cell, instance, x, y, nets):
        placed.append((instance, sheet.instance(f"{cell}.sym", instance, x, y, pins[cell], nets), nets))

    place("tcam_bitline_nand", "xbitline", 0, 0, {pin: pin for pin in pins["tcam_bitline_nand"]})
    for row in range(ROWS + 2):
        cell = "tcam_nand_replica" if row == ROWS else "tcam_nand_pair"
        instance = "xreplica" if row == ROWS else "xdummy" if row == ROWS + 1 else f"xrow{row}"
        nets = {pin: pin for pin in ("SL", "SLB", *BITLINES, "VDD", "VSS")}
        nets.update({port: f"{port}_R{row}" for port in CHAINS})
        for line in ("WL0", "WL1"):
            nets[line] = f"{line}_R{row}" if row < ROWS else "VSS"
        place(cell, instance, 0, (ROWS + 2 - row) * ROW_PITCH, nets)
    for row in range(ROWS):
        nets = {"ROW": f"ROW{row}", "COL0": "COL0", "COL1": "COL1", "PHASE": "PHASE",
                "WL0": f"WL0_R{row}", "WL1": f"WL1_R{row}", "VDD": "VDD", "VSS": "VSS"}
        place("tcam_wl_driver", f"xdriver{row}", -800, (ROWS + 2 - row) * ROW_PITCH, nets)
    label_pins(sheet, placed, set())
    port_columns(sheet, ports(name), -1400)
    return sheet
