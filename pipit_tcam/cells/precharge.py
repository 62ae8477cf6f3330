from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import logic, logic_router as router
from .logic_router import Frame, is_supply
from .nor_cell import Floorplan as NorFloorplan

NAME = "tcam_precharge"
REPLICA_NAME = "tcam_precharge_replica"
PORTS = ["PREB", "ML", "MLS", "VDD", "VSS"]

# devices, nm: precharge, keeper (long and weak against one stack), two inverters
PRECHARGE = 840
KEEPER, KEEPER_LENGTH = 420, 450
SENSE_P, SENSE_N = 840, 420
OUTPUT_P, OUTPUT_N = 840, 420

# the replica row carries one more gate on its match line, so that it always falls
# after the slowest one-bit mismatch of a real word
LOAD, LOAD_LENGTH = 420, 450

NOR = NorFloorplan()
FRAME = Frame(NOR.height, rail=NOR.rail)

# the well edge continues the NOR cell's, which the cell abuts
WELL_BOTTOM = NOR.pmos_y - r.NWELL_PDIFF_ENCLOSURE
WELL_TOP = FRAME.height + FRAME.tap_half + r.NWELL_NTAP_ENCLOSURE

# MLS leaves on metal 3 above the match line, clear of the WL and ML tracks of the row
MLS_Y = 2600
M3_PAD = r.VIA2 + 2 * r.VIA2_M3_ENCLOSURE
HALF_M2 = r.VIA2 // 2


def sticks(load=False):
    nmos = (f"MLS  MLB:{OUTPUT_N}  VSS  ML:{SENSE_N}  "
            + (f"MLB|VSS  ML:{LOAD}x{LOAD_LENGTH}  VSS" if load else "MLB  .  .")
            + "  .  .")
    pmos = (f"MLS  MLB:{OUTPUT_P}  VDD  ML:{SENSE_P}  MLB|ML  MLB:{KEEPER}x{KEEPER_LENGTH}  VDD  "
            f"PREB:{PRECHARGE}  ML")
    return nmos, pmos


def route(load=False):
    name = REPLICA_NAME if load else NAME
    return router.route(name, *sticks(load), PORTS, FRAME, logic.X_GRID)


def draw_rails(cell, pen, width):
    height = FRAME.height
    for y in (0, height):
        cell.rect("m1", 0, y - FRAME.rail // 2, width, y + FRAME.rail // 2)
        cell.rect("li", 0, y - r.LI_WIDTH // 2, width, y + r.LI_WIDTH // 2)
    cell.rect("ptap", 0, -FRAME.tap_half, width, FRAME.tap_half)
    cell.rect("ntap", logic.TAP_INSET, height - FRAME.tap_half, width - logic.TAP_INSET, height + FRAME.tap_half)
    cell.rect("nwell", 0, WELL_BOTTOM, width, WELL_TOP)
    for x in logic.tap_columns(width):
        pen.at("psc", x, 0, r.LICON, r.LICON)
        pen.at("nsc", x, height, r.LICON, r.LICON)
        for y in (0, height):
            pen.at("mcon", x, y, r.MCON, r.MCON)


def build(load=False):
    result = route(load)
    width, height = result.width, FRAME.height
    cell = Cell(REPLICA_NAME if load else NAME)
    pen = Pen(cell)

    draw_rails(cell, pen, width)
    logic.draw_diffusion(pen, result, FRAME)
    logic.draw_gates(pen, result, FRAME)
    logic.draw_columns(pen, result, FRAME)
    for segment in result.segments.values():
        cell.add("m1", logic.track_box(result, segment))

    # match line: metal 3 across the cell at the NOR cell's height, reached by a metal 2 jog
    ml_x, ml_track = result.access("ML")
    pen.via1(ml_x, ml_track, vertical=False)
    pen.rect("m2", ml_x - HALF_M2, NOR.ml_y, ml_x + HALF_M2, ml_track)
    pen.via2(ml_x, NOR.ml_y)
    ml = Box(0, NOR.ml_y - r.M3_WIDTH // 2, width, NOR.ml_y + r.M3_WIDTH // 2)
    cell.add("m3", ml)

    # precharge gate on metal 2, full height, so that it passes from row to row
    preb_x, preb_track = result.access("PREB")
    pen.via1(preb_x, preb_track, vertical=False)
    preb = Box(preb_x - HALF_M2, 0, preb_x + HALF_M2, height)
    cell.add("m2", preb)

    # sense output up to metal 3 and out on the far side
    mls_x, mls_track = result.access("MLS")
    pen.via1(mls_x, mls_track, vertical=False)
    pen.rect("m2", mls_x - HALF_M2, mls_track, mls_x + HALF_M2, MLS_Y)
    pen.via2(mls_x, MLS_Y)
    mls = Box(mls_x - M3_PAD // 2, MLS_Y - M3_PAD // 2, width, MLS_Y + M3_PAD // 2)
    cell.add("m3", mls)

    cell.port("PREB", "m2", preb)
    cell.port("ML", "m3", ml)
    cell.port("MLS", "m3", mls)
    cell.port("VDD", "m1", logic.rail_box(FRAME, width, "VDD"), use="power")
    cell.port("VSS", "m1", logic.rail_box(FRAME, width, "VSS"), use="ground")
    for segment in result.segments.values():
        if segment.net not in PORTS and not is_supply(segment.net):
            cell.label(segment.net, "m1", logic.track_box(result, segment))

    cell.boundary = Box(0, 0, width, height)
    return cell
