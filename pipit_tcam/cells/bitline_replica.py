from dataclasses import dataclass

from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import bitline, latch, logic
from .bitline import FRAME, HEIGHT, M3_HALF, Kind, Metal2, Row, RowPen
from .logic_router import TRACK_WIDTH, is_supply

NAND = "tcam_bitline_replica_nand"
NOR = "tcam_bitline_replica_nor"
PORTS = ["RD", "PHASE", "BLPB", "WE", "SAE", "VDD", "VSS"]

# replica read stacks in the farthest row, so that RBL falls this many times faster
# than a real bitline
STACKS = 4

# the bank's rows as half rows of 3.8 um, VSS on even rails and VDD on odd ones
HALF = 3800


@dataclass(frozen=True)
class Bank:
    bitline: str
    rows: int
    # half rows of one bank row, and access devices that a bank row puts on a bitline
    halves: int
    loads: int


BANKS = {
    NAND: Bank(bitline.NAND, 6, 2, 2),
    NOR: Bank(bitline.NOR, 4, 1, 1),
}

ROWS = (
    Row("drive",
        "VSS  PHASE:840  ~N1  QB:840  RWLB|VSS  RWLB:840  RWL  RWLB:840  VSS  .  .",
        "VDD  PHASE:840  RWLB  QB:840  VDD  RWLB:1260  RWL  RWLB:1260  VDD  BLPB:840  RBL",
        ("PHASE", "RWL", "BLPB", "RBL", "QB")),
    Row("detect",
        "RDB  RD:420  VSS  RDB:420  R  S:420  VSS  RBL:420  S",
        "RDB  RD:840  VDD|R  RDB:1260  ~P1  S:1260  VDD  RBL:1260  S",
        ("RD", "RBL", "S", "R")),
    Row("latch",
        "QB  S:840  VSS  Q:840  QB|Q  QB:420  VSS  R:420  Q",
        "VDD  S:1260  ~P2  Q:1260  QB|Q  QB:1260  ~P3  R:1260  VDD",
        ("S", "R", "QB", "Q")),
    Row("enable",
        "QX  Q:840  VSS  QX:840  SAE  QX:840  VSS  QX:840  SAE  QX:840  VSS  QX:840  SAE  QX:840  VSS",
        "QX  Q:1260  VDD  QX:1260  SAE  QX:1260  VDD  QX:1260  SAE  QX:1260  VDD  QX:1260  SAE  QX:1260  VDD",
        ("Q", "SAE")),
)

# diffusion and li keep this far from the left edge, which faces the pair column
LEFT = 500

# row part, in a half row's own frame with VSS at 0
STRIP_Y = latch.LatchRows().nmos_y
CONTACT_Y = STRIP_Y + latch.ACCESS // 2
PITCH = r.GATE_PITCH
START = 660
RBL_TRACK = 2600
SUPPLY_BAR = 1875
RWL_PAD = 1875
PAD_WIDE = r.LICON + 2 * r.POLY_LICON_ENCLOSURE_END
PAD_NARROW = r.LICON + 2 * r.POLY_LICON_ENCLOSURE
TIE_Y = 480

# an uncontacted node between the access and the wider pull-down device: the wide
# diffusion keeps poly spacing from the access gate's end cap
SERIES = latch.LENGTH + r.DIFF_GATE_EXTENSION + r.POLY_DIFF_SPACE


