from dataclasses import dataclass

from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import nand_pair
from .latch import CONTACT_OFFSET, LENGTH, PITCH, STRIP_END, gate, hstrap, strap

NAME = "tcam_partial_match"
PORTS = ["PCHB", "ML0A", "ML1A", "ML0B", "ML1B", "P0", "P1", "VDD", "VSS"]

SMALL = 420
FINGER = 840
KEEPER_LENGTH = 1000

# a pair's R contact column and pad poke into the left edge
PAIR_CLEARANCE = 300

# metal 1 strips that cross the right edge into the main match
STRIP = 230
P_TRACK = 2600

TRACK = 230
KEEPER_TO_CONTACT = KEEPER_LENGTH // 2 + r.LICON_GATE_SPACE + r.LICON // 2


@dataclass(frozen=True)
class Floorplan:
    """Rows of the lower (column 0) half, nm; the upper half is its mirror image."""

    pair: nand_pair.Floorplan = nand_pair.Floorplan()

    # nMOS row close to the VSS rail, with its gate end caps half a poly space inside the edge
    nmos_y: int = r.POLY_SPACE // 2 + r.POLY_ENDCAP
    via_y: int = 800
    gate_y: int = 2035
    bridge_y: int = 3290

    @property
    def ml_y(self):
        return self.pair.r_track

    @property
    def pmos_y(self):
        return self.pair.pmos_y

    @property
    def ncontact_y(self):
        return self.nmos_y + SMALL // 2

    @property
    def pcontact_y(self):
        return self.pmos_y + SMALL // 2

    @property
    def upper_contact_y(self):
        return self.pmos_y + FINGER - STRIP_END

    @property
    def pchb_contact_y(self):
        # clear of the end caps of the keeper and inverter gates beside the precharge gate
        return self.pmos_y + SMALL + r.POLY_ENDCAP + r.POLY_SPACE + (r.LICON + 2 * r.POLY_LICON_ENCLOSURE) // 2

    @property
    def columns(self):
        """x of the contact columns and gates.  The pMOS strip reads, left to right,
        KA | MKPA | VDD | MPA | MLA | MKA | VDD | MOPA | N | MOPB | P | MOPB | N | MOPA | VDD |
        MKB | MLB | MPB | VDD | MKPB | KB, and the nMOS devices sit under their partners."""
        x = {}
        x["ka"] = PAIR_CLEARANCE + STRIP_END
        x["mkpa"] = x["ka"] + PITCH // 2
        x["supply_a"] = x["ka"] + PITCH
        x["mpa"] = x["supply_a"] + PITCH // 2
        x["mla"] = x["supply_a"] + PITCH
        x["mka"] = x["mla"] + KEEPER_TO_CONTACT

        # the tall NOR strip starts one poly space past the keeper, with room for two
        # contacts in its supply column
        x["wide_left"] = x["mka"] + KEEPER_LENGTH // 2 + r.POLY_DIFF_SPACE
        x["supply_left"] = x["wide_left"] + r.LICON // 2 + r.DIFF_LICON_ENCLOSURE
        x["ga1"] = x["supply_left"] + PITCH // 2
        x["n1"] = x["supply_left"] + PITCH
        x["gb1"] = x["n1"] + PITCH // 2
        x["p"] = x["n1"] + PITCH
        x["gb2"] = x["p"] + PITCH // 2
        x["n2"] = x["p"] + PITCH
        x["ga2"] = x["n2"] + PITCH // 2
        x["supply_right"] = x["n2"] + PITCH
        x["wide_right"] = x["supply_right"] + r.LICON // 2 + r.DIFF_LICON_ENCLOSURE

        x["mkb"] = x["wide_right"] + r.POLY_DIFF_SPACE + KEEPER_LENGTH // 2
        x["mlb"] = x["mkb"] + KEEPER_TO_CONTACT
        x["mpb"] = x["mlb"] + PITCH // 2
        x["supply_b"] = x["mlb"] + PITCH
        x["mkpb"] = x["supply_b"] + PITCH // 2
        x["kb"] = x["supply_b"] + PITCH

        # the nMOS of inverter A sits further in, clear of a pair's chain column at the edge
        x["ka_n"] = 2 * STRIP_END + r.DIFF_SPACE
        x["mkna"] = x["ka_n"] + PITCH // 2
        x["supply_a_n"] = x["ka_n"] + PITCH
        return x

    @property
    def width(self):
        # the n-well ends at the edge when the cell stands alone
        return self.columns["kb"] + STRIP_END + r.NWELL_PDIFF_ENCLOSURE

    @property
    def height(self):
        return self.pair.height


