from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import logic_router as router
from .logic_names import PORTS, array_port
from .logic_router import CONTACT_END, LI_END, PAD_HALF, PAD_HEIGHT, TRACK_WIDTH, Frame, is_supply, net_of

# the least height at which the flip-flop routes
HEIGHT = 5150
FRAME = Frame(HEIGHT)

# tap contacts and rail mcons sit on one lattice, half a grid off every cell edge, so
# that rows of different cells meet on a shared rail with their contacts coinciding.
X_GRID = r.MCON + r.MCON_SPACE

# the well reaches down past the widest pMOS strip, so that abutted cells share one well edge
WIDEST_PMOS = router.WIDTH_LIMITS["p"]
WELL_BOTTOM = FRAME.pmos_top - WIDEST_PMOS - r.NWELL_PDIFF_ENCLOSURE
WELL_TOP = HEIGHT + FRAME.tap_half + r.NWELL_NTAP_ENCLOSURE

# tap contacts clear the cell edge by the well's enclosure of the n tap and the tap's of its contact
TAP_INSET = r.NWELL_NTAP_ENCLOSURE
TAP_CLEAR = TAP_INSET + r.TAP_LICON_ENCLOSURE_END + r.LICON // 2

# each cell is a stick diagram: nMOS row and pMOS row on common columns, diffusion slots
# and gate slots alternating.  A diffusion slot is a net (contacted), ~name (series node),
# "." (none) or left|right (a break); a gate slot is net:width[xlength] or "." (no device).
# A primed net is a second track piece of that net, joined where both rows contact it.
STICKS = {
    "tcam_logic_inv": (
        "VSS  A:420  Y",
        "VDD  A:840  Y"),
    "tcam_logic_nand2": (
        "Y  A:840  ~N1  B:840  VSS",
        "Y  A:840  VDD  B:840  Y"),
    "tcam_logic_nor2": (
        "Y    B:420   VSS  A:420   Y",
        "VDD  B:1260  ~P1  A:1260  Y"),
    "tcam_logic_latch": (
        "Q  SB:420  VSS  S:420  SB|S  X:420   VSS  CLR:420   S|VSS  D:840   ~IN  G:840     X  GB:420  ~FN  "
        "S:420  VSS  G:420  GB",
        "Q  SB:840  VDD  S:840  SB|S  X:1260  ~SP  CLR:1260  VDD    D:840   ~IP  GB':840   X  G:840   ~FP  "
        "S:840  VDD  G:840  GB"),
    "tcam_logic_dff": (
        "CKB  CK:420  VSS  D:420  ~MIN  CKB:420  A  CK:420    ~MFN  B:420  VSS|B  R:420   VSS  A:420   B|E  "
        "C:420   VSS  R:420   E|VSS  B:420  ~SIN  CK:420    C  CKB:420  ~SFN  E:420  VSS  C:420  Q",
        "CKB  CK:840  VDD  D:840  ~MIP  CK:840   A  CKB':840  ~MFP  B:840  VDD    R:1260  ~MP  A:1260  B|E  "
        "C:1260  ~SP  R:1260  VDD    B:840  ~SIP  CKB':840  C  CK:840   ~SFP  E:840  VDD  C:840  Q"),
    "tcam_logic_delay": (
        "N1  A:420x300  VSS  N1:420  N2|N3  N2:420x300  VSS  N3:420  Y",
        "N1  A:840x300  VDD  N1:840  N2|N3  N2:840x300  VDD  N3:840  Y"),
    "tcam_logic_pulse": (
        "Y  YB:420  VSS  A:420x350  D1|D2  D1:420x350  VSS  D2:420x350  D3|VSS  D3:840  ~N1  A:840  YB",
        "Y  YB:840  VDD  A:840x350  D1|D2  D1:840x350  VDD  D2:840x350  D3|YB   D3:840  VDD  A:840  YB"),
}

NAMES = list(STICKS)


def route(name, frame=FRAME):
    nmos, pmos = STICKS[name]
    return router.route(name, nmos, pmos, PORTS[name], frame, X_GRID)


