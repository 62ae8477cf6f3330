import functools
from dataclasses import dataclass

from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import logic, nand_pair, nor_cell
from . import logic_router as router
from .logic_router import TRACK_END, TRACK_WIDTH, Frame, is_supply

NAME = "tcam_wl_driver"
ROWS = 4

PAIR = nand_pair.Floorplan()
HEIGHT = PAIR.height
MIDDLE = PAIR.half_height

# each half is one logic row, VSS on the cell edge and VDD on the middle rail shared
# with the pair; the upper half is the lower one mirrored with COL1 and WL1
FRAME = Frame(MIDDLE)

SELECT_DOWN = 420
SELECT_UP = 420
NAND_DOWN = 420
NAND_UP = 420
OUTPUT_DOWN = 420
# the pMOS stays narrower than the frame allows, to leave the gate contacts a track
# and to keep the well clear of the starter's nMOS strip beside it in the row
OUTPUT_UP = 1200


@dataclass(frozen=True)
class Variant:
    """A driver of two word lines.  `words` holds the metal 3 heights of WL0 and WL1,
    and `row` the pass-through ROW track that the ROW gates join, if any."""

    name: str
    stacks: int
    fingers: int
    words: tuple
    row: int = None

    @property
    def inputs(self):
        if self.row is None:
            return ("PHASE", "ROW", "COL0", "COL1")
        return tuple(f"ROW{index}" for index in range(ROWS)) + ("PHASE", "COL0", "COL1")

    @property
    def ports(self):
        return [name for name in self.inputs if name not in ("PHASE", "COL0", "COL1")] + \
            ["COL0", "COL1", "PHASE", "WL0", "WL1", "VDD", "VSS"]

    @property
    def row_line(self):
        return "ROW" if self.row is None else f"ROW{self.row}"


def pair_words():
    ports = {port.name: port.box for port in nand_pair.build(PAIR).ports}
    return tuple((ports[name].y0, ports[name].y1) for name in ("WL0", "WL1"))


def nor_words():
    # NOR rows mirror in pairs about the middle rail
    word = next(port.box for port in nor_cell.build().ports if port.name == "WL")
    return (word.y0, word.y1), (HEIGHT - word.y1, HEIGHT - word.y0)


@functools.cache
def variants():
    words = pair_words()
    found = {NAME: Variant(NAME, 10, 14, words)}
    for row in range(ROWS):
        name = f"{NAME}_r{row}"
        found[name] = Variant(name, 10, 14, words, row)
    found[f"{NAME}_nor"] = Variant(f"{NAME}_nor", 6, 8, nor_words())
    found[f"{NAME}_nor_r0"] = Variant(f"{NAME}_nor_r0", 6, 8, nor_words(), 0)
    return found


NAMES = [NAME] + [f"{NAME}_r{row}" for row in range(ROWS)] + [f"{NAME}_nor", f"{NAME}_nor_r0"]


def variant(name=NAME):
    return variants()[name]


def stick(design):
    """The static select S = ROW and COL comes first, so that PHASE, which arrives last,
    meets two devices in series rather than three.  The NAND2 stacks of PHASE and S
    alternate in direction so that neighbours share their VSS or WLB contact, and an even
    count ends on VSS where the inverter begins."""
    nmos = ["SB", f"ROW:{SELECT_DOWN}", "~SN", f"COL:{SELECT_DOWN}", "VSS", f"SB:{SELECT_DOWN}", "S|VSS"]
    pmos = ["SB", f"ROW:{SELECT_UP}", "VDD", f"COL:{SELECT_UP}", "SB|VDD", f"SB:{SELECT_UP}", "S|VDD"]
    for stack in range(design.stacks):
        if stack % 2 == 0:
            nmos += [f"S:{NAND_DOWN}", f"~N{stack}", f"PHASE:{NAND_DOWN}", "WLB"]
            pmos += [f"S:{NAND_UP}", "WLB", f"PHASE:{NAND_UP}", "VDD"]
        else:
            nmos += [f"PHASE:{NAND_DOWN}", f"~N{stack}", f"S:{NAND_DOWN}", "VSS"]
            pmos += [f"PHASE:{NAND_UP}", "WLB", f"S:{NAND_UP}", "VDD"]
    for finger in range(design.fingers):
        output = finger % 2 == 0
        nmos += [f"WLB:{OUTPUT_DOWN}", "WL" if output else "VSS"]
        pmos += [f"WLB:{OUTPUT_UP}", "WL" if output else "VDD"]
    return "  ".join(nmos), "  ".join(pmos)


HALF_PORTS = ["ROW", "COL", "PHASE", "WL", "VDD", "VSS"]

WELL_BOTTOM = FRAME.pmos_top - OUTPUT_UP - r.NWELL_PDIFF_ENCLOSURE

# metal 2 inputs in a channel left of the devices, one line per input at this pitch
LINE = r.VIA1
LINE_PITCH = LINE + 2 * r.VIA1_ENCLOSURE_END + r.M2_SPACE

