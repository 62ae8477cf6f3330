from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import logic, nand_pair
from . import logic_router as router
from .logic_names import DRIVERS, JOINED, array_name
from .logic_router import TRACK_END, TRACK_WIDTH, is_supply

NAME = "tcam_sl_driver"
COLUMN = "tcam_sl_column"
ARRAY = array_name(NAME)
PORTS = DRIVERS[NAME]

# one logic row turned upside down, so that VSS is the top edge that the pair column
# above shares; SLB = not (not KEY and EN) inverted, SL = not (KEY and EN) inverted
STICK = (
    "KB  KEY:420  VSS  KB:840  ~N2   EN:840   SLBN|VSS  SLBN:840   SLB  SLBN:840   VSS  SLN:840   SL  SLN:840   "
    "VSS|SLN  EN:840   ~N1  KEY:840  VSS",
    "KB  KEY:840  VDD  KB:840  SLBN  EN:1260  VDD       SLBN:1260  SLB  SLBN:1260  VDD  SLN:1260  SL  SLN:1260  "
    "VDD      EN:1260  SLN  KEY:840  VDD")

FRAME = logic.FRAME
HEIGHT = FRAME.height
PAIR = nand_pair.Floorplan()
WIDTH = PAIR.width
LINE_WIDTH = 200

# the pair's word-line contact reaches to 130 nm above its bottom edge in li, so no VSS
# column of the driver may end under it
PAIR_LI = (4315, 4485)

# the pair's substrate taps sit under its two latch supply columns
PAIR_TAPS = (2415, 6385)

# metal 2 landings of the inputs, clear of the bitlines and search lines
KEY_X = 2415
EN_X = 4400