def tap_columns(width):
    lattice = range(X_GRID // 2, width, X_GRID)
    return [x for x in lattice if TAP_CLEAR <= x <= width - TAP_CLEAR]


def draw_rails(cell, pen, width, frame):
    height = frame.height
    for y in (0, height):
        cell.rect("m1", 0, y - frame.rail // 2, width, y + frame.rail // 2)
        cell.rect("li", 0, y - r.LI_WIDTH // 2, width, y + r.LI_WIDTH // 2)
    cell.rect("ptap", 0, -frame.tap_half, width, frame.tap_half)
    cell.rect("ntap", TAP_INSET, height - frame.tap_half, width - TAP_INSET, height + frame.tap_half)
    cell.rect("nwell", 0, WELL_BOTTOM, width, WELL_TOP)
    for x in tap_columns(width):
        pen.at("psc", x, 0, r.LICON, r.LICON)
        pen.at("nsc", x, height, r.LICON, r.LICON)
        for y in (0, height):
            pen.at("mcon", x, y, r.MCON, r.MCON)


def draw_diffusion(pen, result, frame):
    slots, gates = result.slots, result.gates
    layers = {"n": ("ndiff", "ndc"), "p": ("pdiff", "pdc")}
    for gate in gates:
        for row, device in gate.devices():
            left = slots[gate.index]
            right = slots[gate.index + 1]
            x0 = left.xs[router.facing_sub(left, row, "right")]
            x1 = right.xs[router.facing_sub(right, row, "left")]
            bottom, top = frame.strip(row, device.width)
            pen.rect(layers[row][0], x0, bottom, x1, top)
    for slot in slots:
        for row in ("n", "p"):
            for sub, token in slot.contacts[row]:
                x = slot.xs[sub]
                width = router.contact_width(slot, gates, row, sub)
                if not width:
                    raise router.RoutingError(f"{result.name}: contact {token} reaches no device")
                bottom, top = frame.strip(row, width)
                pen.rect(layers[row][0], x - CONTACT_END, bottom, x + CONTACT_END, top)
                for y in frame.contact_rows(row, width):
                    pen.at(layers[row][1], x, y, r.LICON, r.LICON)


def poly_contact(pen, x, y, length):
    half = max(PAD_HALF, length // 2)
    pen.rect("poly", x - half, y - PAD_HEIGHT // 2, x + half, y + PAD_HEIGHT // 2)
    pen.at("pc", x, y, r.LICON, r.LICON)
    pen.at("li", x, y, r.LI_WIDTH, PAD_HEIGHT)
    pen.at("mcon", x, y, r.MCON, r.MCON)


def draw_gates(pen, result, frame):
    bottom = frame.nmos_bottom - r.POLY_ENDCAP
    top = frame.pmos_top + r.POLY_ENDCAP
    for gate in result.gates:
        half = gate.length // 2
        if gate.n and gate.p and gate.n.token == gate.p.token:
            pen.rect("poly", gate.x - half, bottom, gate.x + half, top)
            poly_contact(pen, gate.x, result.track_y(gate.n.token), gate.length)
            continue
        for row, device in gate.devices():
            y = result.track_y(device.token)
            if row == "n":
                pen.rect("poly", gate.x - half, bottom, gate.x + half, y)
            else:
                pen.rect("poly", gate.x - half, y, gate.x + half, top)
            poly_contact(pen, gate.x, y, gate.length)


def draw_columns(pen, result, frame):
    """li from each contact column to its rail or tracks, with an mcon on every track it serves."""
    slots, gates = result.slots, result.gates
    columns = {}
    for slot in slots:
        for row in ("n", "p"):
            for sub, token in slot.contacts[row]:
                rows = frame.contact_rows(row, router.contact_width(slot, gates, row, sub))
                columns.setdefault(slot.xs[sub], {})[row] = (token, rows[0] - LI_END, rows[-1] + LI_END)

    for x, column in columns.items():
        pieces = []
        for row, (token, low, high) in column.items():
            if is_supply(token):
                low, high = (0, high) if row == "n" else (low, frame.height)
            pieces.append([net_of(token), low, high])
        if len(pieces) == 2 and pieces[0][0] == pieces[1][0]:
            pieces = [[pieces[0][0], min(pieces[0][1], pieces[1][1]), max(pieces[0][2], pieces[1][2])]]
        for piece in pieces:
            net = piece[0]
            if is_supply(net):
                continue
            for segment in result.segments.values():
                if segment.net == net and any(pin.x == x for pin in segment.pins):
                    y = frame.track_y(segment.track)
                    pen.at("mcon", x, y, r.MCON, r.MCON)
                    piece[1] = min(piece[1], y - r.MCON // 2)
                    piece[2] = max(piece[2], y + r.MCON // 2)
        for _, low, high in pieces:
            pen.rect("li", x - r.LI_WIDTH // 2, low, x + r.LI_WIDTH // 2, high)


def track_box(result, segment):
    y = result.frame.track_y(segment.track)
    return Box(segment.left, y - TRACK_WIDTH // 2, segment.right, y + TRACK_WIDTH // 2)


def rail_box(frame, width, supply):
    y = 0 if supply == "VSS" else frame.height
    return Box(0, y - frame.rail // 2, width, y + frame.rail // 2)


def draw(name, frame=FRAME):
    """The cell and its route; the route gives the ports' tracks and via landings."""
    ports = PORTS[name]
    result = route(name, frame)
    width = result.width
    cell = Cell(name)
    pen = Pen(cell)

    draw_rails(cell, pen, width, frame)
    draw_diffusion(pen, result, frame)
    draw_gates(pen, result, frame)
    draw_columns(pen, result, frame)
    for segment in result.segments.values():
        cell.add("m1", track_box(result, segment))

    for port in ports:
        if is_supply(port):
            cell.port(port, "m1", rail_box(frame, width, port), use="power" if port == "VDD" else "ground")
        else:
            cell.port(port, "m1", track_box(result, result.segments[port]))
    for segment in result.segments.values():
        if segment.net not in ports:
            cell.label(segment.net, "m1", track_box(result, segment))

    cell.boundary = Box(0, 0, width, frame.height)
    return cell, result


def build(name):
    return draw(name)[0]


def build_array(name, rows=2, columns=2):
    return abut(build(name), rows, columns)


def abut(unit, rows=2, columns=2, shared="VDD", joined=None):
    """Copies of a one-row cell abutted left to right, odd rows mirrored onto the shared
    rail above (`shared`, the supply on the cell's top edge).  Each copy's signal ports
    are brought out on copies of their shapes; the copies of a pin that abutment joins
    (`joined`, as in array_port) are one port spanning them."""
    if joined and "column" in joined.values() and rows > 2:
        raise ValueError(f"{unit.name}: pins joined across the shared rail allow two rows only")
    width, height = unit.boundary.width, unit.boundary.height
    cell = Cell(f"{unit.name}_{rows}x{columns}")
    for row in range(rows):
        mirrored = row % 2 == 1
        y = (row + 1) * height if mirrored else row * height
        for column in range(columns):
            cell.place(unit, f"xr{row}c{column}", column * width, y, flip_y=mirrored)

    def port(port_name, layer, box, use="signal"):
        cell.add(layer, box)
        cell.port(port_name, layer, box, use=use)

    signals = {}
    for row in range(rows):
        for column in range(columns):
            for pin in unit.ports:
                if is_supply(pin.name):
                    continue
                box = pin.box
                if row % 2:
                    box = box.flipped_y().moved(0, (row + 1) * height)
                else:
                    box = box.moved(0, row * height)
                box = box.moved(column * width, 0)
                name = array_port(pin.name, row, column, joined)
                if name in signals:
                    _, last = signals[name]
                    box = Box(min(last.x0, box.x0), min(last.y0, box.y0), max(last.x1, box.x1), max(last.y1, box.y1))
                signals[name] = (pin.layer, box)
    for name, (layer, box) in signals.items():
        port(name, layer, box)

    total = columns * width
    rail = FRAME.rail // 2
    for supply, use in (("VDD", "power"), ("VSS", "ground")):
        first = 1 if supply == shared else 0
        for y in range(first, rows + 1, 2):
            port(supply, "m1", Box(0, y * height - rail, total, y * height + rail), use=use)

    cell.boundary = Box(0, 0, total, rows * height)
    return cell
