from pathlib import Path

from ..cells import bitline, bitline_replica
from ..schematic import Sheet, symbol_pins, write_symbol

FOLDER = Path(__file__).resolve().parents[2] / "xschem"
STUB = 40


def ports(name):
    kind = bitline.KINDS[name]
    return [*kind.inputs, "RD", "PHASE", *kind.outputs, *kind.bitlines, "VDD", "VSS"]


def place(sheet, cell, instance, x, y):
    pins = symbol_pins(FOLDER / f"{cell}.sym")
    placed = sheet.instance(f"{cell}.sym", instance, x, y, pins, {pin: pin for pin in pins})
    for pin, (px, py) in placed.items():
        dx, dy = pins[pin]
        if abs(dx) >= abs(dy):
            end = (px + (STUB if dx > 0 else -STUB), py)
        else:
            end = (px, py + (STUB if dy > 0 else -STUB))
        sheet.wire(pin, (px, py), end)
        sheet.label(pin, *end, flip=dx < 0 and abs(dx) >= abs(dy))


def draw(name=bitline.NAND):
    replica = bitline_replica.NAND if name == bitline.NAND else bitline_replica.NOR
    sheet = Sheet(f"{name}_rx", "pipit_tcam/sheets/bitline_rx.py")
    place(sheet, name, "xbl", 400, 300)
    place(sheet, replica, "xr", 1000, 300)
    kind = bitline.KINDS[name]
    y = 100
    for port in ports(name):
        direction = "in" if port in kind.inputs + ("RD", "PHASE") else "out" if port in kind.outputs else "inout"
        sheet.port(port, -200, y, direction)
        sheet.wire(port, (-200, y), (-140, y))
        sheet.label(port, -140, y, flip=True)
        y += 40
    return sheet


def symbol(folder, name=bitline.NAND):
    kind = bitline.KINDS[name]
    return write_symbol(folder, f"{name}_rx", left=[(port, "in") for port in kind.inputs + ("RD", "PHASE")],
                        right=[(port, "out") for port in kind.outputs],
                        top=[(port, "inout") for port in kind.bitlines],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=4, order=ports(name))
