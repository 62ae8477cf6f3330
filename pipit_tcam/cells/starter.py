from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import nand_pair
from .chain_edge import KEEP_OUT, LI_END, POLY_PAD, SHORT_END, draw_pull_down, pull_down_columns
from .latch import CONTACT_OFFSET, HALF_LI, gate, strap

NAME = "tcam_starter"
PORTS = ["EVAL", "PCHB", "ML0", "ML1", "VDD", "VSS"]

M2 = 200

# two pull-down fingers on the chain strip, ML | EVAL | VSS | EVAL | ML, and the precharge
# device above them on the same columns, whose well enclosure sets the left edge
WIDTH = SHORT_END + r.NWELL_PDIFF_ENCLOSURE - pull_down_columns(nand_pair.Floorplan(), 0)["node"]

# EVAL is contacted as far right as the keep-out allows, and PCHB one metal 2 space left of
# it, or further left where its li would come too close to the precharge supply strap
EVAL_X = WIDTH - KEEP_OUT - POLY_PAD // 2
PCHB_X = min(EVAL_X - M2 // 2 - r.M2_SPACE - r.VIA2 // 2,
             pull_down_columns(nand_pair.Floorplan(), WIDTH)["source"] - CONTACT_OFFSET)


def tap_strap(pen, tap_x, x, y):
    # as tall as the tap's li, to leave no notch beside it
    pen.rect("li", tap_x - HALF_LI, y - LI_END, x + HALF_LI, y + LI_END)


def draw_column(pen, plan):
    """One column in the lower-half frame: pull-down on ML and its precharge."""
    down = draw_pull_down(pen, plan, WIDTH, EVAL_X)
    pen.mcon(EVAL_X, down["contact_y"])
    pen.via1(EVAL_X, down["contact_y"])

    # precharge: ML | PCHB | VDD over the pull-down columns
    yp = plan.pmos_y
    contact_y = yp + nand_pair.PRECHARGE // 2
    node, supply = down["node"], down["source"]
    pen.rect("pdiff", node - SHORT_END, yp, supply + SHORT_END, yp + nand_pair.PRECHARGE)
    for x in (node, supply):
        pen.diff_contact("pdc", x, contact_y)
    strap(pen, node, plan.r_track, contact_y)
    strap(pen, supply, contact_y, plan.half_height)
    pen.mcon(supply, plan.half_height)

    # each column has its own PCHB contact, because a gate across the VDD rail would leave
    # no room for the well tap outside the keep-out
    pad_top = plan.pchb_y + POLY_PAD // 2
    gate(pen, down["gate_a"], yp - r.POLY_ENDCAP, pad_top)
    pen.poly_contact(PCHB_X, plan.pchb_y)
    pen.mcon(PCHB_X, plan.pchb_y)
    pen.via1(PCHB_X, plan.pchb_y)

    # substrate tap in the VSS rail
    pen.tap("psc", down["gate_a"], 0)
    tap_strap(pen, down["gate_a"], down["source"], 0)
    return down


def build(plan=nand_pair.Floorplan()):
    cell = Cell(NAME)
    lower = Pen(cell)
    upper = Pen(cell, axis=plan.half_height)
    down = draw_column(lower, plan)
    draw_column(upper, plan)
    hh, height, width = plan.half_height, plan.height, WIDTH

    # rails, well and well tap
    for y in (0, hh, height):
        cell.rect("m1", 0, y - plan.rail // 2, width, y + plan.rail // 2)
    cell.rect("nwell", 0, plan.pmos_y - r.NWELL_PDIFF_ENCLOSURE, width,
              height - plan.pmos_y + r.NWELL_PDIFF_ENCLOSURE)
    lower.tap("nsc", down["gate_a"], hh)
    tap_strap(lower, down["gate_a"], down["source"], hh)

    # PCHB: both columns meet in metal 2, which drops to the track
    column1_y = 2 * hh - plan.pchb_y
    cell.rect("m2", PCHB_X - r.VIA1 // 2, plan.pchb_y, PCHB_X + r.VIA1 // 2, column1_y)
    lower.via2(PCHB_X, plan.pchb_y)
    cell.rect("m3", 0, plan.pchb_y - r.M3_WIDTH // 2, width, plan.pchb_y + r.M3_WIDTH // 2)

    cell.rect("m2", EVAL_X - M2 // 2, 0, EVAL_X + M2 // 2, height)

    # ports
    mcon_pad = Box(-145, plan.r_track - 115, 145, plan.r_track + 115).moved(width, 0)
    cell.port("EVAL", "m2", Box(EVAL_X - M2 // 2, 0, EVAL_X + M2 // 2, height))
    cell.port("PCHB", "m3", Box(0, plan.pchb_y - 150, width, plan.pchb_y + 150))
    cell.port("ML0", "m1", mcon_pad)
    cell.port("ML1", "m1", mcon_pad.flipped_y(hh))
    cell.port("VDD", "m1", Box(0, hh - plan.rail // 2, width, hh + plan.rail // 2), use="power")
    for y in (0, height):
        cell.port("VSS", "m1", Box(0, y - plan.rail // 2, width, y + plan.rail // 2), use="ground")

    cell.boundary = Box(0, 0, width, height)
    return cell
