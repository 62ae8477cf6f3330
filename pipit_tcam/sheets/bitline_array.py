from pathlib import Path

from ..cells.bitline import ARRAY_PORTS, BITS, KINDS, SHARED, array_name
from ..schematic import Sheet, symbol_pins, write_symbol
from .instances import instance_row, label_pins

SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
PORT_COLUMN = 360
PORT_ROW = 30


def direction(name, port):
    kind = KINDS[name]
    base = port.rsplit("_B", 1)[0]
    if base in kind.inputs:
        return "in"
    return "out" if base in kind.outputs else "inout"


def cell_nets(name, bit):
    return {pin: pin if pin in SHARED or pin in ("VDD", "VSS") else f"{pin}_B{bit}" for pin in KINDS[name].ports}


def draw(name):
    sheet = Sheet(array_name(name), "pipit_tcam.sheets.bitline_array")
    pins = {name: symbol_pins(SYMBOLS / f"{name}.sym")}
    cells = [(f"xb{bit}", name, cell_nets(name, bit), False) for bit in range(BITS)]
    placed = instance_row(sheet, cells, pins, set())
    label_pins(sheet, placed, set())

    # one column of ports each for inputs, outputs and bitlines with supplies
    rows = {}
    for port in ARRAY_PORTS[array_name(name)]:
        way = direction(name, port)
        column = ("in", "out", "inout").index(way)
        x, y = -1000 + column * PORT_COLUMN, -200 + rows.get(way, 0) * PORT_ROW
        rows[way] = rows.get(way, 0) + 1
        sheet.wire(port, (x, y), (x + 40, y))
        if way == "in":
            sheet.port(port, x, y, way)
            sheet.label(port, x + 40, y, flip=True)
        else:
            sheet.label(port, x, y)
            sheet.port(port, x + 40, y, way)
    return sheet


def symbol(folder, name):
    ports = ARRAY_PORTS[array_name(name)]
    pins = [(port, direction(name, port)) for port in ports]
    return write_symbol(folder, array_name(name), left=[pin for pin in pins if pin[1] == "in"],
                        right=[pin for pin in pins if pin[1] == "out"],
                        top=[pin for pin in pins if pin[1] == "inout" and pin[0] not in ("VDD", "VSS")],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=4, order=ports)
