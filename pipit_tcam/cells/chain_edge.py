from ..layout import rules as r
from .latch import HALF_CONTACT, LENGTH, PITCH, STRIP_END, gate, hstrap, strap
from .nand_pair import edge_column

# a pair's poly, li and metal 1 reach up to 145 nm past its edges, so a neighbour keeps
# everything but the rails, tracks, well and chain column this far inside its own edge
KEEP_OUT = 300

# diffusion past the last contact of a strip, where the long enclosure runs along the strip
SHORT_END = HALF_CONTACT + r.DIFF_LICON_ENCLOSURE

POLY_PAD = r.LICON + 2 * r.POLY_LICON_ENCLOSURE
LI_END = HALF_CONTACT + r.LI_LICON_ENCLOSURE_END
CONTACT_PITCH = r.LICON + r.LICON_SPACE

# height of each pull-down finger, at the top of the chain strip
FINGER = 840


def contact_rows(bottom, height):
    """Contact centres up a diffusion column of the given height."""
    count = 1 + max(0, height - 2 * STRIP_END) // CONTACT_PITCH
    if count == 1:
        return [bottom + height // 2]
    first = bottom + STRIP_END
    return [first + index * CONTACT_PITCH for index in range(count)]


def gate_contact_y(plan):
    """Height of a poly contact above the chain strip whose li clears the strapped
    contact columns below it."""
    column_top = plan.chain_contacts[-1] + LI_END
    return column_top + r.LI_SPACE + LI_END


def chain_column(pen, plan, x):
    """The pair's chain contact column centred on x, with its metal 1 pad."""
    edge_column(pen, plan, x)


def pull_down_columns(plan, edge):
    """Columns of the pull-down, node | gate | VSS | gate | edge.  Where the edge column
    runs below the fingers, the gate next to it steps back so that its end cap keeps
    clear of the column's diffusion."""
    step = PITCH // 2
    if plan.chain_bottom < plan.chain_top - FINGER:
        step = max(step, STRIP_END + r.POLY_DIFF_SPACE + LENGTH // 2)
    gate_b = edge - step
    source = gate_b - PITCH // 2
    gate_a = source - PITCH // 2
    return dict(node=gate_a - PITCH // 2, gate_a=gate_a, source=source, gate_b=gate_b)


def draw_pull_down(pen, plan, edge, contact_x):
    """Two fingers of FINGER height at the top of the chain strip, whose right node is
    the L column of the pair that abuts `edge`.  The gates are joined above the strip
    to a poly contact at contact_x."""
    x = pull_down_columns(plan, edge)
    node, source = x["node"], x["source"]
    top = plan.chain_top
    bottom = top - FINGER
    contacts = (bottom + STRIP_END, top - STRIP_END)

    pen.rect("ndiff", node - SHORT_END, bottom, edge, top)
    chain_column(pen, plan, edge)
    pen.at("m1", edge, plan.r_track, 290, 300)
    for column in (node, source):
        for y in contacts:
            pen.diff_contact("ndc", column, y)
    strap(pen, node, *contacts)
    pen.mcon(node, plan.r_track, m1_vertical=False)
    hstrap(pen, plan.r_track, node, edge, "m1", r.M1_WIDTH)

    # source to the VSS rail
    strap(pen, source, 0, contacts[1])
    pen.mcon(source, 0)

    # the bar stays one poly space below the G contact pad that the pair puts past its L edge
    bar_top = plan.g_track - POLY_PAD // 2 - r.POLY_SPACE
    bar_bottom = bar_top - LENGTH
    for column in ("gate_a", "gate_b"):
        gate(pen, x[column], bottom - r.POLY_ENDCAP, bar_top)
    contact_y = gate_contact_y(plan)
    pen.poly_contact(contact_x, contact_y, poly_wide=False)
    pen.rect("poly", min(contact_x - POLY_PAD // 2, x["gate_a"] - LENGTH // 2), bar_bottom,
             max(contact_x + POLY_PAD // 2, x["gate_b"] + LENGTH // 2), bar_top)
    return dict(x, contact_y=contact_y, left=node - SHORT_END)
