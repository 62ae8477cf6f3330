from pathlib import Path

from ..cells.logic_names import ARRAYED, DRIVERS, JOINED, SUPPLIES, array_name, array_port, array_ports
from ..schematic import PIN, Sheet, symbol_pins, write_symbol
from .gates import SYMBOL_COLUMNS, supply_labels, supply_ports

SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
COLUMN_PITCH = 640
ROW_PITCH = 320


def directions(cell):
    """Direction of each of the array's ports, that of the cell's pin it brings out."""
    pins = {name: direction for *_, name, direction in PIN.findall((SYMBOLS / f"{cell}.sym").read_text())}
    return {array_port(pin, row, column, JOINED.get(cell)): pins[pin] for pin in {**ARRAYED, **DRIVERS}[cell]
            for row in (0, 1) for column in (0, 1)}


def draw(cell):
    """Row 1 above row 0, as in the layout.  Each signal pin is a port of its own, drawn
    on the pin; a port that joins several pins is labelled on the others.  The supplies
    are shared."""
    sheet = Sheet(array_name(cell), "pipit_tcam.sheets.logic_array")
    pins = symbol_pins(SYMBOLS / f"{cell}.sym")
    direction = directions(cell)
    placed = {}
    for row in (1, 0):
        for column in (0, 1):
            x, y = 400 + column * COLUMN_PITCH, 240 + (1 - row) * ROW_PITCH
            nets = {pin: array_port(pin, row, column, JOINED.get(cell)) for pin in {**ARRAYED, **DRIVERS}[cell]}
            placed[(row, column)] = (sheet.instance(f"{cell}.sym", f"xr{row}c{column}", x, y, pins, nets), nets)

    drawn = set()
    for (row, column), (where, nets) in sorted(placed.items()):
        for pin, net in nets.items():
            if pin in SUPPLIES:
                continue
            if net in drawn:
                sheet.label(net, *where[pin], flip=direction[net] == "out")
            else:
                sheet.port(net, *where[pin], direction[net])
                drawn.add(net)
    for where, _ in placed.values():
        supply_labels(sheet, where)

    supply_ports(sheet, 40, 420 + ROW_PITCH)
    return sheet


def symbol(folder, cell):
    direction = directions(cell)
    pins = [(port, direction[port]) for port in array_ports(cell)]
    return write_symbol(folder, array_name(cell), left=[pin for pin in pins if pin[1] == "in"],
                        right=[pin for pin in pins if pin[1] == "out"],
                        bottom=[pin for pin in pins if pin[1] == "inout"], order=array_ports(cell),
                        columns=SYMBOL_COLUMNS)
