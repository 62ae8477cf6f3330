from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import nand_pair
from .chain_edge import KEEP_OUT, POLY_PAD, SHORT_END, contact_rows, draw_pull_down, pull_down_columns
from .latch import LENGTH, PITCH, gate, hstrap, strap

NAME = "tcam_repeater"
PORTS = ["PCHB", "ML0L", "ML0R", "ML1L", "ML1R", "VDD", "VSS"]

# device widths, nm
PULL_UP = 1260
INVERTER_DOWN = 420
PRECHARGE = nand_pair.PRECHARGE

# the PCHB contacts sit outside the precharge gates, far enough out to clear the wide
# pull-up diffusion (licon.9)
PCHB_STEP = 170


def pull_up_fingers():
    return 2 if PULL_UP >= 2 * PRECHARGE else 1


def columns(plan=nand_pair.Floorplan()):
    """Columns of the p strip, ML_L | PCHB | VDD | ML_L | G | ML_L | VDD | PCHB | ML_R.
    A pull-up too narrow for two fingers gets one, and the strip breaks after G."""
    fingers = pull_up_fingers()
    finger = PULL_UP // fingers
    if finger < PRECHARGE:
        raise ValueError(f"a {PULL_UP} nm pull-up is narrower than the {PRECHARGE} nm strip it sits on")

    # a wide pull-up diffusion keeps its gate extension and poly spacing to the precharge gates
    step = LENGTH + r.POLY_DIFF_SPACE + r.DIFF_GATE_EXTENSION if finger > PRECHARGE else PITCH

    x = dict(fingers=fingers, finger=finger)
    x["input"] = KEEP_OUT + SHORT_END
    x["input_precharge"] = x["input"] + PITCH // 2
    x["supply_a"] = x["input_precharge"] + PITCH // 2
    x["pull_up_a"] = x["input_precharge"] + step
    x["g"] = x["pull_up_a"] + PITCH // 2
    if fingers == 2:
        x["pull_up_b"] = x["g"] + PITCH // 2
        x["output_precharge"] = x["pull_up_b"] + step
        x["supply_b"] = x["output_precharge"] - PITCH // 2
    else:
        x["g_end"] = x["g"] + SHORT_END
        x["supply_b"] = x["g_end"] + r.DIFF_SPACE + SHORT_END
        x["output_precharge"] = x["supply_b"] + PITCH // 2
    x["output"] = x["output_precharge"] + PITCH // 2

    # below the strip, the inverter pull-down's gate keeps a poly space from the input
    # precharge contact, and the output pull-down a diffusion space from the inverter
    inverter_drain = x["input_precharge"] + POLY_PAD // 2 + r.POLY_SPACE + LENGTH // 2 + PITCH // 2
    pull_down_node = inverter_drain + 2 * SHORT_END + r.DIFF_SPACE
    x["width"] = max(x["output"] + SHORT_END + KEEP_OUT, pull_down_node - pull_down_columns(plan, 0)["node"])
    return x


