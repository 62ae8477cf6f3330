from dataclasses import dataclass

from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from .latch import (ACCESS, LatchRows, CONTACT_OFFSET, HALF_LI, LENGTH, PITCH, PULL_UP, STRIP_END, draw_latch, gate,
                    hstrap, latch_columns, strap)

NAME = "tcam_nand_pair"
PORTS = ["WL0", "WL1", "PCHB", "SL", "SLB", "BLV", "BLVB", "BLM", "BLMB",
         "ML0L", "ML0R", "ML1L", "ML1R", "VDD", "VSS"]

COMPARE = 420
CHAIN = 1260
PRECHARGE = 420

@dataclass(frozen=True)
class Floorplan(LatchRows):
    """Coordinates of the lower (column 0) half, nm; the upper half is its mirror image."""

    wl_y: int = 510
    wl_contact_y: int = 295
    vb_track: int = 1830
    g_track: int = 2230
    sl_jog: int = 3150
    pchb_y: int = 3255
    m_contact_y: int = 2000

    # the chain strip hangs down from here, past the bottom of the latch rows
    chain_top: int = 1640

    mask_x: int = 2 * PITCH + STRIP_END + r.DIFF_SPACE

    rail: int = 480

    @property
    def chain_bottom(self):
        return self.chain_top - CHAIN

    @property
    def chain_contacts(self):
        """Contact rows of a chain column, bottom to top, the top one on the R track."""
        top = self.chain_top - STRIP_END
        span = top - (self.chain_bottom + STRIP_END)
        steps = span // (r.LICON + r.LICON_SPACE)
        if steps == 0:
            return (top,)
        step = span // steps // r.GRID * r.GRID
        return tuple(top - index * step for index in range(steps, -1, -1))

    @property
    def r_track(self):
        return self.chain_contacts[-1]

    @property
    def link_y(self):
        return self.chain_contacts[0]

    @property
    def height(self):
        return 2 * self.half_height

    @property
    def compare_x(self):
        return latch_columns(self.mask_x)["right"] + r.DIFF_SPACE

    @property
    def value_x(self):
        return self.compare_x + 2 * PITCH + 2 * STRIP_END + r.DIFF_SPACE

    @property
    def width(self):
        return latch_columns(self.value_x)["right"] + r.DIFF_SPACE + STRIP_END


