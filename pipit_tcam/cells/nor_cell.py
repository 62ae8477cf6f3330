from dataclasses import dataclass

from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from .latch import ACCESS, LatchRows, LENGTH, PITCH, STRIP_END, draw_latch, gate, hstrap, latch_columns, strap

NAME = "tcam_nor_cell"
REPLICA = "tcam_nor_replica"
REPLICA_IDLE = "tcam_nor_replica_idle"
PORTS = ["WL", "SL", "SLB", "BLX", "BLXB", "BLY", "BLYB", "ML", "VDD", "VSS"]

STACK = 420

# gate pitch of two series devices with no contact between them
SERIES_PITCH = LENGTH + r.POLY_SPACE


@dataclass(frozen=True)
class Floorplan(LatchRows):
    """Coordinates of one cell, nm, with VSS along the bottom edge and VDD along the top."""

    wl_contact_y: int = 295
    wl_y: int = 540
    ml_y: int = 1400

    margin: int = r.DIFF_SPACE // 2
    rail: int = 480
    m2: int = 200

    @property
    def height(self):
        return self.half_height

    @property
    def x_latch_left(self):
        return self.margin

    @property
    def stack_left(self):
        return latch_columns(self.x_latch_left)["right"] + r.DIFF_SPACE

    @property
    def stack_right(self):
        return self.stack_left + 2 * STRIP_END + 2 * PITCH + 2 * SERIES_PITCH

    @property
    def y_latch_left(self):
        return self.stack_right + r.DIFF_SPACE

    @property
    def width(self):
        return latch_columns(self.y_latch_left)["right"] + self.margin


