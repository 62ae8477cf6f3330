import copy
import random
from dataclasses import dataclass, field

from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import logic, nand_pair, nor_cell
from . import logic_router as router
from .logic_router import TRACK_END, TRACK_WIDTH, is_supply

NAND = "tcam_bitline_nand"
NOR = "tcam_bitline_nor"
SHARED = ("BLPB", "WE", "SAE")
BITS = 2

FRAME = logic.FRAME
HEIGHT = FRAME.height
LINE_WIDTH = 200
M3_HALF = r.VIA2 // 2 + r.VIA2_M3_ENCLOSURE

# m2 footprint of a via 1 laid across a track
PAD_HALF_WIDTH = r.VIA1 // 2 + r.VIA1_ENCLOSURE_END
PAD_HALF_HEIGHT = r.VIA1 // 2

# via landings keep this far from the cell's sides, so that neighbours' pads clear
SIDE_CLEAR = 300
STEP = 10


@dataclass(frozen=True)
class Row:
    name: str
    nmos: str
    pmos: str
    tokens: tuple


# each stack pulls its bitline low while WE is high and its data gate is high; the
# precharge devices sit over the stacks in the same row
NAND_ROWS = (
    Row("drive",
        "VSS  WMB:840  ~A1  WE:840  BLM|BLMB  WE:840  ~A2  WMASK:840  VSS  VB:840  ~A3  WE:840  BLV|BLVB  WE:840  "
        "~A4  V:840  VSS",
        ".  .  VDD  BLPB:840  BLM  BLPB:840  BLMB  BLPB:840  VDD  BLPB:840  BLV  BLPB:840  BLVB  BLPB:840  VDD  .  .",
        ("BLM", "BLMB", "BLV", "BLVB", "WE", "WMB", "WMASK", "VB", "V", "BLPB")),
    Row("logic",
        "WMB  WMASK:420  VSS  WMB:840  ~N1  WDATA:840  VB|V  VB:420  VSS",
        "WMB  WMASK:840  VDD  WMB:840  VB  WDATA:840  VDD|V  VB:840  VDD",
        ("WMASK", "WDATA", "WMB", "VB", "V")),
    Row("value",
        "RDATA  SVB:420  VSS  SV:420  VSS  SAE:840  ~T1  SVB:840  SV|SVB  SV:840  ~T2  SAE:840  VSS",
        "RDATA  SVB:840  VDD  SV:840  VDD|BLV  SAE:840  SV  SVB:840  VDD  SV:840  SVB  SAE:840  BLVB",
        ("BLV", "BLVB", "SAE", "RDATA")),
    Row("mask",
        "VSS  SAE:840  ~T3  SMB:840  SM|SMB  SM:840  ~T4  SAE:840  VSS  SM:420  VSS  SMB:420  RMASK",
        "BLM  SAE:840  SM  SMB:840  VDD  SM:840  SMB  SAE:840  BLMB|VDD  SM:840  VDD  SMB:840  RMASK",
        ("BLM", "BLMB", "SAE", "RMASK")),
)

NOR_ROWS = (
    Row("drive",
        "VSS  XW:840  ~A1  WE:840  BLXB|BLX  WE:840  ~A2  XN:840  VSS  YB:840  ~A3  WE:840  BLY|BLYB  WE:840  "
        "~A4  YW:840  VSS",
        ".  .  VDD  BLPB:840  BLXB  BLPB:840  BLX  BLPB:840  VDD  BLPB:840  BLY  BLPB:840  BLYB  BLPB:840  VDD  .  .",
        ("BLX", "BLXB", "BLY", "BLYB", "WE", "XW", "XN", "YB", "YW", "BLPB")),
    Row("logic",
        "XN  XW:420  VSS  WMASK:420  XW  WDATA:420  VSS  WMASK:420  WMB|YW  YB:420  VSS  WMB:840  ~N1  WDATA:840  YB",
        "XN  XW:840  VDD  WMASK:1260  ~P1  WDATA:1260  XW|VDD  WMASK:840  WMB|YW  YB:840  VDD  WMB:840  YB  WDATA:840  VDD",
        ("WMASK", "WDATA", "XW", "XN", "YB", "YW")),
    Row("x",
        "VSS  SAE:840  ~T1  SX:840  SXB|SX  SXB:840  ~T2  SAE:840  VSS  SX:420  RMASK  SY:420  VSS",
        "BLXB  SAE:840  SXB  SX:840  VDD  SXB:840  SX  SAE:840  BLX|VDD  SX:1260  ~P1  SY:1260  RMASK",
        ("BLX", "BLXB", "SAE", "RMASK", "SXB", "SY")),
    Row("y",
        "RDATA  SYB:420  VSS  SXB:420  ERROR  SYB:420  VSS  SAE:840  ~T3  SYB:840  SY|SYB  SY:840  ~T4  SAE:840  VSS",
        "RDATA  SYB:840  VDD  SXB:1260  ~P2  SYB:1260  ERROR|BLY  SAE:840  SY  SYB:840  VDD  SY:840  SYB  SAE:840  BLYB",
        ("BLY", "BLYB", "SAE", "ERROR", "RDATA", "SXB", "SY")),
)


