from dataclasses import dataclass

from ..layout import rules as r

# device widths, nm
PULL_DOWN = 640
PULL_UP = 420
ACCESS = 420
LENGTH = r.POLY_WIDTH

PITCH = r.GATE_PITCH
HALF_CONTACT = r.LICON // 2
HALF_LI = r.LI_WIDTH // 2
STRIP_END = HALF_CONTACT + r.DIFF_LICON_ENCLOSURE_END
GATE_EDGE = HALF_CONTACT + r.LICON_GATE_SPACE

# the two pull-down gates of a latch sit further apart than the contacted pitch, so
# that each cross-coupling poly contact clears the other storage node's strap
LATCH_GATES = 600

# a poly contact beside a strapped contact column keeps li spacing to the strap
CONTACT_OFFSET = HALF_CONTACT + r.LI_SPACE + HALF_CONTACT

# the storage contact sits further from the pull-down gate than from the access gate,
# so that the wide pull-down diffusion clears the access gate's end cap (poly.4)
STORAGE_STEP = 50


@dataclass(frozen=True)
class LatchRows:
    """Heights, nm, of the rows that draw_latch fills: VSS at 0 and VDD at half_height."""

    nmos_y: int = 800
    cross_low: int = 1715
    cross_high: int = 2195
    pmos_y: int = 2515
    half_height: int = 3800

    @property
    def wl_poly(self):
        return word_line_poly(self.nmos_y)


def word_line_poly(nmos_y):
    """Bottom and top of the poly word line under an nMOS strip starting at nmos_y, one
    poly space below the end caps of the gates that do not join it."""
    top = nmos_y - r.POLY_ENDCAP - r.POLY_SPACE
    return top - r.POLY_WIDTH, top


def gate(pen, x, y0, y1):
    pen.rect("poly", x - LENGTH // 2, y0, x + LENGTH // 2, y1)


def strap(pen, x, y0, y1):
    pen.rect("li", x - HALF_LI, min(y0, y1) - HALF_LI, x + HALF_LI, max(y0, y1) + HALF_LI)


def hstrap(pen, y, x0, x1, layer="li", width=r.LI_WIDTH):
    pen.rect(layer, min(x0, x1) - width // 2, y - width // 2, max(x0, x1) + width // 2, y + width // 2)


def latch_columns(left):
    bit0 = left + STRIP_END
    node0 = bit0 + PITCH
    gate_a = node0 + PITCH // 2 + STORAGE_STEP
    gate_b = gate_a + LATCH_GATES
    node1 = gate_b + PITCH // 2 + STORAGE_STEP
    bit1 = node1 + PITCH
    return dict(left=left, bit0=bit0, wl0=bit0 + PITCH // 2, node0=node0, gate_a=gate_a,
                supply=(gate_a + gate_b) // 2, gate_b=gate_b, node1=node1,
                wl1=node1 + PITCH // 2, bit1=bit1, right=bit1 + STRIP_END)


def draw_latch(pen, plan, left):
    """Six-transistor storage cell.  node0 is pulled down by gate_a, which node1
    drives, and node1 by gate_b, which node0 drives.  The plan is a LatchRows."""
    x = latch_columns(left)
    yn, yp = plan.nmos_y, plan.pmos_y
    contact_y = yn + ACCESS // 2
    pcontact_y = yp + PULL_UP // 2

    # nMOS strip, narrow at the access devices and wide at the pull-downs
    pen.rect("ndiff", x["left"], yn, x["right"], yn + ACCESS)
    pen.rect("ndiff", x["gate_a"] - LENGTH // 2 - r.DIFF_GATE_EXTENSION, yn,
             x["gate_b"] + LENGTH // 2 + r.DIFF_GATE_EXTENSION, yn + PULL_DOWN)
    pen.rect("pdiff", x["node0"] - STRIP_END, yp, x["node1"] + STRIP_END, yp + PULL_UP)

    wl_bottom = plan.wl_poly[0]
    for key in ("wl0", "wl1"):
        gate(pen, x[key], wl_bottom, yn + ACCESS + r.POLY_ENDCAP)
    for key in ("gate_a", "gate_b"):
        gate(pen, x[key], yn - r.POLY_ENDCAP, yp + PULL_UP + r.POLY_ENDCAP)

    for key in ("bit0", "node0", "supply", "node1", "bit1"):
        pen.diff_contact("ndc", x[key], contact_y)
    for key in ("node0", "supply", "node1"):
        pen.diff_contact("pdc", x[key], pcontact_y)

    # storage straps and cross coupling
    for key in ("node0", "node1"):
        strap(pen, x[key], contact_y, pcontact_y)
    low = x["node0"] + CONTACT_OFFSET
    high = x["node1"] - CONTACT_OFFSET
    pen.poly_contact(low, plan.cross_low)
    pen.poly_contact(high, plan.cross_high)
    hstrap(pen, plan.cross_low, low, x["node1"])
    hstrap(pen, plan.cross_high, x["node0"], high)

    # supplies
    strap(pen, x["supply"], 0, contact_y)
    pen.mcon(x["supply"], 0)
    strap(pen, x["supply"], pcontact_y, plan.half_height)
    pen.mcon(x["supply"], plan.half_height)

    # bitlines
    for key in ("bit0", "bit1"):
        pen.mcon(x[key], contact_y)
        pen.via1(x[key], contact_y)
    return x