def keeper(pen, x, plan):
    left, right = x - KEEPER_LENGTH // 2, x + KEEPER_LENGTH // 2
    pen.rect("poly", left, plan.pmos_y - r.POLY_ENDCAP, right, plan.pmos_y + SMALL + r.POLY_ENDCAP)

    # gate contact below the strip, joined to the gate by a neck
    pen.poly_contact(x, plan.gate_y)
    pen.rect("poly", x - LENGTH // 2, plan.gate_y, x + LENGTH // 2, plan.pmos_y - r.POLY_ENDCAP)
    pen.mcon(x, plan.gate_y, m1_vertical=False)


def draw_column(pen, plan):
    """One column in the lower-half frame: precharge, keeper and keeper inverter on each
    chain end, and the NOR of the two ends."""
    x = plan.columns
    yn, yp = plan.nmos_y, plan.pmos_y
    nc, pc, upper = plan.ncontact_y, plan.pcontact_y, plan.upper_contact_y
    top_small = yp + SMALL + r.POLY_ENDCAP
    top_wide = yp + FINGER + r.POLY_ENDCAP
    bottom = yn - r.POLY_ENDCAP

    # pMOS strip, tall under the NOR
    pen.rect("pdiff", x["ka"] - STRIP_END, yp, x["kb"] + STRIP_END, yp + SMALL)
    pen.rect("pdiff", x["wide_left"], yp, x["wide_right"], yp + FINGER)
    for key in ("ka", "supply_a", "mla", "mlb", "supply_b", "kb"):
        pen.diff_contact("pdc", x[key], pc)
    for key in ("supply_left", "n1", "p", "n2", "supply_right"):
        pen.diff_contact("pdc", x[key], pc)
        pen.diff_contact("pdc", x[key], upper)
        strap(pen, x[key], pc, upper)

    # nMOS strips: KA | MKNA | VSS, VSS | MONA | P | MONB | VSS, VSS | MKNB | KB
    for first, last in (("ka_n", "supply_a_n"), ("supply_left", "p"), ("supply_b", "kb")):
        pen.rect("ndiff", x[first] - STRIP_END, yn, x[last] + STRIP_END, yn + SMALL)
    for key in ("ka_n", "supply_a_n", "supply_left", "n1", "p", "supply_b", "kb"):
        pen.diff_contact("ndc", x[key], nc)
    for key in ("supply_a_n", "supply_left", "p", "supply_b"):
        strap(pen, x[key], 0, nc)
        pen.mcon(x[key], 0)

    # gates shared by an nMOS and a pMOS device, the inverter A pair joined at its contact
    for key, top in (("ga1", top_wide), ("gb1", top_wide), ("mkpb", top_small)):
        gate(pen, x[key], bottom, top)
    gate(pen, x["mkna"], bottom, plan.ml_y)
    gate(pen, x["mkpa"], plan.ml_y, top_small)

    # supplies of the pMOS strip
    for key in ("supply_a", "supply_left", "supply_right", "supply_b"):
        strap(pen, x[key], pc, plan.pair.half_height)
        pen.mcon(x[key], plan.pair.half_height)

    # keeper inverters, output strapped from the nMOS to the pMOS drain
    strap(pen, x["ka_n"], nc, plan.via_y)
    hstrap(pen, plan.via_y, x["ka"], x["ka_n"])
    strap(pen, x["ka"], plan.via_y, pc)
    strap(pen, x["kb"], nc, pc)
    for out, side in (("ka", 1), ("kb", -1)):
        pen.poly_contact(x[out] + side * CONTACT_OFFSET, plan.ml_y, poly_wide=False)
        pen.mcon(x[out] + side * CONTACT_OFFSET, plan.ml_y, m1_vertical=False)
        pen.mcon(x[out], plan.gate_y, m1_vertical=False)

    # weak keepers, gate from the inverter output in metal 1
    for key, out in (("mka", "ka"), ("mkb", "kb")):
        keeper(pen, x[key], plan)
        hstrap(pen, plan.gate_y, x[out], x[key], "m1", TRACK)

    # precharge, gate running up to the column 1 device and contacted once below the rail
    for key in ("mpa", "mpb"):
        gate(pen, x[key], yp - r.POLY_ENDCAP, plan.pair.half_height)

    # chain ends down to their metal 1 tracks
    for key in ("mla", "mlb"):
        strap(pen, x[key], plan.ml_y, pc)
        pen.mcon(x[key], plan.ml_y, m1_vertical=False)

    # NOR inputs: A fingers contacted on the ML track, B fingers joined by a bar
    pen.poly_contact(x["ga1"], plan.ml_y, poly_wide=False)
    gate(pen, x["ga2"], plan.ml_y, top_wide)
    pen.poly_contact(x["ga2"], plan.ml_y, poly_wide=False)
    for key in ("ga1", "ga2"):
        pen.mcon(x[key], plan.ml_y, m1_vertical=False)
    gate(pen, x["gb2"], plan.gate_y - LENGTH // 2, top_wide)
    hstrap(pen, plan.gate_y, x["gb1"], x["gb2"], "poly", LENGTH)
    pen.poly_contact(x["p"], plan.gate_y)
    pen.mcon(x["p"], plan.gate_y, m1_vertical=False)

    # series node of the NOR pull-up, across the P column
    for key in ("n1", "n2"):
        pen.mcon(x[key], plan.bridge_y, m1_vertical=False)
    hstrap(pen, plan.bridge_y, x["n1"], x["n2"], "m1", TRACK)

    # NOR output: pull-down drain up through metal 2 to the output strip
    strap(pen, x["n1"], nc, plan.via_y)
    pen.mcon(x["n1"], plan.via_y, m1_vertical=False)
    pen.via1(x["n1"], plan.via_y, vertical=False)
    pen.via1(x["n1"], P_TRACK)
    pen.rect("m2", x["n1"] - r.VIA1 // 2, plan.via_y, x["n1"] + r.VIA1 // 2, P_TRACK)
    pen.mcon(x["p"], P_TRACK)
    pen.rect("m1", x["n1"] - r.VIA1 // 2, P_TRACK - STRIP // 2, plan.width, P_TRACK + STRIP // 2)

    # chain ends on metal 1 from each edge, B climbing past the end of A to its bar contact
    half = TRACK // 2
    a_end = x["ga2"] + (r.MCON + 2 * r.M1_MCON_ENCLOSURE_END) // 2
    jog = a_end + r.M1_SPACE + half
    pen.rect("m1", 0, plan.ml_y - half, a_end, plan.ml_y + half)
    pen.rect("m1", jog - half, plan.ml_y - half, plan.width, plan.ml_y + half)
    pen.rect("m1", jog - half, plan.ml_y - half, jog + half, plan.gate_y + half)
    hstrap(pen, plan.gate_y, x["p"], jog, "m1", TRACK)
    return x


def build(plan=Floorplan()):
    cell = Cell(NAME)
    lower = Pen(cell)
    upper = Pen(cell, axis=plan.pair.half_height)
    x = draw_column(lower, plan)
    draw_column(upper, plan)
    hh, height, width = plan.pair.half_height, plan.height, plan.width
    rail = plan.pair.rail // 2

    # rails, substrate taps under the keepers and well taps in the NOR supply columns
    for y in (0, hh, height):
        cell.rect("m1", 0, y - rail, width, y + rail)
    for key in ("mka", "mkb"):
        for pen in (lower, upper):
            pen.tap("psc", x[key], 0)
            pen.mcon(x[key], 0)
    for key in ("supply_left", "supply_right"):
        lower.tap("nsc", x[key], hh)
    well = plan.pmos_y - r.NWELL_PDIFF_ENCLOSURE
    cell.rect("nwell", 0, well, width, height - well)

    # precharge gates, contacted above the strips and strapped to metal 3
    pchb_y = plan.pair.pchb_y
    for key, side in (("supply_a", 1), ("supply_b", -1)):
        contact_x = x[key] + side * CONTACT_OFFSET
        lower.poly_contact(contact_x, plan.pchb_contact_y)
        gate_x = x["mpa"] if side > 0 else x["mpb"]
        lower.rect("poly", min(gate_x, contact_x), plan.pchb_contact_y - LENGTH // 2,
                   max(gate_x, contact_x), plan.pchb_contact_y + LENGTH // 2)
        strap(lower, contact_x, pchb_y, plan.pchb_contact_y)
        lower.stack(contact_x, pchb_y, "m3", vertical=False)
    lower.rect("m3", 0, pchb_y - r.M3_WIDTH // 2, width, pchb_y + r.M3_WIDTH // 2)

    # ports
    def port(name, layer, box, direction="inout", use="signal"):
        cell.port(name, layer, box, direction=direction, use=use)

    port("PCHB", "m3", Box(0, pchb_y - r.M3_WIDTH // 2, width, pchb_y + r.M3_WIDTH // 2), "input")
    left_pad = Box(0, plan.ml_y - STRIP // 2, 2 * STRIP_END, plan.ml_y + STRIP // 2)
    right_pad = left_pad.moved(width - left_pad.x1, 0)
    output = Box(right_pad.x0, P_TRACK - STRIP // 2, width, P_TRACK + STRIP // 2)
    port("ML0A", "m1", left_pad)
    port("ML1A", "m1", left_pad.flipped_y(hh))
    port("ML0B", "m1", right_pad)
    port("ML1B", "m1", right_pad.flipped_y(hh))
    port("P0", "m1", output, "output")
    port("P1", "m1", output.flipped_y(hh), "output")
    port("VDD", "m1", Box(0, hh - rail, width, hh + rail), use="power")
    for y in (0, height):
        port("VSS", "m1", Box(0, y - rail, width, y + rail), use="ground")

    cell.boundary = Box(0, 0, width, height)
    return cell