def draw_compare(pen, plan, left):
    """Two transmission gates on shared poly columns: n strip SLB | VB | G | V | SL,
    p strip SL | VB | G | V | SLB."""
    yn, yp = plan.nmos_y, plan.pmos_y
    t0 = left + STRIP_END
    t1 = t0 + PITCH
    t2 = t1 + PITCH
    right = t2 + STRIP_END
    contact_y = yn + COMPARE // 2
    pcontact_y = yp + COMPARE // 2

    pen.rect("ndiff", left, yn, right, yn + COMPARE)
    pen.rect("pdiff", left, yp, right, yp + COMPARE)
    for x in (t0 + PITCH // 2, t1 + PITCH // 2):
        gate(pen, x, yn - r.POLY_ENDCAP, yp + COMPARE + r.POLY_ENDCAP)
    for x in (t0, t1, t2):
        pen.diff_contact("ndc", x, contact_y)
        pen.diff_contact("pdc", x, pcontact_y)
    strap(pen, t1, contact_y, pcontact_y)

    vb_x = t1 - CONTACT_OFFSET
    v_x = t1 + CONTACT_OFFSET
    pen.poly_contact(vb_x, plan.vb_track)
    pen.poly_contact(v_x, plan.cross_high)

    # n side straight to the search lines, p side crossed over in metal 1 and li
    for x in (t0, t2):
        pen.mcon(x, contact_y)
        pen.via1(x, contact_y)
    pen.mcon(t0, pcontact_y, m1_vertical=False)
    hstrap(pen, pcontact_y, t0, t2, "m1", r.M1_WIDTH)
    pen.via1(t2, pcontact_y, vertical=False)
    strap(pen, t2, pcontact_y, plan.sl_jog)
    hstrap(pen, plan.sl_jog, t0, t2)
    pen.stack(t0, plan.sl_jog, "m2")

    pen.mcon(t1, plan.g_track, m1_vertical=False)
    return dict(t0=t0, t1=t1, t2=t2, right=right, vb_x=vb_x, v_x=v_x)


def edge_column(pen, plan, x):
    """A chain contact column centred on x, strapped in li, with its mcon on the R track."""
    pen.rect("ndiff", x - STRIP_END, plan.chain_bottom, x + STRIP_END, plan.chain_top)
    for y in plan.chain_contacts:
        pen.diff_contact("ndc", x, y)
    strap(pen, x, plan.chain_contacts[0], plan.chain_contacts[-1])
    pen.mcon(x, plan.r_track, m1_vertical=False)


def draw_chain(pen, plan):
    """Match and don't-care devices in parallel on one strip, L | G | R | M | L,
    with the left L column on the cell edge."""
    bottom, yp = plan.chain_bottom, plan.pmos_y
    left_node, g_gate, right_node, m_gate, far_node = 0, PITCH // 2, PITCH, PITCH + PITCH // 2, 2 * PITCH
    contacts = plan.chain_contacts

    pen.rect("ndiff", -STRIP_END, bottom, far_node + STRIP_END, plan.chain_top)
    for x in (left_node, right_node, far_node):
        for y in contacts:
            pen.diff_contact("ndc", x, y)
        strap(pen, x, contacts[0], contacts[-1])

    # the two L columns meet in metal 1 across the foot of the R column
    for x in (left_node, far_node):
        pen.mcon(x, plan.link_y, m1_vertical=False)
    hstrap(pen, plan.link_y, left_node, far_node, "m1", r.MCON + 2 * r.M1_MCON_ENCLOSURE)
    pen.mcon(left_node, plan.r_track, m1_vertical=False)
    pen.at("m1", left_node, plan.r_track, 290, 300)

    # gate contacts either side of the R strap
    g_x = right_node - CONTACT_OFFSET
    m_x = right_node + CONTACT_OFFSET
    gate(pen, g_gate, bottom - r.POLY_ENDCAP, plan.g_track)
    gate(pen, m_gate, bottom - r.POLY_ENDCAP, plan.m_contact_y)
    pen.poly_contact(g_x, plan.g_track, li_vertical=True)
    pen.poly_contact(m_x, plan.m_contact_y, li_vertical=True)
    pen.mcon(g_x, plan.g_track, m1_vertical=False)

    # precharge device: R | PCHB | VDD, beside the chain, fed from R over the gate contacts
    p_node = far_node
    p_gate = p_node + PITCH // 2
    p_supply = p_node + PITCH
    pcontact_y = yp + PRECHARGE // 2
    jog = plan.g_track + r.LICON // 2 + r.LI_LICON_ENCLOSURE_END + r.LI_SPACE + HALF_LI
    pen.rect("pdiff", p_node - STRIP_END, yp, p_supply + STRIP_END, yp + PRECHARGE)
    pen.diff_contact("pdc", p_node, pcontact_y)
    pen.diff_contact("pdc", p_supply, pcontact_y)
    gate(pen, p_gate, yp - r.POLY_ENDCAP, plan.half_height)
    strap(pen, right_node, contacts[-1], jog)
    hstrap(pen, jog, right_node, p_node)
    strap(pen, p_node, jog, pcontact_y)
    strap(pen, p_supply, pcontact_y, plan.half_height)
    pen.mcon(p_supply, plan.half_height)

    pen.mcon(right_node, plan.r_track, m1_vertical=False)
    return dict(left=left_node, right=right_node, far=far_node, g_x=g_x, m_x=m_x,
                p_gate=p_gate, p_supply=p_supply)


def draw_column(pen, plan, tied=False):
    """One 19-transistor ternary cell and its routing, in the lower-half frame.  A tied
    cell has V strapped to VDD and M to VSS, the stored 1 of a replica."""
    chain = draw_chain(pen, plan)
    mask = draw_latch(pen, plan, plan.mask_x)
    compare = draw_compare(pen, plan, plan.compare_x)
    value = draw_latch(pen, plan, plan.value_x)

    # word line: poly under the four access devices, strapped to metal 3 at the compare block
    wl_bottom, wl_top = plan.wl_poly
    pen.rect("poly", mask["wl0"] - LENGTH // 2, wl_bottom, value["wl1"] + LENGTH // 2, wl_top)
    pen.poly_contact(compare["t1"], plan.wl_contact_y, li_vertical=True)
    strap(pen, compare["t1"], plan.wl_contact_y, plan.wl_y)
    pen.stack(compare["t1"], plan.wl_y, "m3", vertical=False)
    pen.rect("m3", 0, plan.wl_y - r.M3_WIDTH // 2, plan.width, plan.wl_y + r.M3_WIDTH // 2)

    # don't-care gate from the mask storage node next to the chain
    hstrap(pen, plan.m_contact_y, chain["m_x"], mask["node0"])

    # value storage node to the compare gates: V in li, VB in metal 1
    hstrap(pen, plan.cross_high, compare["v_x"], value["node0"])
    pen.mcon(value["node1"], plan.vb_track, m1_vertical=False)
    pen.mcon(compare["vb_x"], plan.vb_track, m1_vertical=False)
    hstrap(pen, plan.vb_track, compare["vb_x"], value["node1"], "m1", r.M1_WIDTH)

    # compare node to the match gate
    hstrap(pen, plan.g_track, chain["g_x"], compare["t1"], "m1", r.M1_WIDTH)

    # R from the chain to the right edge, where the next pair's L column lands
    edge = plan.width
    edge_column(pen, plan, edge)
    hstrap(pen, plan.r_track, chain["right"], edge, "m1", r.M1_WIDTH)

    # replica ties, in li from the storage contacts into the rails
    if tied:
        strap(pen, value["node0"], plan.pmos_y + PULL_UP // 2, plan.half_height)
        pen.mcon(value["node0"], plan.half_height)
        strap(pen, mask["node0"], plan.nmos_y + ACCESS // 2, 0)
        pen.mcon(mask["node0"], 0)

    return dict(chain=chain, mask=mask, compare=compare, value=value)


def build(plan=Floorplan(), name=NAME, tied=False):
    cell = Cell(name)
    lower = Pen(cell)
    upper = Pen(cell, axis=plan.half_height)
    columns = [draw_column(lower, plan, tied), draw_column(upper, plan, tied)]
    x = columns[0]
    hh, height, width = plan.half_height, plan.height, plan.width

    # rails, with a substrate tap in each VSS rail and a well tap on VDD, all under the
    # mask latch because the chain strip comes too close to the rail for a tap beside it
    for y in (0, height):
        cell.rect("m1", 0, y - plan.rail // 2, width, y + plan.rail // 2)
    cell.rect("m1", 0, hh - plan.rail // 2, width, hh + plan.rail // 2)
    tap_x = x["mask"]["supply"]
    lower.tap("psc", tap_x, 0)
    upper.tap("psc", tap_x, 0)
    lower.tap("nsc", tap_x, hh)
    cell.rect("nwell", 0, plan.pmos_y - r.NWELL_PDIFF_ENCLOSURE, width,
              height - plan.pmos_y + r.NWELL_PDIFF_ENCLOSURE)

    # precharge gate, shared by both columns, strapped to metal 3
    pchb_x = x["chain"]["p_supply"] - CONTACT_OFFSET
    lower.poly_contact(pchb_x, plan.pchb_y, li_vertical=True)
    lower.stack(pchb_x, plan.pchb_y, "m3", vertical=False)
    lower.rect("m3", 0, plan.pchb_y - r.M3_WIDTH // 2, width, plan.pchb_y + r.M3_WIDTH // 2)

    # bitlines and search lines in metal 2, full height
    m2 = 200
    lines = {"BLM": x["mask"]["bit0"], "BLMB": x["mask"]["bit1"],
             "SLB": x["compare"]["t0"], "SL": x["compare"]["t2"],
             "BLV": x["value"]["bit0"], "BLVB": x["value"]["bit1"]}
    for name, lx in lines.items():
        cell.rect("m2", lx - m2 // 2, 0, lx + m2 // 2, height)

    # ports
    def port(name, layer, box, use="signal"):
        cell.port(name, layer, box, use=use)

    port("WL0", "m3", Box(0, plan.wl_y - 150, width, plan.wl_y + 150))
    port("WL1", "m3", Box(0, height - plan.wl_y - 150, width, height - plan.wl_y + 150))
    port("PCHB", "m3", Box(0, plan.pchb_y - 150, width, plan.pchb_y + 150))
    for name in ("SL", "SLB", "BLV", "BLVB", "BLM", "BLMB"):
        port(name, "m2", Box(lines[name] - m2 // 2, 0, lines[name] + m2 // 2, height))
    mcon_pad = Box(-145, plan.r_track - 115, 145, plan.r_track + 115)
    port("ML0L", "m1", mcon_pad)
    port("ML0R", "m1", mcon_pad.moved(width, 0))
    port("ML1L", "m1", mcon_pad.flipped_y(hh))
    port("ML1R", "m1", mcon_pad.flipped_y(hh).moved(width, 0))
    port("VDD", "m1", Box(0, hh - plan.rail // 2, width, hh + plan.rail // 2), use="power")
    for y in (0, height):
        port("VSS", "m1", Box(0, y - plan.rail // 2, width, y + plan.rail // 2), use="ground")

    cell.boundary = Box(0, 0, width, height)
    return cell