# the decoder below lands each line on metal 3, whose pad keeps half a space off the left edge
FIRST_LINE = router.round_up(r.M3_SPACE // 2 + r.VIA2 // 2 + r.VIA2_M3_ENCLOSURE, r.GRID)


def channel(design):
    return line_x(design, design.inputs[-1]) + LINE // 2 + r.M2_SPACE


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


def route(design):
    """The logic router's steps, with the input tracks held free out to the channel."""
    slots, gates = router.parse(design.name, *stick(design))
    router.check_strips(design.name, slots, gates)
    width = router.place_columns(design.name, slots, gates, logic.X_GRID)
    routed = router.build_segments(design.name, slots, gates, HALF_PORTS)
    for token in ("PHASE", "ROW", "COL"):
        routed[token].left = FIRST_LINE - TRACK_END - channel(design)
    low, high, above = router.constraints(FRAME, slots, gates, routed)
    router.assign_tracks(design.name, FRAME, routed, low, high, above)
    return router.Route(design.name, FRAME, slots, gates, routed, width)


def line_x(design, name):
    return FIRST_LINE + LINE_PITCH * design.inputs.index(name)


def reach(design, result, token, shift, x):
    """The token's track stretched left to a via landing at x; no other segment may lie between."""
    segment = result.segments[token]
    y = result.frame.track_y(segment.track)
    box = Box(x - TRACK_END, y - TRACK_WIDTH // 2, segment.right + shift, y + TRACK_WIDTH // 2)
    for other in result.segments.values():
        if other is segment or other.track != segment.track:
            continue
        if other.left + shift < box.x1 + r.M1_SPACE and box.x0 < other.right + shift + r.M1_SPACE:
            raise router.RoutingError(f"{design.name}: {token} cannot reach x = {x} past {other.token}")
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


def build(name=NAME):
    design = variant(name)
    result = route(design)
    shift = channel(design)
    width = router.round_up(shift + result.width, r.GRID)
    cell = Cell(design.name)
    pen = Pen(cell)
    draw_rails(cell, pen, width)

    row_vias = []
    for upper in (False, True):
        half = Half(cell, shift, upper)
        logic.draw_diffusion(half, result, FRAME)
        logic.draw_gates(half, result, FRAME)
        logic.draw_columns(half, result, FRAME)
        column = "COL1" if upper else "COL0"
        output = "WL1" if upper else "WL0"

        # inputs out to their metal 2 lines in the channel
        stretched = {}
        for token, line in (("PHASE", "PHASE"), ("ROW", design.row_line), ("COL", column)):
            x = line_x(design, line)
            stretched[token] = reach(design, result, token, shift, x)
            y = half.y(result.frame.track_y(result.segments[token].track))
            pen.via1(x, y, vertical=False)
            if token == "ROW":
                row_vias.append(y)

        # output up to the word line on metal 3, on every other finger
        segment = result.segments["WL"]
        track_y = half.y(result.frame.track_y(segment.track))
        word_bottom, word_top = design.words[1 if upper else 0]
        word_y = (word_bottom + word_top) // 2
        drains = sorted({pin.x for pin in segment.pins if pin.kind in ("n", "p")})
        for x in drains[::2]:
            x += shift
            pen.via1(x, track_y, vertical=False)
            pen.via2(x, word_y)
            cell.rect("m2", x - LINE // 2, min(track_y, word_y), x + LINE // 2, max(track_y, word_y))
        left = drains[0] + shift - r.VIA2 // 2 - r.VIA2_M3_ENCLOSURE
        cell.rect("m3", left, word_bottom, width, word_top)
        cell.port(output, "m3", Box(left, word_bottom, width, word_top))

        for token, segment in result.segments.items():
            y = result.frame.track_y(segment.track)
            box = stretched.get(token) or Box(segment.left, y - TRACK_WIDTH // 2, segment.right, y + TRACK_WIDTH // 2)
            half.add("m1", box)
            if token not in HALF_PORTS and not is_supply(segment.net):
                cell.label(f"{segment.net}{1 if upper else 0}", "m1", half.place(box))

    # input lines run the full height so that drivers stacked in a bank join them; a
    # lone ROW stays inside the cell
    for name in design.inputs:
        x = line_x(design, name)
        if name == "ROW":
            bottom, top = min(row_vias) - r.VIA1 // 2, max(row_vias) + r.VIA1 // 2
        else:
            bottom, top = 0, HEIGHT
        cell.rect("m2", x - LINE // 2, bottom, x + LINE // 2, top)
        cell.port(name, "m2", Box(x - LINE // 2, bottom, x + LINE // 2, top))

    rail = FRAME.rail // 2
    cell.port("VDD", "m1", Box(0, MIDDLE - rail, width, MIDDLE + rail), use="power")
    for y in (0, HEIGHT):
        cell.port("VSS", "m1", Box(0, y - rail, width, y + rail), use="ground")
    cell.ports.sort(key=lambda item: design.ports.index(item.name))
    cell.boundary = Box(0, 0, width, HEIGHT)
    return cell