def draw_stacks(pen, plan):
    """Both pull-down stacks on one strip, VSS | X | SL | ML | SLB | Y | VSS, with the
    match-line contact shared in the middle and no contact between series gates."""
    yn = plan.nmos_y
    contact_y = yn + STACK // 2
    left = plan.stack_left
    ml = left + STRIP_END + PITCH + SERIES_PITCH

    pen.rect("ndiff", left, yn, plan.stack_right, yn + STACK)
    pen.diff_contact("ndc", ml, contact_y)

    # the search-line contacts sit out from their gates, so that metal 2 clears the match-line via
    search_offset = r.VIA2 // 2 + r.M2_SPACE + r.VIA1 // 2
    search_gate = PITCH // 2
    bit_gate = search_gate + SERIES_PITCH
    pad = r.LICON // 2 + r.POLY_LICON_ENCLOSURE_END
    pad_height = r.LICON + 2 * r.POLY_LICON_ENCLOSURE
    bit_contact = search_gate + LENGTH // 2 + r.POLY_SPACE + pad

    sides = {}
    for side in (-1, 1):
        supply = ml + side * (bit_gate + PITCH // 2)
        pen.diff_contact("ndc", supply, contact_y)
        strap(pen, supply, 0, contact_y)
        pen.mcon(supply, 0)

        # the gate runs to the top of its offset contact pad to leave no notch in the poly
        gate(pen, ml + side * search_gate, yn - r.POLY_ENDCAP, plan.cross_high + pad_height // 2)
        search_x = ml + side * search_offset
        pen.poly_contact(search_x, plan.cross_high)
        pen.stack(search_x, plan.cross_high, "m2")

        gate(pen, ml + side * bit_gate, yn - r.POLY_ENDCAP, plan.cross_low)
        bit_x = ml + side * bit_contact
        pen.poly_contact(bit_x, plan.cross_low, li_vertical=False)
        sides[side] = dict(supply=supply, search=search_x, bit=bit_x)

    strap(pen, ml, contact_y, plan.ml_y)
    pen.stack(ml, plan.ml_y, "m3")
    return dict(ml=ml, left=sides[-1], right=sides[1])


def tie(pen, plan, x, supply):
    """Strap a storage node to a rail, so that a replica cell holds its value from power-up."""
    contact_y = plan.nmos_y + ACCESS // 2
    if supply == "VDD":
        strap(pen, x, contact_y, plan.height)
        pen.mcon(x, plan.height)
    else:
        strap(pen, x, 0, contact_y)
        pen.mcon(x, 0)


def build(plan=Floorplan(), name=NAME, stored=None):
    """`stored` ties both X and Y to one rail: VDD makes the replica's wired mismatch, in
    which one stack conducts whatever the key, and VSS a wired don't care."""
    cell = Cell(name)
    pen = Pen(cell)
    width, height = plan.width, plan.height

    # X is node1 of its latch and Y node0 of its own, so that both stored bits face the stacks
    x_latch = draw_latch(pen, plan, plan.x_latch_left)
    stacks = draw_stacks(pen, plan)
    y_latch = draw_latch(pen, plan, plan.y_latch_left)
    hstrap(pen, plan.cross_low, x_latch["node1"], stacks["left"]["bit"])
    hstrap(pen, plan.cross_low, stacks["right"]["bit"], y_latch["node0"])
    if stored is not None:
        tie(pen, plan, x_latch["node1"], stored)
        tie(pen, plan, y_latch["node0"], stored)

    # word line: poly under both latches and the stacks, strapped to metal 3 below the match line
    ml = stacks["ml"]
    wl_bottom, wl_top = plan.wl_poly
    pen.rect("poly", x_latch["wl0"] - LENGTH // 2, wl_bottom, y_latch["wl1"] + LENGTH // 2, wl_top)
    pen.poly_contact(ml, plan.wl_contact_y)
    strap(pen, ml, plan.wl_contact_y, plan.wl_y)
    pen.stack(ml, plan.wl_y, "m3")
    cell.rect("m3", 0, plan.wl_y - r.M3_WIDTH // 2, width, plan.wl_y + r.M3_WIDTH // 2)
    cell.rect("m3", 0, plan.ml_y - r.M3_WIDTH // 2, width, plan.ml_y + r.M3_WIDTH // 2)

    # rails, a substrate tap under the left stack supply and a well tap above the match line
    for y in (0, height):
        cell.rect("m1", 0, y - plan.rail // 2, width, y + plan.rail // 2)
    pen.tap("psc", stacks["left"]["supply"], 0)
    pen.tap("nsc", ml, height)
    pen.mcon(ml, height)
    well_tap = next(box for layer, box in reversed(cell.shapes) if layer == "ntap")
    cell.rect("nwell", 0, plan.pmos_y - r.NWELL_PDIFF_ENCLOSURE, width,
              well_tap.y1 + r.NWELL_NTAP_ENCLOSURE)

    # bitlines and search lines in metal 2, full height
    lines = {"SL": stacks["left"]["search"], "SLB": stacks["right"]["search"],
             "BLX": x_latch["bit1"], "BLXB": x_latch["bit0"],
             "BLY": y_latch["bit0"], "BLYB": y_latch["bit1"]}
    half = plan.m2 // 2
    for x in lines.values():
        cell.rect("m2", x - half, 0, x + half, height)

    def port(name, layer, box, use="signal"):
        cell.port(name, layer, box, use=use)

    port("WL", "m3", Box(0, plan.wl_y - r.M3_WIDTH // 2, width, plan.wl_y + r.M3_WIDTH // 2))
    for name in ("SL", "SLB", "BLX", "BLXB", "BLY", "BLYB"):
        port(name, "m2", Box(lines[name] - half, 0, lines[name] + half, height))
    port("ML", "m3", Box(0, plan.ml_y - r.M3_WIDTH // 2, width, plan.ml_y + r.M3_WIDTH // 2))
    port("VDD", "m1", Box(0, height - plan.rail // 2, width, height + plan.rail // 2), use="power")
    port("VSS", "m1", Box(0, -plan.rail // 2, width, plan.rail // 2), use="ground")

    cell.boundary = Box(0, 0, width, height)
    return cell


def build_array(rows=2, bits=2, plan=Floorplan()):
    """Cells abutted left to right along the match line, with odd rows mirrored so that
    neighbouring rows share a rail."""
    unit = build(plan)
    width, height = plan.width, plan.height
    cell = Cell(f"{NAME}_{rows}x{bits}")
    for row in range(rows):
        mirrored = row % 2 == 1
        y = (row + 1) * height if mirrored else row * height
        for bit in range(bits):
            cell.place(unit, f"xr{row}b{bit}", bit * width, y, flip_y=mirrored)

    def port(name, layer, box, use="signal"):
        cell.add(layer, box)
        cell.port(name, layer, box, use=use)

    total = bits * width
    unit_ports = {port.name: port.box for port in unit.ports}
    for row in range(rows):
        for name in ("WL", "ML"):
            box = unit_ports[name]
            if row % 2:
                box = box.flipped_y().moved(0, (row + 1) * height)
            else:
                box = box.moved(0, row * height)
            port(f"{name}_R{row}", "m3", Box(0, box.y0, total, box.y1))
    for bit in range(bits):
        for name in ("SL", "SLB", "BLX", "BLXB", "BLY", "BLYB"):
            box = unit_ports[name]
            port(f"{name}_B{bit}", "m2", Box(bit * width + box.x0, 0, bit * width + box.x1, rows * height))

    rail = plan.rail // 2
    for y in range(1, rows + 1, 2):
        port("VDD", "m1", Box(0, y * height - rail, total, y * height + rail), use="power")
    for y in range(0, rows + 1, 2):
        port("VSS", "m1", Box(0, y * height - rail, total, y * height + rail), use="ground")

    cell.boundary = Box(0, 0, total, rows * height)
    return cell


def build_replica():
    return build(name=REPLICA, stored="VDD")


def build_replica_idle():
    return build(name=REPLICA_IDLE, stored="VSS")