def stack_columns():
    """x of the RBL contacts, access gates, pull-down gates and VSS contacts, mirrored in pairs."""
    columns = dict(rbl=[START], access=[], down=[], vss=[])
    x = START
    for index in range(STACKS // 2):
        access = x + PITCH // 2
        down = access + SERIES
        vss = down + PITCH // 2
        columns["access"] += [access, 2 * vss - access]
        columns["down"] += [down, 2 * vss - down]
        columns["vss"].append(vss)
        x = 2 * vss - x
        columns["rbl"].append(x)
    return columns


COLUMNS = stack_columns()
STRIP_RIGHT = COLUMNS["rbl"][-1] + latch.STRIP_END
RWL_X = STRIP_RIGHT + r.POLY_DIFF_SPACE + PAD_WIDE // 2 + 460
# RBL lies right of RWL, as the drive row has them
RBL_X = RWL_X + 480
WIDTH = RBL_X + 500


class HalfPen(Pen):
    def __init__(self, cell, base, flipped):
        super().__init__(cell)
        self.base, self.flipped = base, flipped

    def add(self, layer, box):
        if self.flipped:
            box = box.flipped_y(HALF // 2)
        return self.cell.add(layer, box.moved(0, self.base))


def contact_to_track(pen, x):
    pen.diff_contact("ndc", x, CONTACT_Y)
    latch.strap(pen, x, CONTACT_Y, RBL_TRACK)
    pen.mcon(x, RBL_TRACK)


def contact_to_ground(pen, x):
    # the li rail carries it to the rail's own mcons, which would crowd a second one here
    pen.diff_contact("ndc", x, CONTACT_Y)
    latch.strap(pen, x, 0, CONTACT_Y)


def draw_loads(pen, count):
    """Access-sized devices with their gates on VSS, each with its own RBL contact."""
    vss = START + PITCH
    drains = [START, START + 2 * PITCH][:count]
    gates = [START + PITCH // 2, START + 3 * PITCH // 2][:count]
    pen.rect("ndiff", START - latch.STRIP_END, STRIP_Y, max(drains + [vss]) + latch.STRIP_END, STRIP_Y + latch.ACCESS)
    for x in gates:
        latch.gate(pen, x, TIE_Y, STRIP_Y + latch.ACCESS + r.POLY_ENDCAP)
    pen.rect("poly", min(gates) - latch.LENGTH // 2, TIE_Y - PAD_NARROW // 2,
             max(max(gates) + latch.LENGTH // 2, vss + PAD_WIDE // 2), TIE_Y + PAD_NARROW // 2)
    pen.at("pc", vss, TIE_Y, r.LICON, r.LICON)
    contact_to_ground(pen, vss)
    for x in drains:
        contact_to_track(pen, x)
    pen.rect("m1", START - TRACK_WIDTH // 2, RBL_TRACK - TRACK_WIDTH // 2, RBL_X + TRACK_WIDTH // 2,
             RBL_TRACK + TRACK_WIDTH // 2)
    pen.via1(RBL_X, RBL_TRACK, vertical=False)


def draw_stacks(pen):
    columns = COLUMNS
    wide = r.DIFF_GATE_EXTENSION + latch.LENGTH // 2
    pen.rect("ndiff", START - latch.STRIP_END, STRIP_Y, STRIP_RIGHT, STRIP_Y + latch.ACCESS)
    for first, second in zip(columns["down"][::2], columns["down"][1::2]):
        pen.rect("ndiff", first - wide, STRIP_Y, second + wide, STRIP_Y + latch.PULL_DOWN)

    # access gates on the RWL bar below the strip, out to a pad on the right
    bottom, top = latch.word_line_poly(STRIP_Y)
    for x in columns["access"]:
        latch.gate(pen, x, bottom, STRIP_Y + latch.ACCESS + r.POLY_ENDCAP)
    pen.rect("poly", columns["access"][0] - latch.LENGTH // 2, bottom, RWL_X + latch.LENGTH // 2, top)
    latch.gate(pen, RWL_X, bottom, RWL_PAD)
    pen.poly_contact(RWL_X, RWL_PAD)
    pen.mcon(RWL_X, RWL_PAD)
    pen.via1(RWL_X, RWL_PAD)

    # pull-down gates on a bar above the strip, tied to VDD
    for x in columns["down"]:
        latch.gate(pen, x, STRIP_Y - r.POLY_ENDCAP, SUPPLY_BAR)
    pen.rect("poly", columns["down"][0] - latch.LENGTH // 2, SUPPLY_BAR - PAD_NARROW // 2,
             columns["down"][-1] + latch.LENGTH // 2, SUPPLY_BAR + PAD_NARROW // 2)
    tie = columns["vss"][0]
    pen.poly_contact(tie, SUPPLY_BAR)
    latch.strap(pen, tie, SUPPLY_BAR, HALF)
    pen.mcon(tie, HALF)

    for x in columns["vss"]:
        contact_to_ground(pen, x)
    for x in columns["rbl"]:
        contact_to_track(pen, x)
    pen.rect("m1", START - TRACK_WIDTH // 2, RBL_TRACK - TRACK_WIDTH // 2, RBL_X + TRACK_WIDTH // 2,
             RBL_TRACK + TRACK_WIDTH // 2)
    pen.via1(RBL_X, RBL_TRACK, vertical=False)


def tap_columns(width):
    return [x for x in logic.tap_columns(width) if x >= LEFT + logic.TAP_CLEAR]


def draw_rail(cell, y, supply, width, taps=True):
    rail = FRAME.rail // 2
    cell.rect("m1", 0, y - rail, width, y + rail)
    if not taps:
        return
    cell.rect("li", LEFT, y - r.LI_WIDTH // 2, width, y + r.LI_WIDTH // 2)
    tap, contact = ("ptap", "psc") if supply == "VSS" else ("ntap", "nsc")
    cell.rect(tap, LEFT, y - FRAME.tap_half, width - logic.TAP_INSET, y + FRAME.tap_half)
    for x in tap_columns(width - logic.TAP_INSET):
        cell.add(contact, Box(x - r.LICON // 2, y - r.LICON // 2, x + r.LICON // 2, y + r.LICON // 2))
        cell.add("mcon", Box(x - r.MCON // 2, y - r.MCON // 2, x + r.MCON // 2, y + r.MCON // 2))


class TopLayout(bitline.Layout):
    """The logic rows over the bank, routed like the bitline cell's own rows, with RBL
    and RWL on fixed metal 2 lines and the strips at the bitline cell's heights."""

    def __init__(self, bank, width, lines, targets):
        self.kind = Kind(bank.bitline, ROWS, ("RBL", "RWL"), ("RD", "PHASE", "BLPB"), ("SAE",),
                         (("BLPB", "drive"), ("SAE", "latch")), offset=bitline.KINDS[bank.bitline].offset)
        self.name = bank.bitline
        self.lines = lines
        self.width = width
        self.rows = bitline.place_rows(self.kind, width)
        self.height = self.kind.offset + len(self.rows) * HEIGHT
        self.metal2 = Metal2([])
        self.vias, self.strips, self.port_boxes = [], [], []
        self.targets = targets

    def edge_ok(self, item):
        return True

    def strip_y(self, net, strip):
        return self.targets[net]


def centre_y(box):
    return (box.y0 + box.y1) // 2


def build(name=NAND):
    bank = BANKS[name]
    reference = bitline.build(bank.bitline)
    strips = {port.name: port.box for port in reference.ports if port.layer == "m3"}
    rails = [(port.name, port.box) for port in reference.ports if port.layer == "m1"]

    halves = bank.rows * bank.halves
    base = halves * HALF
    cell = Cell(name)

    # row part
    for half in range(halves + 1):
        supply = "VSS" if half % 2 == 0 else "VDD"
        draw_rail(cell, half * HALF, supply, WIDTH, taps=supply == "VSS")
    for half in range(halves):
        pen = HalfPen(cell, half * HALF, half % 2 == 1)
        if half == 0:
            draw_stacks(pen)
        elif half % bank.halves == 0:
            draw_loads(pen, bank.loads)
    cell.rect("m2", RWL_X - bitline.LINE_WIDTH // 2, RWL_PAD, RWL_X + bitline.LINE_WIDTH // 2, base)
    cell.rect("m2", RBL_X - bitline.LINE_WIDTH // 2, RBL_TRACK, RBL_X + bitline.LINE_WIDTH // 2, base)
    cell.label("RWL", "m2", Box(RWL_X - bitline.LINE_WIDTH // 2, RWL_PAD, RWL_X + bitline.LINE_WIDTH // 2, base))
    cell.label("RBL", "m2", Box(RBL_X - bitline.LINE_WIDTH // 2, RBL_TRACK, RBL_X + bitline.LINE_WIDTH // 2, base))

    # logic rows, drawn right of the clearance
    region = WIDTH - LEFT
    lines = {net: Box(x - LEFT - bitline.LINE_WIDTH // 2, 0, x - LEFT + bitline.LINE_WIDTH // 2, 1)
             for net, x in (("RBL", RBL_X), ("RWL", RWL_X))}
    layout = TopLayout(bank, region, lines, {net: centre_y(box) for net, box in strips.items()})
    layout.route()
    top = Cell("top")
    offset = layout.kind.offset
    for index in range(len(layout.rows) + 1):
        y = offset + index * HEIGHT
        supply = "VSS" if index % 2 == 0 else "VDD"
        if index:
            draw_rail(top, y, supply, region + LEFT)
        else:
            draw_rail(top, y, supply, region + LEFT, taps=bool(offset))
        if supply == "VDD":
            reach = HEIGHT - logic.WELL_BOTTOM
            top.rect("nwell", 0, y - reach, region + LEFT, y + reach)
    if offset:
        top.rect("m1", 0, -FRAME.rail // 2, region + LEFT, offset)
        top.rect("ptap", LEFT, -FRAME.tap_half, region + LEFT - logic.TAP_INSET, offset)
        top.rect("li", LEFT, -r.LI_WIDTH // 2, region + LEFT, offset)
    for item in layout.rows:
        row_pen = RowPen(top, offset + item.index * HEIGHT, item.flipped, item.shift + LEFT)
        logic.draw_diffusion(row_pen, item.route, FRAME)
        logic.draw_gates(row_pen, item.route, FRAME)
        logic.draw_columns(row_pen, item.route, FRAME)
        for pieces in item.used.values():
            for left, right, token in pieces:
                y = item.y(token)
                box = Box(left + LEFT, y - TRACK_WIDTH // 2, right + LEFT, y + TRACK_WIDTH // 2)
                top.add("m1", box)
                if not is_supply(token) and token not in PORTS and token not in ("RBL", "RWL"):
                    top.label(token, "m1", box)
    pen = Pen(top)
    for x, y in layout.vias:
        pen.via1(x + LEFT, y, vertical=False)
    for net, box in layout.metal2.shapes:
        top.add("m2", box.moved(LEFT, 0))
    for net, x, y in layout.strips:
        pen.via2(x + LEFT, y, vertical=False)
    for net in ("WE", "BLPB", "SAE"):
        box = strips[net]
        top.rect("m3", 0, box.y0, region + LEFT, box.y1)
    ports = []
    for net, layer, box in layout.port_boxes:
        if net in PORTS:
            ports.append((net, layer, box.moved(LEFT, base)))
    for net in ("BLPB", "WE", "SAE"):
        box = strips[net]
        ports.append((net, "m3", Box(0, box.y0 + base, region + LEFT, box.y1 + base)))

    # the top part lands on the row part's last rail
    for layer, box in top.shapes:
        cell.add(layer, box.moved(0, base))
    for label, layer, box in top.labels:
        cell.label(label, layer, box.moved(0, base))
    for net, layer, box in ports:
        cell.port(net, layer, box)
    for net, box in rails:
        cell.port(net, "m1", Box(0, box.y0 + base, WIDTH, box.y1 + base),
                  use="ground" if net == "VSS" else "power")
    rail = FRAME.rail // 2
    for half in range(halves):
        supply = "VSS" if half % 2 == 0 else "VDD"
        cell.port(supply, "m1", Box(0, half * HALF - rail, WIDTH, half * HALF + rail),
                  use="ground" if supply == "VSS" else "power")
    cell.ports.sort(key=lambda item: PORTS.index(item.name))
    cell.boundary = Box(0, 0, WIDTH, base + reference.boundary.height)
    return cell


def build_nand():
    return build(NAND)


def build_nor():
    return build(NOR)


def build_abutted(name=NAND):
    """The bank's bitline cell with the replica to its right, as the bank places it."""
    bank = BANKS[name]
    cell_bitline = bitline.build(bank.bitline)
    replica = build(name)
    base = bank.rows * bank.halves * HALF
    cell = Cell(f"{bank.bitline}_rx")
    width = cell_bitline.boundary.width
    cell.place(cell_bitline, "xbl", 0, base)
    cell.place(replica, "xr", width, 0)
    for port in cell_bitline.ports:
        cell.port(port.name, port.layer, port.box.moved(0, base), use=port.use)
    # the row part's rails meet the bank's rows only in the bank, so they are ports here
    for port in replica.ports:
        if port.name in ("RD", "PHASE", "VDD", "VSS") and port.box.y1 <= base + FRAME.rail:
            cell.port(port.name, port.layer, port.box.moved(width, 0), use=port.use)
        elif port.name in ("RD", "PHASE"):
            cell.port(port.name, port.layer, port.box.moved(width, 0), use=port.use)
    kind = bitline.KINDS[bank.bitline]
    order = [*kind.inputs, "RD", "PHASE", *kind.outputs, *kind.bitlines, "VDD", "VSS"]
    cell.ports.sort(key=lambda item: order.index(item.name))
    cell.boundary = Box(0, 0, width + replica.boundary.width, replica.boundary.height)
    return cell
