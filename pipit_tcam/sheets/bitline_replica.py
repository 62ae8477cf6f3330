from ..cells import bitline_replica as cell
from ..schematic import Sheet, write_symbol
from .gates import device, inverter, nand2, nor2, supply_ports
from .latch import NFET, PFET, Lines

GATES = 1400
LOADS = 2600
STEP = 420
LEFT_LINES = 700
RIGHT_LINES = 2000
LINE_PITCH = 40

# nets carried on vertical lines: inputs join on the left, outputs on the right
NETS = ("RDB", "RWLB", "RWL", "RBL", "S", "R", "Q", "QB", "QX")


class Joins:
    def __init__(self):
        self.left, self.right = Lines(), Lines()
        for index, net in enumerate(NETS):
            top = -200 - index * LINE_PITCH
            self.left.add(net, LEFT_LINES - index * LINE_PITCH, top)
            self.right.add(net, RIGHT_LINES + index * LINE_PITCH, top)

    def take(self, sheet, net, point):
        """Wire an input point left to the net's line."""
        sheet.wire(net, point, self.left.tap(net, point[1]))

    def give(self, sheet, net, point):
        """Wire an output point right to the net's line."""
        sheet.wire(net, point, self.right.tap(net, point[1]))

    def draw(self, sheet):
        self.left.draw(sheet)
        self.right.draw(sheet)
        for index, net in enumerate(NETS):
            top = -200 - index * LINE_PITCH
            sheet.wire(net, (LEFT_LINES - index * LINE_PITCH, top), (RIGHT_LINES + index * LINE_PITCH, top))
            sheet.name_net(net, (LEFT_LINES + RIGHT_LINES) // 2, top)


def port_stub(sheet, net, point):
    x, y = point
    sheet.wire(net, point, (x - 40, y))
    sheet.label(net, x - 40, y, flip=True)


def draw_logic(sheet, joins):
    y = 100
    first = inverter(sheet, "RD", GATES, y, "RD", "RDB")
    port_stub(sheet, "RD", first["input"])
    joins.give(sheet, "RDB", first["output"])

    # RWL rises with the word-line phase once the latch has reset, and drops again once it is set
    y += STEP + 100
    gate = nand2(sheet, "WG", GATES, y, "QB", "PHASE", "RWLB", "N1")
    joins.take(sheet, "QB", gate["first"])
    port_stub(sheet, "PHASE", gate["second"])
    joins.give(sheet, "RWLB", gate["output"])
    for finger in range(2):
        y += STEP
        driver = inverter(sheet, f"WL{finger}", GATES, y, "RWLB", "RWL", widths=(1.26, 0.84))
        joins.take(sheet, "RWLB", driver["input"])
        joins.give(sheet, "RWL", driver["output"])

    y += STEP
    charge = device(sheet, PFET, "MPC", GATES, y, "RBL", "BLPB", "VDD", 0.84)
    port_stub(sheet, "BLPB", charge["G"])
    joins.give(sheet, "RBL", charge["D"])

    y += STEP
    skew = inverter(sheet, "SK", GATES, y, "RBL", "S", widths=(1.26, 0.42))
    joins.take(sheet, "RBL", skew["input"])
    joins.give(sheet, "S", skew["output"])

    # reset while RD is high and RBL has not yet fallen
    y += STEP + 100
    reset = nor2(sheet, "RS", GATES, y, "RDB", "S", "R", "P1")
    joins.take(sheet, "RDB", reset["first"])
    joins.take(sheet, "S", reset["second"])
    joins.give(sheet, "R", reset["output"])

    # set-reset latch as two cross-coupled NOR gates
    y += STEP + 200
    set_side = nor2(sheet, "QB", GATES, y, "Q", "S", "QB", "P2", widths=(1.26, 0.84))
    joins.take(sheet, "Q", set_side["first"])
    joins.take(sheet, "S", set_side["second"])
    joins.give(sheet, "QB", set_side["output"])
    y += STEP + 200
    reset_side = nor2(sheet, "Q", GATES, y, "QB", "R", "Q", "P3")
    joins.take(sheet, "QB", reset_side["first"])
    joins.take(sheet, "R", reset_side["second"])
    joins.give(sheet, "Q", reset_side["output"])

    # SAE follows the latch's reset side Q through its own inverter and a six-finger
    # driver, because it carries every sense amplifier of the bank
    y += STEP
    split = inverter(sheet, "QX", GATES, y, "Q", "QX", widths=(1.26, 0.84))
    joins.take(sheet, "Q", split["input"])
    joins.give(sheet, "QX", split["output"])
    for finger in range(6):
        y += STEP
        enable = inverter(sheet, f"SE{finger}", GATES, y, "QX", "SAE", widths=(1.26, 0.84))
        joins.take(sheet, "QX", enable["input"])
        x, height = enable["output"]
        sheet.wire("SAE", enable["output"], (x + 60, height))
        sheet.label("SAE", x + 60, height)
    return y


def draw_column(sheet, joins, bank):
    """The replica read stacks and the access-sized loads on RBL, farthest row first."""
    y = 100
    sheet.text("replica read stacks", LOADS - 200, 20, 0.3)
    for stack in range(cell.STACKS):
        node = f"N{stack}"
        access = device(sheet, NFET, f"MA{stack}", LOADS, y, "RBL", "RWL", node, 0.42)
        down = device(sheet, NFET, f"MD{stack}", LOADS, y + 120, node, "VDD", "VSS", 0.64)
        sheet.wire(node, access["S"], down["D"])
        joins.give(sheet, "RWL", access["G"])
        joins.give(sheet, "RBL", access["D"])
        port_stub(sheet, "VDD", down["G"])
        y += 300
    sheet.text("bitline loads", LOADS - 200, y - 80, 0.3)
    for index in range((bank.rows - 1) * bank.loads):
        load = device(sheet, NFET, f"ML{index}", LOADS, y, "RBL", "VSS", "VSS", 0.42)
        joins.give(sheet, "RBL", load["D"])
        port_stub(sheet, "VSS", load["G"])
        y += 200
    return y


def draw(name=cell.NAND):
    bank = cell.BANKS[name]
    sheet = Sheet(name, "pipit_tcam/sheets/bitline_replica.py")
    joins = Joins()
    draw_logic(sheet, joins)
    draw_column(sheet, joins, bank)
    joins.draw(sheet)

    y = 100
    for port, direction in (("RD", "in"), ("PHASE", "in"), ("BLPB", "in"), ("WE", "in"), ("SAE", "out")):
        sheet.port(port, -200, y, direction)
        sheet.wire(port, (-200, y), (-140, y))
        sheet.label(port, -140, y, flip=True)
        y += 40
    supply_ports(sheet, -200, y + 40)
    return sheet


def symbol(folder, name=cell.NAND):
    return write_symbol(folder, name, left=[("RD", "in"), ("PHASE", "in"), ("BLPB", "in"), ("WE", "in")],
                        right=[("SAE", "out")],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=4, order=cell.PORTS)