def draw_pull_ups(pen, plan, x):
    """Input and output precharge and the inverter pull-up, on one p strip."""
    yp = plan.pmos_y
    contact_y = yp + PRECHARGE // 2
    gates = [x["pull_up_a"]] + ([x["pull_up_b"]] if x["fingers"] == 2 else [])
    finger_left = gates[0] - LENGTH // 2 - r.DIFF_GATE_EXTENSION
    finger_right = gates[-1] + LENGTH // 2 + r.DIFF_GATE_EXTENSION
    if x["fingers"] == 2:
        pen.rect("pdiff", x["input"] - SHORT_END, yp, x["output"] + SHORT_END, yp + PRECHARGE)
    else:
        pen.rect("pdiff", x["input"] - SHORT_END, yp, x["g_end"], yp + PRECHARGE)
        pen.rect("pdiff", x["supply_b"] - SHORT_END, yp, x["output"] + SHORT_END, yp + PRECHARGE)
        finger_right = x["g_end"]
    top = yp + x["finger"]
    pen.rect("pdiff", finger_left, yp, finger_right, top)

    for key in ("input", "supply_a", "supply_b", "output"):
        pen.diff_contact("pdc", x[key], contact_y)
    rows = contact_rows(yp, x["finger"])
    for y in rows:
        pen.diff_contact("pdc", x["g"], y)

    # precharge gates run across the VDD rail into the other column's strip
    for key in ("input_precharge", "output_precharge"):
        gate(pen, x[key], yp - r.POLY_ENDCAP, plan.half_height)

    # pull-up gates, joined above the strip when there are two
    bar_bottom = top + r.POLY_ENDCAP
    for position in gates:
        gate(pen, position, yp - r.POLY_ENDCAP, bar_bottom + (LENGTH if len(gates) == 2 else 0))
    if len(gates) == 2:
        pen.rect("poly", gates[0] - LENGTH // 2, bar_bottom, gates[1] + LENGTH // 2, bar_bottom + LENGTH)

    for key in ("supply_a", "supply_b"):
        strap(pen, x[key], contact_y, plan.half_height)
        pen.mcon(x[key], plan.half_height)
    return rows


def draw_column(pen, plan, x):
    """One repeater in the lower-half frame."""
    width = x["width"]
    rows = draw_pull_ups(pen, plan, x)
    p_row = plan.pmos_y + PRECHARGE // 2

    # output pull-down on the next pair's L column, its gates contacted from G
    down = draw_pull_down(pen, plan, width, pull_down_columns(plan, width)["node"])

    # inverter pull-down: VSS | ML_L | G, as far right as the pull-down's diffusion allows
    top = plan.chain_top
    bottom = top - INVERTER_DOWN
    drain = min(x["g"], down["left"] - r.DIFF_SPACE - SHORT_END)
    inverter_gate = drain - PITCH // 2
    source = drain - PITCH
    row = (top + bottom) // 2
    pen.rect("ndiff", source - SHORT_END, bottom, drain + SHORT_END, top)
    pen.diff_contact("ndc", source, row)
    pen.diff_contact("ndc", drain, row)
    strap(pen, source, 0, row)
    pen.mcon(source, 0)
    pen.tap("psc", source, 0)

    # input node: metal 1 from the left pad, li up to the input precharge and across to
    # the gate contact, poly on to the inverter gates
    gate_row = down["contact_y"]
    pen.at("m1", 0, plan.r_track, 290, 230)
    hstrap(pen, plan.r_track, 0, x["input"], "m1", r.M1_WIDTH)
    pen.mcon(x["input"], plan.r_track)
    strap(pen, x["input"], plan.r_track, p_row)
    pen.poly_contact(x["input_precharge"], gate_row, poly_wide=False, li_vertical=False)
    hstrap(pen, gate_row, x["input"], x["input_precharge"])
    gate(pen, inverter_gate, bottom - r.POLY_ENDCAP, gate_row + LENGTH // 2)
    gate(pen, x["pull_up_a"], gate_row - LENGTH // 2, plan.pmos_y)
    pen.rect("poly", x["input_precharge"], gate_row - LENGTH // 2,
             max(inverter_gate, x["pull_up_a"]) + LENGTH // 2, gate_row + LENGTH // 2)

    # G: inverter drains to the pull-down gate contact
    strap(pen, drain, row, gate_row)
    strap(pen, x["g"], gate_row, rows[-1])
    hstrap(pen, gate_row, drain, down["node"])

    # output node: precharge drain down to the pull-down's metal 1
    pen.mcon(x["output"], p_row)
    pen.rect("m1", x["output"] - r.M1_WIDTH // 2, plan.r_track, x["output"] + r.M1_WIDTH // 2, p_row)
    return down


def build(plan=nand_pair.Floorplan()):
    x = columns(plan)
    cell = Cell(NAME)
    lower = Pen(cell)
    upper = Pen(cell, axis=plan.half_height)
    draw_column(lower, plan, x)
    draw_column(upper, plan, x)
    hh, height, width = plan.half_height, plan.height, x["width"]

    # rails, well and well tap
    for y in (0, hh, height):
        cell.rect("m1", 0, y - plan.rail // 2, width, y + plan.rail // 2)
    cell.rect("nwell", 0, plan.pmos_y - r.NWELL_PDIFF_ENCLOSURE, width,
              height - plan.pmos_y + r.NWELL_PDIFF_ENCLOSURE)
    lower.tap("nsc", x["g"], hh)
    lower.mcon(x["g"], hh)

    # PCHB, shared by both columns, strapped to metal 3 beside each precharge gate
    for contact_x in (x["input_precharge"] - PCHB_STEP, x["output_precharge"] + PCHB_STEP):
        lower.poly_contact(contact_x, plan.pchb_y, poly_wide=False)
        lower.stack(contact_x, plan.pchb_y, "m3")
    cell.rect("m3", 0, plan.pchb_y - r.M3_WIDTH // 2, width, plan.pchb_y + r.M3_WIDTH // 2)

    # ports
    pad = Box(-145, plan.r_track - 115, 145, plan.r_track + 115)
    cell.port("PCHB", "m3", Box(0, plan.pchb_y - 150, width, plan.pchb_y + 150))
    cell.port("ML0L", "m1", pad)
    cell.port("ML0R", "m1", pad.moved(width, 0))
    cell.port("ML1L", "m1", pad.flipped_y(hh))
    cell.port("ML1R", "m1", pad.flipped_y(hh).moved(width, 0))
    cell.port("VDD", "m1", Box(0, hh - plan.rail // 2, width, hh + plan.rail // 2), use="power")
    for y in (0, height):
        cell.port("VSS", "m1", Box(0, y - plan.rail // 2, width, y + plan.rail // 2), use="ground")

    cell.boundary = Box(0, 0, width, height)
    return cell
