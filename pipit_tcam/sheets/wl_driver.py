from ..cells import wl_driver as cell
from ..schematic import Sheet, write_symbol
from .gates import device, inverter, supply_ports
from .latch import NFET, PFET

NAME = cell.NAME

# widths, um; the NAND3 is drawn as the layout's parallel stacks, because their series
# nodes are separate and LVS merges only parallel devices
NAND_DOWN = cell.NAND_DOWN / 1000
NAND_UP = round(cell.STACKS * cell.NAND_UP / 1000, 2)
OUTPUT = (round(cell.FINGERS * cell.OUTPUT_UP / 1000, 2), round(cell.FINGERS * cell.OUTPUT_DOWN / 1000, 2))

FIRST = 400
PITCH = 200
LEVEL = 100
HALF_PITCH = 800
TOP = 300
INPUT_X = {"PHASE": 100, "ROW": 140, "COL0": 180, "COL1": 220}


def symbol(folder):
    return write_symbol(folder, NAME, left=[("ROW", "in"), ("COL0", "in"), ("COL1", "in"), ("PHASE", "in")],
                        right=[("WL0", "out"), ("WL1", "out")],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=4)


def half(sheet, index, y, uses):
    """NAND3 of PHASE, ROW and COLn, PHASE next to the output, into the word-line inverter."""
    column, nand, output = f"COL{index}", f"WLB{index}", f"WL{index}"
    inputs = ("PHASE", "ROW", column)
    last = FIRST + (cell.STACKS - 1) * PITCH

    # parallel pMOS, each gate up and over to its input line
    for position, gate in enumerate(inputs):
        c = FIRST + position * PITCH
        pins = device(sheet, PFET, f"MP{index}{position}", c, y - 60, nand, gate, "VDD", NAND_UP)
        sheet.wire(nand, pins["D"], (c, y))
        turn = y - 140 - position * 20
        gate_x, gate_y = pins["G"]
        sheet.wire(gate, pins["G"], (gate_x - 20, gate_y), (gate_x - 20, turn), (INPUT_X[gate], turn))
        uses[gate].append(turn)

    # nMOS stacks, one per layout stack
    for stack in range(cell.STACKS):
        c = FIRST + stack * PITCH
        upper = None
        for level, gate in enumerate(inputs):
            drain = nand if level == 0 else f"N{index}{stack}{level}"
            source = "VSS" if level == 2 else f"N{index}{stack}{level + 1}"
            pins = device(sheet, NFET, f"MN{index}{stack}{level}", c, y + 60 + level * LEVEL, drain, gate, source,
                          NAND_DOWN)
            if upper is None:
                sheet.wire(nand, pins["D"], (c, y))
            else:
                sheet.wire(drain, upper["S"], pins["D"])
            upper = pins
            gate_x, gate_y = pins["G"]
            sheet.wire(gate, pins["G"], (gate_x - 20, gate_y), (gate_x - 20, bus_y(y, level)))

    # one gate line for each input across the stacks
    for level, gate in enumerate(inputs):
        line = bus_y(y, level)
        sheet.wire(gate, (INPUT_X[gate], line), (last - 60, line))
        uses[gate].append(line)

    # output inverter
    driver = inverter(sheet, f"O{index}", last + 300, y, nand, output, widths=OUTPUT)
    sheet.wire(nand, (FIRST, y), driver["input"])
    sheet.name_net(nand, last + 100, y)
    end = (driver["output"][0] + 160, y)
    sheet.wire(output, driver["output"], end)
    sheet.port(output, *end, "out")


def bus_y(y, level):
    """Gate lines run between the devices of a stack, the last one under its VSS label."""
    return y + 60 + level * LEVEL + (80 if level == 2 else 50)


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/wl_driver.py")
    uses = {name: [] for name in INPUT_X}
    for index in range(2):
        half(sheet, index, TOP + index * HALF_PITCH, uses)

    # input lines from the ports at the left edge
    for order, (name, x) in enumerate(INPUT_X.items()):
        top = TOP - 260 + order * 20
        sheet.port(name, 0, top, "in")
        sheet.wire(name, (0, top), (x, top), (x, max(uses[name])))

    supply_ports(sheet, 0, TOP + 2 * HALF_PITCH)
    return sheet
