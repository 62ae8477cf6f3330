from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import logic, nand_pair
from . import logic_router as router
from .logic_router import TRACK_END, TRACK_WIDTH, Frame, is_supply

NAME = "tcam_wl_driver"
PORTS = ["ROW", "COL0", "COL1", "PHASE", "WL0", "WL1", "VDD", "VSS"]

PAIR = nand_pair.Floorplan()
HEIGHT = PAIR.height
MIDDLE = PAIR.half_height

# each half is one logic row, VSS on the cell edge and VDD on the middle rail shared
# with the pair; the upper half is the lower one mirrored with COL1 and WL1
FRAME = Frame(MIDDLE)

# NAND3 stacks side by side with PHASE next to the output, then the inverter fingers
STACKS = 6
NAND_DOWN = 420
NAND_UP = 420
FINGERS = 8
OUTPUT_DOWN = 420
# the pMOS stays narrower than the frame allows, to leave the gate contacts a track
# and to keep the well clear of the starter's nMOS strip beside it in the row
OUTPUT_UP = 1200


def stick():
    """Stacks alternate in direction so that neighbours share their VSS or WLB contact;
    the first starts on VSS, and an even count ends on VSS where the inverter begins."""
    nmos, pmos = ["VSS"], ["VDD"]
    for stack in range(STACKS):
        gates = ("COL", "ROW", "PHASE") if stack % 2 == 0 else ("PHASE", "ROW", "COL")
        ups = ("WLB", "VDD", "WLB") if stack % 2 == 0 else ("VDD", "WLB", "VDD")
        for index, gate in enumerate(gates):
            nmos.append(f"{gate}:{NAND_DOWN}")
            pmos.append(f"{gate}:{NAND_UP}")
            if index < 2:
                nmos.append(f"~N{stack}{index}")
                pmos.append(ups[index])
        nmos.append("WLB" if stack % 2 == 0 else "VSS")
        pmos.append(ups[2])
    for finger in range(FINGERS):
        output = finger % 2 == 0
        nmos += [f"WLB:{OUTPUT_DOWN}", "WL" if output else "VSS"]
        pmos += [f"WLB:{OUTPUT_UP}", "WL" if output else "VDD"]
    return "  ".join(nmos), "  ".join(pmos)


STICK = stick()
HALF_PORTS = ["ROW", "COL", "PHASE", "WL", "VDD", "VSS"]

WELL_BOTTOM = FRAME.pmos_top - OUTPUT_UP - r.NWELL_PDIFF_ENCLOSURE

# metal 2 inputs in a channel left of the devices, one line per input at this pitch
LINE = r.VIA1
LINE_PITCH = LINE + 2 * r.VIA1_ENCLOSURE_END + r.M2_SPACE
INPUTS = ("PHASE", "ROW", "COL0", "COL1")
CHANNEL = len(INPUTS) * LINE_PITCH + r.M2_SPACE


class Half(Pen):
    """Draws a logic row given in its own frame, shifted right, and mirrored about the
    middle rail for the upper half."""

    def __init__(self, cell, shift, upper):
        super().__init__(cell)
        self.shift = shift
        self.upper = upper

    def place(self, box):
        box = box.moved(self.shift, 0)
        return box.flipped_y(MIDDLE) if self.upper else box

    def add(self, layer, box):
        return self.cell.add(layer, self.place(box))

    def y(self, frame_y):
        return 2 * MIDDLE - frame_y if self.upper else frame_y


def route():
    return router.route(NAME, *STICK, HALF_PORTS, FRAME, logic.X_GRID)


def line_x(name):
    return r.M2_SPACE + LINE_PITCH * INPUTS.index(name) + LINE // 2


