from ..cells import wl_driver as cell
from ..schematic import Sheet, write_symbol
from .gates import device, inverter, nand2, supply_ports
from .latch import NFET, PFET

FIRST = 1000
PITCH = 200
LEVEL = 100
HALF_PITCH = 1000
TOP = 800
SELECT_RISE = 500
SELECT_X = 400
SELECT_LINE = FIRST - 80
PORT_Y = 20
INPUT_X = {"PHASE": 100, "ROW": 140, "COL0": 180, "COL1": 220}


def widths(design):
    """Widths, um.  The NAND2 is drawn as the layout's parallel stacks, because their
    series nodes are separate and LVS merges only parallel devices."""
    nand_up = round(design.stacks * cell.NAND_UP / 1000, 2)
    output = (round(design.fingers * cell.OUTPUT_UP / 1000, 2), round(design.fingers * cell.OUTPUT_DOWN / 1000, 2))
    return cell.NAND_DOWN / 1000, nand_up, output


def symbol(folder, name=cell.NAME):
    design = cell.variant(name)
    inputs = [(port, "in") for port in design.ports if port.startswith(("ROW", "COL", "PHASE"))]
    return write_symbol(folder, name, left=inputs, right=[("WL0", "out"), ("WL1", "out")],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=4)


def half(sheet, design, index, y, uses):
    """Static select S of ROW and COLn above, NAND2 of PHASE and S with PHASE next to the
    output, into the word-line inverter."""
    column, select, nand, output = f"COL{index}", f"S{index}", f"WLB{index}", f"WL{index}"
    row = design.row_line
    nand_down, nand_up, output_widths = widths(design)
    last = FIRST + (design.stacks - 1) * PITCH

    # select of the row and column
    top = y - SELECT_RISE
    size = cell.SELECT_DOWN / 1000
    gate = nand2(sheet, f"S{index}", SELECT_X, top, row, column, f"SB{index}", f"SN{index}", width=size)
    buffer = inverter(sheet, f"S{index}", SELECT_X + 400, top, f"SB{index}", select,
                      widths=(cell.SELECT_UP / 1000, size))
    sheet.wire(f"SB{index}", gate["output"], buffer["input"])
    for line, net, point in (("ROW", row, gate["first"]), (column, column, gate["second"])):
        sheet.wire(net, (INPUT_X[line], point[1]), point)
        uses[line].append(point[1])
    sheet.wire(select, buffer["output"], (SELECT_LINE, top), (SELECT_LINE, bus_y(y, 1)))

    # parallel pMOS, PHASE up and over to its input line, S to the select line
    for position, (gate_net, line_x) in enumerate((("PHASE", INPUT_X["PHASE"]), (select, SELECT_LINE))):
        c = FIRST + position * PITCH
        pins = device(sheet, PFET, f"MP{index}{position}", c, y - 60, nand, gate_net, "VDD", nand_up)
        sheet.wire(nand, pins["D"], (c, y))
        turn = y - 140 - position * 20
        gate_x, gate_y = pins["G"]
        sheet.wire(gate_net, pins["G"], (gate_x - 20, gate_y), (gate_x - 20, turn), (line_x, turn))
        if gate_net == "PHASE":
            uses["PHASE"].append(turn)

    # nMOS stacks, one per layout stack
    for stack in range(design.stacks):
        c = FIRST + stack * PITCH
        pins = device(sheet, NFET, f"MN{index}{stack}0", c, y + 60, nand, "PHASE", f"N{index}{stack}", nand_down)
        sheet.wire(nand, pins["D"], (c, y))
        lower = device(sheet, NFET, f"MN{index}{stack}1", c, y + 60 + LEVEL, f"N{index}{stack}", select, "VSS",
                       nand_down)
        sheet.wire(f"N{index}{stack}", pins["S"], lower["D"])
        for level, (gate_net, where) in enumerate((("PHASE", pins), (select, lower))):
            gate_x, gate_y = where["G"]
            sheet.wire(gate_net, where["G"], (gate_x - 20, gate_y), (gate_x - 20, bus_y(y, level)))

    # one gate line for each input across the stacks
    sheet.wire("PHASE", (INPUT_X["PHASE"], bus_y(y, 0)), (last - 60, bus_y(y, 0)))
    uses["PHASE"].append(bus_y(y, 0))
    sheet.wire(select, (SELECT_LINE, bus_y(y, 1)), (last - 60, bus_y(y, 1)))

    # output inverter
    driver = inverter(sheet, f"O{index}", last + 300, y, nand, output, widths=output_widths)
    sheet.wire(nand, (FIRST, y), driver["input"])
    sheet.name_net(nand, last + 100, y)
    end = (driver["output"][0] + 160, y)
    sheet.wire(output, driver["output"], end)
    sheet.port(output, *end, "out")


def bus_y(y, level):
    """Gate lines run between the devices of a stack, the last one under its VSS label."""
    return y + 60 + level * LEVEL + (80 if level == 1 else 50)


def draw(name=cell.NAME):
    design = cell.variant(name)
    sheet = Sheet(name, "pipit_tcam/sheets/wl_driver.py")
    uses = {line: [] for line in INPUT_X}
    for index in range(2):
        half(sheet, design, index, TOP + index * HALF_PITCH, uses)

    # input lines from the ports at the left edge; ROW is the selected row track
    for order, (line, x) in enumerate(INPUT_X.items()):
        y = PORT_Y + order * 20
        net = design.row_line if line == "ROW" else line
        sheet.port(net, 0, y, "in")
        sheet.wire(net, (0, y), (x, y), (x, max(uses[line])))

    # the other row tracks only pass through the cell
    passing = [port for port in design.ports if port.startswith("ROW") and port != design.row_line]
    for order, net in enumerate(passing):
        y = PORT_Y - 40 - order * 20
        sheet.port(net, 0, y, "in")
        sheet.wire(net, (0, y), (FIRST + design.stacks * PITCH + 400, y))

    supply_ports(sheet, 0, TOP + 2 * HALF_PITCH)
    return sheet
