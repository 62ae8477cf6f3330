from dataclasses import dataclass

from ..cells.bitline import KINDS, NAND, NOR
from ..schematic import Sheet, write_symbol
from .gates import device, inverter, nand2, nor2, supply_ports
from .latch import NFET, PFET, Lines, supply

# a pair's bitlines sit HALF either side of its centre
HALF = 360
PAIR_PITCH = 1200
FIRST_PAIR = 2100

PRECHARGE = 0
BLPB_BUS = -100
EQUALISER = 100
LINE_PORT = 180
WRITE = 300
DATA = 400
TRACKS = 500
TRACK_STEP = 30
SENSE = 720
DUMMY = SENSE + 420
OUTPUT_GAP = 300


@dataclass(frozen=True)
class Pair:
    line: str
    line_bar: str
    node: str
    stack_nodes: tuple
    data: tuple


PAIRS = {
    NAND: (Pair("BLV", "BLVB", "SV", ("A3", "A4"), ("VB", "V")),
           Pair("BLM", "BLMB", "SM", ("A1", "A2"), ("WMB", "WMASK"))),
    NOR: (Pair("BLX", "BLXB", "SX", ("A2", "A1"), ("XN", "XW")),
          Pair("BLY", "BLYB", "SY", ("A3", "A4"), ("YB", "YW"))),
}


def label_down(sheet, net, point, length=40):
    """A port's label on a short stub down from a wire."""
    x, y = point
    sheet.wire(net, point, (x, y + length))
    sheet.label(net, x, y + length, rotation=3)


def precharge(sheet, lines, pair, cx):
    left, right = cx - HALF, cx + HALF
    up_left = device(sheet, PFET, f"MP{pair.line}", left, PRECHARGE, pair.line, "BLPB", "VDD", 0.84)
    up_right = device(sheet, PFET, f"MP{pair.line_bar}", right, PRECHARGE, pair.line_bar, "BLPB", "VDD", 0.84,
                      side=-1)
    equal = device(sheet, PFET, f"ME{pair.line}", cx, EQUALISER, pair.line, "BLPB", pair.line_bar, 0.84)
    lines.add(pair.line, left, up_left["D"][1])
    lines.add(pair.line_bar, right, up_right["D"][1])
    sheet.wire(pair.line_bar, equal["S"], lines.tap(pair.line_bar, equal["S"][1]))
    sheet.wire(pair.line, equal["D"], lines.tap(pair.line, equal["D"][1]))

    # gates over the top
    sheet.wire("BLPB", up_left["G"], (left - 60, PRECHARGE), (left - 60, BLPB_BUS), (cx - 60, BLPB_BUS),
               (right + 60, BLPB_BUS), (right + 60, PRECHARGE), up_right["G"])
    sheet.wire("BLPB", equal["G"], (cx - 60, EQUALISER), (cx - 60, BLPB_BUS))
    sheet.wire("BLPB", (left - 60, BLPB_BUS), (left - 100, BLPB_BUS))
    sheet.label("BLPB", left - 100, BLPB_BUS)

    # bitline ports, outwards
    for net, x, step in ((pair.line, left, -100), (pair.line_bar, right, 100)):
        end = (x + step, LINE_PORT)
        sheet.wire(net, lines.tap(net, LINE_PORT), end)
        sheet.port(net, *end, "inout", flip=step < 0)