@dataclass(frozen=True)
class Kind:
    name: str
    rows: tuple
    bitlines: tuple
    inputs: tuple
    outputs: tuple
    # nets on metal 3 across the whole width, with the row that lands each
    strips: tuple
    # height of the first row's VSS rail over the bottom edge
    offset: int = 0

    @property
    def ports(self):
        return [*self.inputs, *self.outputs, *self.bitlines, "VDD", "VSS"]


KINDS = {
    NAND: Kind(NAND, NAND_ROWS, ("BLV", "BLVB", "BLM", "BLMB"), ("BLPB", "WE", "WDATA", "WMASK", "SAE"),
               ("RDATA", "RMASK"), (("BLPB", "drive"), ("WE", "drive"), ("SAE", "value"))),
    NOR: Kind(NOR, NOR_ROWS, ("BLX", "BLXB", "BLY", "BLYB"), ("BLPB", "WE", "WDATA", "WMASK", "SAE"),
              ("RDATA", "RMASK", "ERROR"), (("BLPB", "drive"), ("WE", "drive"), ("SAE", "x")), offset=360),
}
PORTS = {name: kind.ports for name, kind in KINDS.items()}


def array_name(name):
    return f"{name}_x{BITS}"


def array_ports(name):
    """Shared strips first, then each bit's own ports with the bit as suffix, supplies last."""
    kind = KINDS[name]
    ports = [*SHARED]
    for group in (kind.inputs, kind.outputs, kind.bitlines):
        ports += [f"{port}_B{bit}" for bit in range(BITS) for port in group if port not in SHARED]
    return ports + ["VDD", "VSS"]


ARRAY_PORTS = {array_name(name): array_ports(name) for name in KINDS}


def neighbour(name):
    """The bank cell under the bitline cell, drawn so that its top edge lies on y = 0."""
    if name == NAND:
        cell = nand_pair.build()
        return cell, lambda box: box.moved(0, -cell.boundary.y1)
    cell = nor_cell.build()
    return cell, lambda box: box.flipped_y(0)


