from pathlib import Path

from ..cells import row_decoder as cell
from ..schematic import Sheet, symbol_pins, write_symbol
from .gates import SYMBOL_COLUMNS, supply_labels, supply_ports

NAME = cell.NAME
SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"

INVERTER_X = 400
NAND_X = 1000
NOR_X = 1600
OUTPUT_X = 1840
LITERALS = {"SEL": 600, "A1": 640, "A1B": 680, "A0": 720, "A0B": 760}
HALVES = {"H1N": 1200, "H1BN": 1240, "H0N": 1280, "H0BN": 1320}
COLUMN_Y = 900


def nets_of(name):
    return next(placement.nets for placement in cell.PLACEMENTS if placement.name == name)


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/row_decoder.py")
    pins = {name: symbol_pins(SYMBOLS / f"{name}.sym")
            for name in ("tcam_logic_inv", "tcam_logic_nand2", "tcam_logic_nor2")}
    ends = {net: [] for net in {**LITERALS, **HALVES}}

    def gate(name, symbol, x, y):
        nets = dict(nets_of(name), VDD="VDD", VSS="VSS")
        where = sheet.instance(f"{symbol}.sym", name, x, y, pins[symbol], nets)
        supply_labels(sheet, where)
        return where

    # address inverters, fed from the ports with the true literals
    for name, y, port_y, branch_x in (("xa1", 200, 40, 200), ("xa0", 600, 60, 220)):
        net = nets_of(name)["A"]
        where = gate(name, "tcam_logic_inv", INVERTER_X, y)
        sheet.port(net, 0, port_y, "in")
        sheet.wire(net, (0, port_y), (LITERALS[net], port_y))
        sheet.wire(net, (branch_x, port_y), (branch_x, y), where["A"])
        ends[net].append(port_y)
        output = nets_of(name)["Y"]
        sheet.wire(output, where["Y"], (LITERALS[output], y))
        ends[output].append(y)
    sheet.port("SEL", 0, 20, "in")
    sheet.wire("SEL", (0, 20), (LITERALS["SEL"], 20))
    ends["SEL"].append(20)

    # bank select with each literal
    for index, name in enumerate(("xh1", "xh1b", "xh0", "xh0b")):
        y = 100 + 200 * index
        where = gate(name, "tcam_logic_nand2", NAND_X, y)
        for pin in ("A", "B"):
            net = nets_of(name)[pin]
            sheet.wire(net, (LITERALS[net], where[pin][1]), where[pin])
            ends[net].append(where[pin][1])
        output = nets_of(name)["Y"]
        sheet.wire(output, where["Y"], (HALVES[output], y))
        ends[output].append(y)

    # one NOR2 for each row
    for row in range(4):
        name = f"xrow{row}"
        y = 150 + 200 * row
        where = gate(name, "tcam_logic_nor2", NOR_X, y)
        for pin in ("A", "B"):
            net = nets_of(name)[pin]
            sheet.wire(net, (HALVES[net], where[pin][1]), where[pin])
            ends[net].append(where[pin][1])
        sheet.wire(f"ROW{row}", where["Y"], (OUTPUT_X, y))
        sheet.port(f"ROW{row}", OUTPUT_X, y, "out")

    for net, x in {**LITERALS, **HALVES}.items():
        sheet.wire(net, (x, min(ends[net])), (x, max(ends[net])))

    # column select, true and complement
    first = gate("xcol0", "tcam_logic_inv", INVERTER_X, COLUMN_Y)
    second = gate("xcol1", "tcam_logic_inv", NAND_X, COLUMN_Y)
    sheet.port("A2", 0, COLUMN_Y, "in")
    sheet.wire("A2", (0, COLUMN_Y), first["A"])
    sheet.wire("COL0", first["Y"], second["A"])
    sheet.wire("COL0", (700, COLUMN_Y), (700, COLUMN_Y + 160), (OUTPUT_X, COLUMN_Y + 160))
    sheet.port("COL0", OUTPUT_X, COLUMN_Y + 160, "out")
    sheet.wire("COL1", second["Y"], (OUTPUT_X, COLUMN_Y))
    sheet.port("COL1", OUTPUT_X, COLUMN_Y, "out")

    # PHASE only passes the decoder on its way to the drivers
    sheet.port("PHASE", 0, COLUMN_Y + 300, "in")
    sheet.wire("PHASE", (0, COLUMN_Y + 300), (OUTPUT_X, COLUMN_Y + 300))
    sheet.text("PHASE passes through", 600, COLUMN_Y + 260)

    supply_ports(sheet, 0, COLUMN_Y + 400)
    return sheet


def symbol(folder):
    return write_symbol(folder, NAME, left=[("A0", "in"), ("A1", "in"), ("A2", "in"), ("SEL", "in")],
                        right=[("PHASE", "in")] + [(f"ROW{row}", "out") for row in range(4)]
                        + [("COL0", "out"), ("COL1", "out")],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=SYMBOL_COLUMNS)