def write_stacks(sheet, lines, pair, cx):
    """Each stack pulls its bitline low while WE and its data are high.  Returns the
    data gate stubs, left and right, that the data tracks come up to."""
    stubs = []
    for side, net, node, data in ((-1, pair.line, pair.stack_nodes[0], pair.data[0]),
                                  (1, pair.line_bar, pair.stack_nodes[1], pair.data[1])):
        c = cx + side * (HALF - 160)
        enable = device(sheet, NFET, f"MW{net}", c, WRITE, net, "WE", node, 0.84, side=side)
        drive = device(sheet, NFET, f"MD{net}", c, DATA, node, data, "VSS", 0.84, side=side)
        sheet.wire(net, enable["D"], lines.tap(net, enable["D"][1]))
        sheet.wire(node, enable["S"], drive["D"])
        sheet.name_net(node, c, (enable["S"][1] + drive["D"][1]) // 2)
        stub = (cx + side * 140, DATA)
        sheet.wire(data, drive["G"], stub)
        stubs.append(stub)
        if side < 0:
            left_gate = enable["G"]
        else:
            sheet.wire("WE", left_gate, (cx, WRITE), enable["G"])
    label_down(sheet, "WE", (cx, WRITE))
    return stubs


def sense(sheet, lines, pair, cx):
    """Pass devices open while SAE is low; SAE high cuts them and starts the latch.
    Returns the node taps, left and right, below the pass devices."""
    prefix = f"S{pair.node[1:]}"
    node, node_bar = pair.node, f"{pair.node}B"
    upper, lower, tail = SENSE, SENSE + 120, SENSE + 240
    taps = []
    for side, out, gate, line, cross, name in ((-1, node, node_bar, pair.line, SENSE + 50, "A"),
                                               (1, node_bar, node, pair.line_bar, SENSE + 70, "B")):
        x = cx + side * 140
        bracket = cx + side * 60
        series = f"{prefix}T{name}"

        # inverter on its tail
        up = device(sheet, PFET, f"M{prefix}P{name}", x, upper, out, gate, "VDD", 0.84, side=side)
        down = device(sheet, NFET, f"M{prefix}N{name}", x, lower, out, gate, series, 0.84, side=side)
        foot = device(sheet, NFET, f"M{prefix}T{name}", x, tail, series, "SAE", "VSS", 0.84, side=side)
        sheet.wire(out, up["D"], (x, cross), down["D"])
        own_cross = SENSE + 70 if gate == node_bar else SENSE + 50
        sheet.wire(gate, up["G"], (bracket, upper), (bracket, own_cross), (bracket, lower), down["G"])
        sheet.wire(series, down["S"], foot["D"])
        sheet.name_net(series, x, (down["S"][1] + foot["D"][1]) // 2)

        # pass device ending the bitline
        column = cx + side * HALF
        passing = device(sheet, PFET, f"M{prefix}{name}", column, cross - 30, out, "SAE", line, 0.84, side=-side)
        lines.add(line, column, passing["S"][1])
        sheet.wire(out, passing["D"], (x, cross))
        sheet.name_net(out, (column + x) // 2, cross)
        gate_x, gate_y = passing["G"]
        sheet.wire("SAE", passing["G"], (gate_x + side * 40, gate_y))
        sheet.label("SAE", gate_x + side * 40, gate_y, flip=side > 0)
        taps.append(passing["D"])
        if side < 0:
            tail_gate = foot["G"]
        else:
            sheet.wire("SAE", tail_gate, (cx, tail), foot["G"])

    # cross-coupling
    sheet.wire(node, (cx - 140, SENSE + 50), (cx + 60, SENSE + 50))
    sheet.wire(node_bar, (cx + 140, SENSE + 70), (cx - 60, SENSE + 70))
    label_down(sheet, "SAE", (cx, tail))
    return taps


def dummy(sheet, prefix, c, y, node):
    """Gate load that matches the output inverter on the other side of the latch."""
    up = device(sheet, PFET, f"M{prefix}P", c, y - 80, "VDD", node, "VDD", 0.84, side=-1)
    down = device(sheet, NFET, f"M{prefix}N", c, y + 80, "VSS", node, "VSS", 0.42, side=-1)
    supply(sheet, up["D"], "VDD", flip=True, up=False)
    supply(sheet, down["D"], "VSS", flip=True, up=True)
    for pins in (up, down):
        sheet.wire(node, pins["G"], (c + 60, pins["G"][1]))
    sheet.wire(node, (c + 60, y - 80), (c + 60, y + 80))
    return c + 60, y


def track(sheet, net, start, index, stub):
    """A data net from its gate down to its track and along to the stack's gate stub."""
    height = TRACKS + index * TRACK_STEP
    sheet.wire(net, start, (start[0], height), (stub[0], height), stub)


def nand_data(sheet):
    """WMB, VB and V from WDATA and WMASK.  Returns where each data net starts down."""
    mask = inverter(sheet, "WM", 300, -250, "WMASK", "WMB")
    value_bar = nand2(sheet, "VB", 640, 200, "WDATA", "WMB", "VB", "N1")
    value = inverter(sheet, "V", 1200, 200, "VB", "V")

    sheet.port("WMASK", 0, -250, "in")
    sheet.wire("WMASK", (0, -250), (120, -250), mask["input"])
    sheet.port("WDATA", 0, -400, "in")
    sheet.wire("WDATA", (0, -400), (value_bar["first"][0], -400), (value_bar["first"][0], 140))
    sheet.wire("WMB", mask["output"], (420, -250), (420, value_bar["second"][1]), value_bar["second"])
    sheet.name_net("WMB", 360, -250)
    sheet.wire("VB", value_bar["output"], (1000, 200), value["input"])
    sheet.name_net("VB", 1080, 200)
    sheet.wire("V", value["output"], (1300, 200))
    sheet.name_net("V", 1250, 200)
    return {"VB": (1000, 200), "V": (1300, 200), "WMB": (420, value_bar["second"][1]), "WMASK": (120, -250)}


def nor_data(sheet):
    """XW, XN, WMB, YB and YW from WDATA and WMASK.  Returns where each data net
    starts down."""
    x_row, y_row = -300, 200
    cross = nor2(sheet, "XW", 700, x_row, "WDATA", "WMASK", "XW", "P1")
    cross_bar = inverter(sheet, "XN", 1300, x_row, "XW", "XN")
    mask = inverter(sheet, "WM", 300, y_row, "WMASK", "WMB")
    one_bar = nand2(sheet, "YB", 700, y_row, "WDATA", "WMB", "YB", "N1")
    one = inverter(sheet, "YW", 1300, y_row, "YB", "YW")

    sheet.port("WDATA", 0, -50, "in")
    sheet.wire("WDATA", (0, -50), (640, -50))
    sheet.wire("WDATA", (640, x_row + 60), (640, y_row - 60))
    sheet.port("WMASK", 0, cross["second"][1], "in")
    sheet.wire("WMASK", (0, cross["second"][1]), (120, cross["second"][1]), cross["second"])
    sheet.wire("WMASK", (120, cross["second"][1]), (120, y_row), mask["input"])
    sheet.wire("WMB", mask["output"], (420, y_row), (420, one_bar["second"][1]), one_bar["second"])
    sheet.name_net("WMB", 360, y_row)
    sheet.wire("XW", cross["output"], cross_bar["input"])
    sheet.name_net("XW", 1180, x_row)
    sheet.wire("XN", cross_bar["output"], (1400, x_row))
    sheet.name_net("XN", 1350, x_row)
    sheet.wire("YB", one_bar["output"], one["input"])
    sheet.name_net("YB", 1180, y_row)
    sheet.wire("YW", one["output"], (1450, y_row))
    sheet.name_net("YW", 1350, y_row)
    return {"XW": (1060, x_row), "XN": (1400, x_row), "YB": (1100, y_row), "YW": (1450, y_row)}


def output(sheet, net, start, end):
    sheet.wire(net, start, end)
    sheet.port(net, *end, "out")


def nand_outputs(sheet, lines, taps, column):
    """Read data from the right node of each latch, a dummy load on the left node."""
    height = SENSE + 600
    for index, (pair, (left, right)) in enumerate(zip(PAIRS[NAND], taps)):
        load = dummy(sheet, f"D{pair.node[1:]}", left[0] - 160, DUMMY, pair.node)
        sheet.wire(pair.node, left, (left[0], DUMMY), load)
        prefix, out = ("RD", "RDATA") if index == 0 else ("RM", "RMASK")
        y = height + index * OUTPUT_GAP
        gate = inverter(sheet, prefix, column, y, f"{pair.node}B", out)
        lines.add(f"{pair.node}B", right[0], right[1])
        sheet.wire(f"{pair.node}B", lines.tap(f"{pair.node}B", y), gate["input"])
        output(sheet, out, gate["output"], (column + 360, y))


def nor_outputs(sheet, lines, taps, column):
    """RDATA from SYB, and RMASK and ERROR from NOR gates on the latch nodes."""
    (sx, sxb), (sy, syb) = taps
    for net, tap in (("SX", sx), ("SXB", sxb), ("SY", sy), ("SYB", syb)):
        lines.add(net, tap[0], tap[1])
    height = SENSE + 500
    read = inverter(sheet, "RD", column, height, "SYB", "RDATA")
    error = nor2(sheet, "ER", column, height + 420, "SYB", "SXB", "ERROR", "P3")
    mask = nor2(sheet, "RM", column, height + 840, "SY", "SX", "RMASK", "P2")
    sheet.wire("SYB", lines.tap("SYB", height), read["input"])
    for net, point in (("SYB", error["first"]), ("SXB", error["second"]), ("SY", mask["first"]),
                       ("SX", mask["second"])):
        sheet.wire(net, lines.tap(net, point[1]), point)
    output(sheet, "RDATA", read["output"], (column + 360, height))
    output(sheet, "ERROR", error["output"], (column + 360, height + 420))
    output(sheet, "RMASK", mask["output"], (column + 360, height + 840))


def draw(name=NAND):
    sheet = Sheet(name, "pipit_tcam/sheets/bitline.py")
    lines = Lines()
    starts = nand_data(sheet) if name == NAND else nor_data(sheet)

    stubs, taps = [], []
    for index, pair in enumerate(PAIRS[name]):
        cx = FIRST_PAIR + index * PAIR_PITCH
        precharge(sheet, lines, pair, cx)
        stubs += write_stacks(sheet, lines, pair, cx)
        taps.append(sense(sheet, lines, pair, cx))

    # data tracks, the nearest stack on the highest track
    nets = [net for pair in PAIRS[name] for net in pair.data]
    for index, (net, stub) in enumerate(zip(nets, stubs)):
        track(sheet, net, starts[net], index, stub)

    column = FIRST_PAIR + (len(PAIRS[name]) - 1) * PAIR_PITCH + HALF + 300
    if name == NAND:
        nand_outputs(sheet, lines, taps, column)
    else:
        nor_outputs(sheet, lines, taps, column)
    lines.draw(sheet)

    # strips shared by the blocks
    for index, net in enumerate(("BLPB", "WE", "SAE")):
        y = SENSE + 1000 + index * 40
        sheet.port(net, 0, y, "in")
        sheet.wire(net, (0, y), (60, y))
        sheet.label(net, 60, y, flip=True)
    supply_ports(sheet, 0, SENSE + 1160)
    return sheet


def symbol(folder, name=NAND):
    kind = KINDS[name]
    return write_symbol(folder, name, left=[(port, "in") for port in kind.inputs],
                        right=[(port, "out") for port in kind.outputs],
                        top=[(port, "inout") for port in kind.bitlines],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=4,
                        order=kind.ports)