class RowPen(Pen):
    """Draws a logic row given in its own frame at height `base`, mirrored when `flipped`
    so that its VSS rail lies on top, and shifted right by `shift`."""

    def __init__(self, cell, base, flipped, shift):
        super().__init__(cell)
        self.base, self.flipped, self.shift = base, flipped, shift

    def add(self, layer, box):
        if self.flipped:
            box = box.flipped_y(HEIGHT // 2)
        return self.cell.add(layer, box.moved(self.shift, self.base))

    def y(self, frame_y):
        return self.base + (HEIGHT - frame_y if self.flipped else frame_y)


@dataclass
class Placed:
    row: Row
    route: object
    index: int
    limit: int
    offset: int = 0
    shift: int = 0
    # track -> [(left, right, token)], in cell x, as stretched so far
    used: dict = field(default_factory=dict)

    @property
    def flipped(self):
        return self.index % 2 == 1

    def y(self, token):
        frame_y = self.route.track_y(token)
        return self.offset + self.index * HEIGHT + (HEIGHT - frame_y if self.flipped else frame_y)

    def segment(self, token):
        return self.route.segments[token]

    def span(self, token):
        segment = self.segment(token)
        for left, right, owner in self.used.get(segment.track, []):
            if owner == token:
                return left, right
        return segment.left + self.shift, segment.right + self.shift

    def can_reach(self, token, x):
        """Whether the token's track can stretch to a via at x without meeting another net."""
        segment = self.segment(token)
        left, right = self.span(token)
        left, right = min(left, x - TRACK_END), max(right, x + TRACK_END)
        if left < r.M1_SPACE // 2 or right > self.limit - r.M1_SPACE // 2:
            return False
        for other_left, other_right, owner in self.used.get(segment.track, []):
            if owner != token and other_left < right + r.M1_SPACE and left < other_right + r.M1_SPACE:
                return False
        return True

    def stretch(self, token, x):
        segment = self.segment(token)
        left, right = self.span(token)
        pieces = self.used.setdefault(segment.track, [])
        pieces[:] = [piece for piece in pieces if piece[2] != token]
        pieces.append((min(left, x - TRACK_END), max(right, x + TRACK_END), token))


def place_rows(kind, width):
    placed = []
    for index, row in enumerate(kind.rows):
        result = router.route(f"{kind.name}_{row.name}", row.nmos, row.pmos, list(row.tokens), FRAME, logic.X_GRID)
        placed.append(Placed(row, result, index, width, kind.offset))
    return placed


def init_used(item):
    item.used = {}
    for token, segment in item.route.segments.items():
        item.used.setdefault(segment.track, []).append((segment.left + item.shift, segment.right + item.shift, token))


def edge_features(name):
    """li and mcon of the bank cell within reach of the shared edge, in this cell's frame."""
    cell, move = neighbour(name)
    found = []
    for layer, box in cell.shapes:
        if layer not in ("li", "mcon", "psc", "pc"):
            continue
        moved = move(box)
        if moved.y1 > -600:
            found.append((layer, moved))
    return found


def supply_columns(item):
    return [item.route.slots[slot.index].xs[sub] + item.shift for slot in item.route.slots
            for sub, token in slot.contacts["n"] if token == "VSS"]


def edge_clear(name, columns, width):
    half_li = r.LI_WIDTH // 2
    for x in columns:
        if x - half_li < 0 or x + half_li > width:
            return False
        for layer, box in edge_features(name):
            centre = (box.x0 + box.x1) // 2
            touches = box.y1 > 0
            if touches:
                if centre != x and abs(centre - x) < r.MCON + r.MCON_SPACE:
                    return False
            elif box.x0 < x + half_li + r.LI_SPACE and x - half_li - r.LI_SPACE < box.x1:
                return False
    return True


def bank_taps(name):
    return sorted({(box.x0 + box.x1) // 2 for layer, box in edge_features(name) if layer == "psc" and box.y1 > 0})


def lines_of(name):
    cell, _ = neighbour(name)
    return {port.name: port.box for port in cell.ports if port.layer == "m2"}


class Metal2:
    """Metal 2 of the cell by net, with the bank's own lines that must stay clear."""

    def __init__(self, keep_out):
        self.shapes = []
        self.keep_out = keep_out

    def fits(self, net, box):
        for other_net, other in self.shapes + self.keep_out:
            if other_net == net:
                continue
            if other.x0 < box.x1 + r.M2_SPACE and box.x0 < other.x1 + r.M2_SPACE \
                    and other.y0 < box.y1 + r.M2_SPACE and box.y0 < other.y1 + r.M2_SPACE:
                return False
        return True

    def add(self, net, box):
        self.shapes.append((net, box))


def vertical(net, x, low, high):
    """The metal 2 of a vertical from a via at `low` to one at `high`, pads included."""
    line = [Box(x - LINE_WIDTH // 2, low, x + LINE_WIDTH // 2, high)] if high > low else []
    return line + [Box(x - PAD_HALF_WIDTH, low - PAD_HALF_HEIGHT, x + PAD_HALF_WIDTH, low + PAD_HALF_HEIGHT),
            Box(x - PAD_HALF_WIDTH, high - PAD_HALF_HEIGHT, x + PAD_HALF_WIDTH, high + PAD_HALF_HEIGHT)]


class Layout:
    def __init__(self, name):
        self.kind = KINDS[name]
        self.name = name
        self.lines = lines_of(name)
        self.width = (nand_pair.Floorplan().width if name == NAND else nor_cell.Floorplan().width)
        self.rows = place_rows(self.kind, self.width)
        self.height = self.kind.offset + len(self.rows) * HEIGHT
        keep_out = [(net, Box(box.x0, 0, box.x1, self.height)) for net, box in self.lines.items()
                    if net not in self.kind.bitlines]
        self.metal2 = Metal2(keep_out)
        self.vias = []
        self.strips = []
        self.port_boxes = []

    def row(self, name):
        return next(item for item in self.rows if item.row.name == name)

    def line_x(self, net):
        box = self.lines[net]
        return (box.x0 + box.x1) // 2

    def shift_rows(self):
        for item in self.rows:
            room = self.width - item.route.width
            if room < 0:
                raise router.RoutingError(f"{self.name}: row {item.row.name} is {item.route.width} nm wide")
            bitlines = [token for token in item.row.tokens if token in self.kind.bitlines]
            chosen = None
            for shift in sorted(range(0, room + 1, r.GRID), key=lambda value: abs(value - room // 2)):
                item.shift = shift
                init_used(item)
                if item.index == 0 and not self.edge_ok(item):
                    continue
                chosen = self.land_bitlines(item, bitlines)
                if chosen is not None:
                    break
            if chosen is None:
                raise router.RoutingError(f"{self.name}: no shift of row {item.row.name} reaches its bitlines")
            item.shift = chosen[0]
            init_used(item)
            for token, x, jog in chosen[1]:
                item.stretch(token, x)
                self.vias.append((x, item.y(token)))
                if jog is not None:
                    self.metal2.add(token, jog)

        for net in self.kind.bitlines:
            box = self.lines[net]
            line = Box(box.x0, 0, box.x1, self.height)
            self.metal2.add(net, line)
            self.port_boxes.append((net, "m2", line))
            for item in self.rows:
                if net in item.row.tokens:
                    y = item.y(net)
                    self.metal2.add(net, Box(box.x0 + LINE_WIDTH // 2 - PAD_HALF_WIDTH, y - PAD_HALF_HEIGHT,
                                             box.x1 - LINE_WIDTH // 2 + PAD_HALF_WIDTH, y + PAD_HALF_HEIGHT))

    def edge_ok(self, item):
        return bool(self.kind.offset) or edge_clear(self.name, supply_columns(item), self.width)

    def strip_y(self, net, strip):
        return strip.y(net)

    def land_bitlines(self, item, bitlines):
        """Via landings of the row's bitlines: on the track stretched to the line, or else
        inside the track's own span with a metal 2 jog across to the line."""
        landed, jogs = [], []
        for token in bitlines:
            line = self.line_x(token)
            if item.can_reach(token, line):
                item.stretch(token, line)
                landed.append((token, line, None))
                continue
            left, right = item.span(token)
            x = min(max(line, left + TRACK_END), right - TRACK_END)
            y = item.y(token)
            jog = Box(min(x, line) - PAD_HALF_WIDTH, y - PAD_HALF_HEIGHT, max(x, line) + PAD_HALF_WIDTH,
                      y + PAD_HALF_HEIGHT)
            if not self.metal2.fits(token, jog) or any(jog.y0 < other.y1 + r.M2_SPACE and other.y0 < jog.y1
                                                        + r.M2_SPACE and jog.x0 < other.x1 + r.M2_SPACE
                                                        and other.x0 < jog.x1 + r.M2_SPACE for other in jogs):
                return None
            jogs.append(jog)
            landed.append((token, x, jog))
        return item.shift, landed

    def candidates(self):
        return range(SIDE_CLEAR, self.width - SIDE_CLEAR + 1, STEP)

    def connect(self, net, ends, top=False, strip=None):
        """A metal 2 vertical at the first x that every end's track reaches, optionally
        running on to the top edge, with a metal 3 strip landed on the row `strip`."""
        for x in self.candidates():
            if not all(item.can_reach(net, x) for item in ends):
                continue
            ys = [item.y(net) for item in ends]
            strip_y = None if strip is None else self.strip_y(net, strip)
            low, high = min(ys + [strip_y or ys[0]]), max(ys + [strip_y or ys[0]])
            shapes = vertical(net, x, low, high)
            shapes += [Box(x - PAD_HALF_WIDTH, y - PAD_HALF_HEIGHT, x + PAD_HALF_WIDTH, y + PAD_HALF_HEIGHT)
                       for y in ys]
            if top:
                shapes.append(Box(x - LINE_WIDTH // 2, low, x + LINE_WIDTH // 2, self.height))
            if strip is not None:
                y = strip_y
                if not self.strip_fits(y):
                    continue
                half = r.VIA2 // 2 + r.VIA2_M2_ENCLOSURE_END
                shapes.append(Box(x - half, y - r.VIA2 // 2, x + half, y + r.VIA2 // 2))
            if not all(self.metal2.fits(net, box) for box in shapes):
                continue
            for item in ends:
                item.stretch(net, x)
                self.vias.append((x, item.y(net)))
            for box in shapes:
                self.metal2.add(net, box)
            if top:
                self.port_boxes.append((net, "m2", Box(x - LINE_WIDTH // 2, low, x + LINE_WIDTH // 2, self.height)))
            if strip is not None:
                self.strips.append((net, x, strip_y))
            return x
        raise router.RoutingError(f"{self.name}: no metal 2 column for {net}")

    def strip_fits(self, y):
        return all(abs(y - other) >= 2 * M3_HALF + r.M3_SPACE for _, _, other in self.strips)

    def nets(self):
        found = {}
        for item in self.rows:
            for token in item.row.tokens:
                if token not in self.kind.bitlines:
                    found.setdefault(token, []).append(item)
        return found

    def shift_free_rows(self, nets):
        """Rows without bitlines take the shift that leaves the most columns to the
        narrowest net they share with another row."""
        for item in self.rows:
            if any(token in self.kind.bitlines for token in item.row.tokens):
                continue
            shared = [net for net, ends in nets.items() if item in ends and len(ends) > 1]
            best = None
            for shift in range(0, self.width - item.route.width + 1, 20):
                item.shift = shift
                init_used(item)
                least = min((sum(all(end.can_reach(net, x) for end in nets[net]) for x in self.candidates())
                             for net in shared), default=0)
                if best is None or least > best[0]:
                    best = (least, shift)
            item.shift = best[1]
            init_used(item)

    def route(self, attempts=200):
        self.shift_rows()
        strips = dict(self.kind.strips)
        nets = self.nets()
        self.shift_free_rows(nets)

        # the nets with the narrowest choice of column go first; on a failure the order
        # is shuffled and the routing starts again
        def choice(net):
            return sum(all(item.can_reach(net, x) for item in nets[net]) for x in self.candidates())
        order = sorted(nets, key=choice)
        saved = copy.deepcopy((self.rows, self.metal2, self.vias, self.strips, self.port_boxes))
        shuffle = random.Random(1)
        for _ in range(attempts):
            try:
                for net in order:
                    ends = nets[net]
                    top = net not in strips and net in self.kind.inputs + self.kind.outputs
                    strip = self.row(strips[net]) if net in strips else None
                    if len(ends) == 1 and not top and strip is None:
                        continue
                    self.connect(net, ends, top=top, strip=strip)
                return
            except router.RoutingError:
                self.rows, self.metal2, self.vias, self.strips, self.port_boxes = copy.deepcopy(saved)
                shuffle.shuffle(order)
        raise router.RoutingError(f"{self.name}: no order of the nets routes")


def draw_rails(cell, pen, layout):
    width, rows = layout.width, len(layout.rows)
    rail = FRAME.rail // 2
    offset = layout.kind.offset
    for index in range(rows + 1):
        y = offset + index * HEIGHT
        supply = "VSS" if index % 2 == 0 else "VDD"
        cell.rect("m1", 0, y - rail, width, y + rail)
        if index == 0 and not offset:
            continue
        cell.rect("li", 0, y - r.LI_WIDTH // 2, width, y + r.LI_WIDTH // 2)
        if supply == "VSS":
            cell.rect("ptap", 0, y - FRAME.tap_half, width, y + FRAME.tap_half)
        else:
            cell.rect("ntap", logic.TAP_INSET, y - FRAME.tap_half, width - logic.TAP_INSET, y + FRAME.tap_half)
            reach = HEIGHT - logic.WELL_BOTTOM
            cell.rect("nwell", 0, y - reach, width, y + reach)
        contact = "psc" if supply == "VSS" else "nsc"
        for x in logic.tap_columns(width):
            pen.at(contact, x, y, r.LICON, r.LICON)
            pen.at("mcon", x, y, r.MCON, r.MCON)

    # the bottom edge is the bank cell's VSS rail: its taps, and an mcon on every supply column
    # with the first row raised, its tap strip and li rail reach down to meet the bank
    # cell's own edge taps, stopping short of its word-line contact
    if offset:
        cell.rect("m1", 0, -rail, width, offset + rail)
        features = edge_features(layout.name)
        contact = max(box.y1 for layer, box in features if layer == "pc")
        cell.rect("ptap", 0, max(0, contact + r.PC_PDIFF_SPACE), width, offset + FRAME.tap_half)
        clear = max(box.y1 for layer, box in features if layer == "li" and box.y1 < 0)
        cell.rect("li", 0, clear + r.LI_SPACE, width, offset + r.LI_WIDTH // 2)
        return
    for x in bank_taps(layout.name):
        pen.tap("psc", x, 0)
        pen.mcon(x, 0)
    for x in supply_columns(layout.rows[0]):
        pen.mcon(x, 0)


def build(name=NAND):
    layout = Layout(name)
    layout.route()
    cell = Cell(name)
    pen = Pen(cell)
    draw_rails(cell, pen, layout)

    for item in layout.rows:
        row_pen = RowPen(cell, item.offset + item.index * HEIGHT, item.flipped, item.shift)
        logic.draw_diffusion(row_pen, item.route, FRAME)
        logic.draw_gates(row_pen, item.route, FRAME)
        logic.draw_columns(row_pen, item.route, FRAME)
        for pieces in item.used.values():
            for left, right, token in pieces:
                y = item.y(token)
                box = Box(left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
                cell.add("m1", box)
                if not is_supply(token) and token not in layout.kind.ports:
                    cell.label(token, "m1", box)

    for x, y in layout.vias:
        pen.via1(x, y, vertical=False)
    for net, box in layout.metal2.shapes:
        cell.add("m2", box)
    for net, x, y in layout.strips:
        pen.via2(x, y, vertical=False)
        box = Box(0, y - M3_HALF, layout.width, y + M3_HALF)
        cell.add("m3", box)
        layout.port_boxes.append((net, "m3", box))

    for net, layer, box in layout.port_boxes:
        cell.port(net, layer, box)
    rail = FRAME.rail // 2
    offset = layout.kind.offset
    for index in range(len(layout.rows) + 1):
        y = offset + index * HEIGHT
        supply = "VSS" if index % 2 == 0 else "VDD"
        low = -rail if index == 0 else y - rail
        cell.port(supply, "m1", Box(0, low, layout.width, y + rail),
                  use="ground" if supply == "VSS" else "power")
    order = layout.kind.ports
    cell.ports.sort(key=lambda item: order.index(item.name))
    cell.boundary = Box(0, 0, layout.width, layout.height)
    return cell


def build_nand():
    return build(NAND)


def build_nor():
    return build(NOR)


def build_array(name=NAND):
    """Bit 0 on the left and bit 1 abutted on its right, unmirrored, so that the metal 3
    strips and the supply rails run on across both."""
    unit = build(name)
    width = unit.boundary.width
    total = BITS * width
    cell = Cell(array_name(name))
    for bit in range(BITS):
        cell.place(unit, f"xb{bit}", bit * width, 0)

    # labels go on top-cell copies of the metal they name
    def port(net, layer, box, use="signal"):
        cell.add(layer, box)
        cell.port(net, layer, box, use=use)

    for item in unit.ports:
        box = item.box
        if item.name in SHARED or is_supply(item.name):
            port(item.name, item.layer, Box(0, box.y0, total, box.y1), use=item.use)
            continue
        for bit in range(BITS):
            port(f"{item.name}_B{bit}", item.layer, box.moved(bit * width, 0))
    order = ARRAY_PORTS[cell.name]
    cell.ports.sort(key=lambda item: order.index(item.name))
    cell.boundary = Box(0, 0, total, unit.boundary.height)
    return cell


def build_nand_array():
    return build_array(NAND)


def build_nor_array():
    return build_array(NOR)