class Flipped(Pen):
    """Draws a logic row given in its own frame, turned upside down and shifted right."""

    def __init__(self, cell, shift):
        super().__init__(cell)
        self.shift = shift

    def add(self, layer, box):
        return self.cell.add(layer, box.flipped_y(HEIGHT // 2).moved(self.shift, 0))


def flipped_y(frame_y):
    return HEIGHT - frame_y


def pair_lines():
    return {port.name: port.box for port in nand_pair.build(PAIR).ports if port.layer == "m2"}


def route():
    return router.route(NAME, *STICK, PORTS, FRAME, logic.X_GRID)


def supply_columns(result):
    return [slot.xs[sub] for slot in result.slots for sub, token in slot.contacts["n"] if token == "VSS"]


def place(result):
    """The least shift that keeps every VSS column clear of the pair's word-line li."""
    clear = r.LI_SPACE + r.LI_WIDTH // 2
    for shift in range(0, WIDTH - result.width + 1, r.GRID):
        columns = [x + shift for x in supply_columns(result)]
        if all(x <= PAIR_LI[0] - clear or x >= PAIR_LI[1] + clear for x in columns):
            return shift
    raise router.RoutingError(f"{NAME}: no shift keeps the VSS columns clear of the pair")


def track_box(result, segment, shift, left=None, right=None):
    y = flipped_y(result.frame.track_y(segment.track))
    x0 = segment.left + shift if left is None else min(left, segment.left + shift)
    x1 = segment.right + shift if right is None else max(right, segment.right + shift)
    return Box(x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2)


def reach(result, token, shift, x):
    """The token's track stretched to a via landing at x; no other segment may lie there."""
    segment = result.segments[token]
    box = track_box(result, segment, shift, x - TRACK_END, x + TRACK_END)
    for other in result.segments.values():
        if other is segment or other.track != segment.track:
            continue
        if other.left + shift < box.x1 + r.M1_SPACE and box.x0 < other.right + shift + r.M1_SPACE:
            raise router.RoutingError(f"{NAME}: {token} cannot reach x = {x} past {other.token}")
    return box


def draw_rails(cell, pen):
    rail = FRAME.rail // 2

    # VDD along the bottom edge, as in a logic row
    cell.rect("m1", 0, -rail, WIDTH, rail)
    cell.rect("li", 0, -r.LI_WIDTH // 2, WIDTH, r.LI_WIDTH // 2)
    cell.rect("ntap", logic.TAP_INSET, -FRAME.tap_half, WIDTH - logic.TAP_INSET, FRAME.tap_half)
    cell.rect("nwell", 0, HEIGHT - logic.WELL_TOP, WIDTH, HEIGHT - logic.WELL_BOTTOM)
    for x in logic.tap_columns(WIDTH):
        pen.at("nsc", x, 0, r.LICON, r.LICON)
        pen.at("mcon", x, 0, r.MCON, r.MCON)

    # VSS along the top edge, with taps where the pair has its own
    cell.rect("m1", 0, HEIGHT - rail, WIDTH, HEIGHT + rail)
    for x in PAIR_TAPS:
        pen.tap("psc", x, HEIGHT)
        pen.mcon(x, HEIGHT)


def build():
    result = route()
    shift = place(result)
    cell = Cell(NAME)
    pen = Pen(cell)
    row = Flipped(cell, shift)

    draw_rails(cell, pen)
    logic.draw_diffusion(row, result, FRAME)
    logic.draw_gates(row, result, FRAME)
    logic.draw_columns(row, result, FRAME)

    # Each VSS column's mcon is centred on the top edge, so that a driver mirrored about
    # the rail lands its own on the same spot. Half-overlapping mcons break the contact size rule.
    for x in supply_columns(result):
        pen.mcon(x + shift, HEIGHT)

    # search lines from the outputs up to the top edge at the pair's own x
    lines = pair_lines()
    stretched = {}
    for token in ("SL", "SLB"):
        box = lines[token]
        x = (box.x0 + box.x1) // 2
        track = reach(result, token, shift, x)
        stretched[token] = track
        y = (track.y0 + track.y1) // 2
        pen.via1(x, y, vertical=False)
        cell.rect("m2", box.x0, y, box.x1, HEIGHT)
        cell.port(token, "m2", Box(box.x0, y, box.x1, HEIGHT))

    # EN on metal 3 across the whole width, so that the drivers of a bank share it
    track = reach(result, "EN", shift, EN_X)
    stretched["EN"] = track
    y = (track.y0 + track.y1) // 2
    pen.via1(EN_X, y, vertical=False)
    pen.via2(EN_X, y, vertical=False)
    m3 = r.VIA2 // 2 + r.VIA2_M3_ENCLOSURE
    cell.rect("m3", 0, y - m3, WIDTH, y + m3)
    cell.port("EN", "m3", Box(0, y - m3, WIDTH, y + m3))

    # KEY on metal 2 from the bottom edge, where the key register sits
    track = reach(result, "KEY", shift, KEY_X)
    stretched["KEY"] = track
    y = (track.y0 + track.y1) // 2
    pen.via1(KEY_X, y, vertical=False)
    half = LINE_WIDTH // 2
    top = y + r.VIA1 // 2
    cell.rect("m2", KEY_X - half, 0, KEY_X + half, top)
    cell.port("KEY", "m2", Box(KEY_X - half, 0, KEY_X + half, top))

    for token, segment in result.segments.items():
        box = stretched.get(token) or track_box(result, segment, shift)
        cell.add("m1", box)
        if token not in PORTS and not is_supply(segment.net):
            cell.label(segment.net, "m1", box)

    cell.port("VDD", "m1", Box(0, -FRAME.rail // 2, WIDTH, FRAME.rail // 2), use="power")
    cell.port("VSS", "m1", Box(0, HEIGHT - FRAME.rail // 2, WIDTH, HEIGHT + FRAME.rail // 2), use="ground")
    cell.ports.sort(key=lambda item: PORTS.index(item.name))
    cell.boundary = Box(0, 0, WIDTH, HEIGHT)
    return cell


def build_array(rows=2, columns=2):
    """Drivers side by side at the pair pitch, as a bank places them, and a second row
    mirrored about the shared VSS rail.  Abutment joins EN along each row and, because
    both search lines reach the top edge, each column's SL and SLB across the rail."""
    return logic.abut(build(), rows, columns, shared="VSS", joined=JOINED[NAME])


COLUMN_ROWS = 7
ROW_PORTS = ("WL0", "WL1", "PCHB", "ML0L", "ML0R", "ML1L", "ML1R")
BITLINES = ("BLV", "BLVB", "BLM", "BLMB")


def column_ports(rows=COLUMN_ROWS):
    """Ports of the column: the driver's, the bitlines, then each row's, supplies last."""
    ports = ["KEY", "EN", "SL", "SLB", *BITLINES]
    ports += [f"{name}_R{row}" for row in range(rows) for name in ROW_PORTS]
    return ports + ["VDD", "VSS"]


def build_column(rows=COLUMN_ROWS):
    """The driver with `rows` pairs stacked above it, as a bank column places them."""
    driver = build()
    pair = nand_pair.build(PAIR)
    cell = Cell(COLUMN)
    cell.place(driver, "xdriver", 0, 0)
    for row in range(rows):
        cell.place(pair, f"xpair{row}", 0, HEIGHT + row * PAIR.height)
    top = HEIGHT + rows * PAIR.height

    def port(name, layer, box, use="signal"):
        cell.add(layer, box)
        cell.port(name, layer, box, use=use)

    driver_ports = {item.name: item.box for item in driver.ports}
    for name in ("KEY", "EN"):
        layer = "m2" if name == "KEY" else "m3"
        port(name, layer, driver_ports[name])
    lines = pair_lines()
    for name in ("SL", "SLB", *BITLINES):
        box = lines[name]
        bottom = driver_ports[name].y0 if name in ("SL", "SLB") else HEIGHT
        port(name, "m2", Box(box.x0, bottom, box.x1, top))
    pair_ports = {item.name: item.box for item in pair.ports}
    for row in range(rows):
        base = HEIGHT + row * PAIR.height
        for name in ROW_PORTS:
            layer = "m3" if name in ("WL0", "WL1", "PCHB") else "m1"
            port(f"{name}_R{row}", layer, pair_ports[name].moved(0, base))
    rail = FRAME.rail // 2
    port("VDD", "m1", Box(0, -rail, WIDTH, rail), use="power")
    for row in range(rows):
        middle = HEIGHT + row * PAIR.height + PAIR.half_height
        port("VDD", "m1", Box(0, middle - rail, WIDTH, middle + rail), use="power")
    for row in range(rows + 1):
        y = HEIGHT + row * PAIR.height
        port("VSS", "m1", Box(0, y - rail, WIDTH, y + rail), use="ground")
    cell.boundary = Box(0, 0, WIDTH, top)
    return cell