def reach(result, token, shift, x):
    """The token's track stretched left to a via landing at x; no other segment may lie between."""
    segment = result.segments[token]
    y = result.frame.track_y(segment.track)
    box = Box(x - TRACK_END, y - TRACK_WIDTH // 2, segment.right + shift, y + TRACK_WIDTH // 2)
    for other in result.segments.values():
        if other is segment or other.track != segment.track:
            continue
        if other.left + shift < box.x1 + r.M1_SPACE and box.x0 < other.right + shift + r.M1_SPACE:
            raise router.RoutingError(f"{NAME}: {token} cannot reach x = {x} past {other.token}")
    return box.moved(-shift, 0)


def draw_rails(cell, pen, width):
    rail = FRAME.rail // 2
    for y in (0, HEIGHT):
        cell.rect("m1", 0, y - rail, width, y + rail)
        cell.rect("li", 0, y - r.LI_WIDTH // 2, width, y + r.LI_WIDTH // 2)
        cell.rect("ptap", 0, y - FRAME.tap_half, width, y + FRAME.tap_half)
    cell.rect("m1", 0, MIDDLE - rail, width, MIDDLE + rail)
    cell.rect("li", 0, MIDDLE - r.LI_WIDTH // 2, width, MIDDLE + r.LI_WIDTH // 2)
    cell.rect("ntap", logic.TAP_INSET, MIDDLE - FRAME.tap_half, width - logic.TAP_INSET, MIDDLE + FRAME.tap_half)
    cell.rect("nwell", 0, WELL_BOTTOM, width, HEIGHT - WELL_BOTTOM)
    for x in logic.tap_columns(width):
        for y, kind in ((0, "psc"), (MIDDLE, "nsc"), (HEIGHT, "psc")):
            pen.at(kind, x, y, r.LICON, r.LICON)
            pen.at("mcon", x, y, r.MCON, r.MCON)


def build():
    result = route()
    shift = CHANNEL
    width = router.round_up(shift + result.width, r.GRID)
    cell = Cell(NAME)
    pen = Pen(cell)
    draw_rails(cell, pen, width)

    pair_ports = {port.name: port.box for port in nand_pair.build(PAIR).ports}
    lines = {name: [] for name in INPUTS}
    for upper in (False, True):
        half = Half(cell, shift, upper)
        logic.draw_diffusion(half, result, FRAME)
        logic.draw_gates(half, result, FRAME)
        logic.draw_columns(half, result, FRAME)
        column = "COL1" if upper else "COL0"
        output = "WL1" if upper else "WL0"

        # inputs out to their metal 2 lines in the channel
        stretched = {}
        for token, name in (("PHASE", "PHASE"), ("ROW", "ROW"), ("COL", column)):
            x = line_x(name)
            box = reach(result, token, shift, x)
            stretched[token] = box
            y = half.y(result.frame.track_y(result.segments[token].track))
            pen.via1(x, y, vertical=False)
            lines[name].append(y)

        # output up to the word line on metal 3 at the pair's height, on every other finger
        segment = result.segments["WL"]
        track_y = half.y(result.frame.track_y(segment.track))
        word = pair_ports[output]
        word_y = (word.y0 + word.y1) // 2
        drains = sorted({pin.x for pin in segment.pins if pin.kind in ("n", "p")})
        for x in drains[::2]:
            x += shift
            pen.via1(x, track_y, vertical=False)
            pen.via2(x, word_y)
            cell.rect("m2", x - LINE // 2, min(track_y, word_y), x + LINE // 2, max(track_y, word_y))
        left = drains[0] + shift - r.VIA2 // 2 - r.VIA2_M3_ENCLOSURE
        cell.rect("m3", left, word.y0, width, word.y1)
        cell.port(output, "m3", Box(left, word.y0, width, word.y1))

        for token, segment in result.segments.items():
            y = result.frame.track_y(segment.track)
            box = stretched.get(token) or Box(segment.left, y - TRACK_WIDTH // 2, segment.right, y + TRACK_WIDTH // 2)
            half.add("m1", box)
            if token not in HALF_PORTS and not is_supply(segment.net):
                cell.label(f"{segment.net}{1 if upper else 0}", "m1", half.place(box))

    # input lines: the shared ones run the full height so that drivers stacked in a bank
    # join them, ROW stays inside the cell
    for name in INPUTS:
        x = line_x(name)
        if name == "ROW":
            bottom, top = min(lines[name]) - r.VIA1 // 2, max(lines[name]) + r.VIA1 // 2
        else:
            bottom, top = 0, HEIGHT
        cell.rect("m2", x - LINE // 2, bottom, x + LINE // 2, top)
        cell.port(name, "m2", Box(x - LINE // 2, bottom, x + LINE // 2, top))

    rail = FRAME.rail // 2
    cell.port("VDD", "m1", Box(0, MIDDLE - rail, width, MIDDLE + rail), use="power")
    for y in (0, HEIGHT):
        cell.port("VSS", "m1", Box(0, y - rail, width, y + rail), use="ground")
    cell.ports.sort(key=lambda item: PORTS.index(item.name))
    cell.boundary = Box(0, 0, width, HEIGHT)
    return cell
