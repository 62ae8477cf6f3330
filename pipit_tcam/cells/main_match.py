from dataclasses import dataclass, field

from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import nand_pair
from .latch import HALF_CONTACT, HALF_LI, LENGTH, PITCH, STRIP_END, gate, hstrap, strap

NAME = "tcam_main_match"
PORTS = ["P0", "P1", "STB2", "CLR", "ML0B", "ML1B", "MLOUT0", "MLOUT1", "VDD", "VSS"]

# device widths, nm; every nMOS is N_WIDTH wide and every length is the minimum
N_WIDTH = 420
CLOCK_P, CLOCK_N, CLOCK_FINGERS = 1680, 840, 2
INPUT_P = 840
NOR_P = 840
LOOP_P = 420
PASS_P = 420
OUTPUT_P = 840

# the row's edge strips: P0 and MLOUT0 centres, the upper ones their mirrors
P_Y = 2600
MLOUT_Y = 1900
STRIP = 230

BREAK = 2 * STRIP_END + r.DIFF_SPACE
PAD_SHORT = (r.LICON + 2 * r.POLY_LICON_ENCLOSURE) // 2
PAD_LONG = (r.LICON + 2 * r.POLY_LICON_ENCLOSURE_END) // 2
HALF_VIA1 = r.VIA1 // 2
M1_PAD = r.MCON + 2 * r.M1_MCON_ENCLOSURE
M1_PAD_LONG = r.MCON + 2 * r.M1_MCON_ENCLOSURE_END
M2_LINE = 200

# a gate contact beside a strapped contact column sits this far from the column
CLEAR = 2 * HALF_LI + r.LI_SPACE


@dataclass(frozen=True)
class Floorplan:
    """Rows of the lower half, nm, with VSS at 0 and VDD at half_height; the upper half
    is its mirror image.  Shared values come from the pair."""

    pair: nand_pair.Floorplan = field(default_factory=nand_pair.Floorplan)
    # the n-well ends at the cell edge, so the pMOS keep its enclosure from it
    margin: int = r.NWELL_PDIFF_ENCLOSURE

    @property
    def height(self):
        return self.pair.height

    @property
    def half(self):
        return self.pair.half_height

    @property
    def rail(self):
        return self.pair.rail

    @property
    def well(self):
        bottom = self.pair.pmos_y - r.NWELL_PDIFF_ENCLOSURE
        return bottom, self.height - bottom

    @property
    def chain_y(self):
        return self.pair.r_track

    # clock tracks in metal 1 below the nMOS, and the gate contacts between them
    @property
    def clock_low(self):
        return self.rail // 2 + r.M1_SPACE + HALF_VIA1

    @property
    def clock_high(self):
        return self.clock_low + r.VIA1 + r.M1_SPACE

    @property
    def under(self):
        return (self.clock_low + self.clock_high) // 2

    # every nMOS sits in one row with its contacts near the top, so that their local
    # interconnect clears the clock-track vias below
    @property
    def n_contact(self):
        return self.clock_high + HALF_CONTACT + r.LI_SPACE + HALF_CONTACT + r.LI_LICON_ENCLOSURE_END

    @property
    def nmos_y(self):
        return self.n_contact + HALF_CONTACT + r.DIFF_LICON_ENCLOSURE_END - N_WIDTH

    @property
    def n_top(self):
        return self.nmos_y + N_WIDTH

    @property
    def pmos_y(self):
        return self.pair.pmos_y

    @property
    def p_contact(self):
        return self.pmos_y + PASS_P // 2

    # metal 1 tracks between the chain strip and the VDD rail
    @property
    def tracks(self):
        first = self.chain_y + STRIP // 2 + r.M1_SPACE + M1_PAD // 2
        return tuple(first + k * (M1_PAD + r.M1_SPACE) for k in range(3))

    # gate contacts in the gap: a low row for contacts moved off their gate, a high row
    @property
    def gate_low(self):
        return self.n_contact + HALF_CONTACT + r.LI_LICON_ENCLOSURE_END + r.LI_SPACE \
            + HALF_CONTACT + r.LI_LICON_ENCLOSURE_END

    @property
    def gate_high(self):
        return self.pmos_y - r.PC_PDIFF_SPACE - HALF_CONTACT

    # output jumpers in local interconnect, and poly branches across transmission gates
    @property
    def jumper(self):
        return self.n_contact + HALF_CONTACT + r.LI_LICON_ENCLOSURE_END + r.LI_SPACE + HALF_LI

    @property
    def branch(self):
        low = self.n_top + r.POLY_ENDCAP + r.POLY_SPACE + PAD_LONG
        high = self.pmos_y - r.POLY_ENDCAP - r.POLY_SPACE - PAD_LONG
        return (low + high) // 2 // 5 * 5

    # pass-gate pMOS gates are contacted above their diffusion and taken to metal 2
    @property
    def over(self):
        return self.pmos_y + PASS_P + r.PC_PDIFF_SPACE + HALF_CONTACT

    @property
    def via_rows(self):
        """Heights of vias between the first two metal 1 tracks and metal 2, moved off the
        track centres so that their taller metal 1 keeps its spacing from the outer strips."""
        low, middle, _ = self.tracks
        step = HALF_VIA1 - M1_PAD // 2
        return low + step, middle - step

    @property
    def stack(self):
        return self.half - self.rail // 2 - r.M1_SPACE - HALF_VIA1


def columns(start, count):
    return [start + k * PITCH for k in range(count)]


class Half:
    """One half of the cell, drawn with a pen that may mirror it."""

    def __init__(self, pen, plan):
        self.pen = pen
        self.plan = plan

    # devices

    def strip(self, first, last, p_width, n=True, p=True):
        pen, plan = self.pen, self.plan
        if n:
            pen.rect("ndiff", first - STRIP_END, plan.nmos_y, last + STRIP_END, plan.n_top)
        if p:
            pen.rect("pdiff", first - STRIP_END, plan.pmos_y, last + STRIP_END, plan.pmos_y + p_width)

    def contacts(self, x, p_width, n=True, p=True):
        pen, plan = self.pen, self.plan
        if n:
            pen.diff_contact("ndc", x, plan.n_contact)
        if p:
            rows = self.p_rows(p_width)
            for y in rows:
                pen.diff_contact("pdc", x, y)
            strap(pen, x, rows[0], rows[-1])

    def p_rows(self, p_width):
        plan = self.plan
        if p_width == PASS_P:
            return [plan.p_contact]
        return [plan.p_contact, plan.p_contact + PASS_P]

    def vss(self, x, via=None):
        strap(self.pen, x, 0, self.plan.n_contact)
        self.rail_via(x, 0, via)

    def vdd(self, x, via=None):
        strap(self.pen, x, self.plan.p_contact, self.plan.half)
        self.rail_via(x, self.plan.half, via)

    def rail_via(self, x, y, via):
        if via is not None and via != x:
            hstrap(self.pen, y, x, via)
            x = via
        self.pen.mcon(x, y)

    def link(self, x):
        strap(self.pen, x, self.plan.n_contact, self.plan.p_contact)

    def full_gate(self, x, p_width):
        plan = self.plan
        gate(self.pen, x, plan.nmos_y - r.POLY_ENDCAP, plan.pmos_y + p_width + r.POLY_ENDCAP)

    def gate_contact(self, x, y, track=None):
        """A gate contact with its poly narrow across the gate, and a via to the metal 1
        track at `track` when given."""
        self.pen.poly_contact(x, y, poly_wide=False)
        if track is not None:
            strap(self.pen, x, y, track)
            self.pen.mcon(x, track, m1_vertical=False)

    def inverter(self, supply, output, p_width):
        """SUP | gate | OUT, with the gate contact moved toward the supply column."""
        side = 1 if output > supply else -1
        self.strip(min(supply, output), max(supply, output), p_width)
        for x in (supply, output):
            self.contacts(x, p_width)
        self.vss(supply)
        self.vdd(supply)
        self.link(output)
        x_gate = (supply + output) // 2
        self.full_gate(x_gate, p_width)
        return x_gate, output - side * CLEAR

    def nor(self, supply, p_width, mirror=False):
        """Two parallel nMOS and two series pMOS: SUP | A | OUT (n) | B | VSS (n), OUT (p).
        A's contact is moved toward the supply column; B's sits on its gate in the high row,
        with the output strap from the far pMOS column carried round it.  Returns the
        columns and gate x."""
        plan, pen = self.plan, self.pen
        side = -1 if mirror else 1
        middle = supply + side * PITCH
        far = supply + side * 2 * PITCH
        self.strip(min(supply, far), max(supply, far), p_width)
        self.contacts(supply, p_width)
        self.contacts(middle, p_width, p=False)
        self.contacts(far, p_width)
        self.vss(supply)
        self.vdd(supply)
        self.vss(far)
        gate_a = supply + side * PITCH // 2
        gate_b = middle + side * PITCH // 2
        for x in (gate_a, gate_b):
            self.full_gate(x, p_width)

        # output: n middle up to the jumper row, p far column out and down to it
        strap(pen, middle, plan.n_contact, plan.jumper)
        round_x = far + side * (CLEAR - PITCH // 2)
        hstrap(pen, plan.p_contact, far, round_x)
        strap(pen, round_x, plan.jumper, plan.p_contact)
        hstrap(pen, plan.jumper, middle, round_x)
        return dict(middle=middle, far=far, gate_a=gate_a, gate_b=gate_b,
                    contact_a=middle - side * CLEAR, round=round_x)

    def pass_gates(self, first, p_width=PASS_P):
        """Two transmission gates on one strip, IN | G1 | MID | G2 | OUT, with their nMOS
        and pMOS gates drawn apart: the nMOS gates are contacted below the nMOS and the
        pMOS gates above the pMOS, where they are taken up to metal 2."""
        plan, pen = self.plan, self.pen
        cols = columns(first, 3)
        self.strip(cols[0], cols[-1], p_width)
        for x in cols:
            self.contacts(x, p_width)
            self.link(x)
        gates = [cols[0] + PITCH // 2, cols[1] + PITCH // 2]
        # the second gate's contacts sit off the gate, so that the two poly pads and the
        # metal 2 lines above them keep their spacing
        places = [gates[0], gates[1] + 50]
        for x_gate, x_contact in zip(gates, places):
            gate(pen, x_gate, plan.under, plan.n_top + r.POLY_ENDCAP)
            gate(pen, x_gate, plan.pmos_y - r.POLY_ENDCAP, plan.over)
            pen.poly_contact(x_contact, plan.under, poly_wide=False)
            pen.poly_contact(x_contact, plan.over, poly_wide=False)
            strap(pen, x_contact, plan.over, plan.stack)
            pen.mcon(x_contact, plan.stack, m1_vertical=False)
            pen.via1(x_contact, plan.stack, vertical=False)
        return cols, gates, places

    def to_clock(self, x, track):
        """Gate contact below the nMOS to a clock track."""
        strap(self.pen, x, self.plan.under, track)
        self.pen.mcon(x, track, m1_vertical=False)

    def branch(self, x_gate, x_contact):
        """Poly from a gate column across to a contact at x_contact in the branch row."""
        plan, pen = self.plan, self.pen
        pen.rect("poly", min(x_gate, x_contact), plan.branch - LENGTH // 2, max(x_gate, x_contact),
                 plan.branch + LENGTH // 2)
        pen.poly_contact(x_contact, plan.branch, poly_wide=False)


@dataclass
class Columns:
    front: dict
    core: dict
    width: int


def place(plan):
    """Column x of every strip, both fronts and the shared flip-flop core."""
    first = plan.margin + STRIP_END
    upper_inverter = columns(first, 2)
    upper_nor = columns(upper_inverter[-1] + BREAK, 3)
    clock = columns(first, 2 * CLOCK_FINGERS + 1)
    start = max(upper_nor[-1], clock[-1]) + BREAK
    nor_m = columns(start, 3)
    master = columns(nor_m[-1] + BREAK, 3)
    slave = columns(master[-1] + BREAK, 4)
    nor_s = columns(slave[-1] + BREAK, 3)
    loop = columns(nor_s[-1] + BREAK, 2)
    drive = columns(loop[-1] + BREAK, 2)
    # the pair's chain column reaches STRIP_END into the cell at its right edge
    width = drive[-1] + STRIP_END + r.DIFF_SPACE + STRIP_END
    front = dict(upper_inverter=upper_inverter, upper_nor=upper_nor, clock=clock)
    core = dict(nor_m=nor_m, master=master, slave=slave, nor_s=nor_s, loop=loop, drive=drive)
    return Columns(front, core, width)


def track(pen, y, x0, x1):
    pen.rect("m1", min(x0, x1) - M1_PAD_LONG // 2, y - M1_PAD // 2, max(x0, x1) + M1_PAD_LONG // 2, y + M1_PAD // 2)


def flip_flop(half, core):
    """One flip-flop with its clear: NORM, the master pass gates, INVM with the slave
    pass gates, NORS, INVS and OUTS.  Returns the x of its metal 2 lines."""
    plan, pen = half.plan, half.pen
    low, middle, high = plan.tracks

    # master loop NOR: M3 = NOR(M2, CLR)
    e = core["nor_m"]
    nor_m = half.nor(e[0], NOR_P)
    half.gate_contact(nor_m["contact_a"], plan.gate_low, low)
    half.gate_contact(nor_m["gate_b"], plan.gate_high, middle)

    # master pass gates M3 | TGMF | M1 | TGM | D, M3 joined from the NOR
    m, m_gates, m_places = half.pass_gates(core["master"][0])
    hstrap(pen, plan.jumper, nor_m["round"], m[0])
    half.to_clock(m_places[0], plan.clock_high)
    half.to_clock(m_places[1], plan.clock_low)

    # INVM and the slave pass gates share M2: SUP | INVM | M2 | TGS | S1 | TGSF | S3
    s = core["slave"]
    half.strip(s[0], s[1], LOOP_P)
    half.contacts(s[0], LOOP_P)
    half.vss(s[0])
    half.vdd(s[0])
    invm = s[0] + PITCH // 2
    half.full_gate(invm, LOOP_P)
    half.branch(invm, m[1])
    g, g_gates, g_places = half.pass_gates(s[1])
    half.to_clock(g_places[0], plan.clock_high)
    half.to_clock(g_places[1], plan.clock_low)
    pen.mcon(s[1], middle, m1_vertical=False)
    track(pen, middle, nor_m["gate_b"], s[1])

    # slave NOR, mirrored: S2 = NOR(S1, CLR), S1 by a branch into the pass gates
    h = core["nor_s"]
    nor_s = half.nor(h[2], NOR_P, mirror=True)
    half.branch(nor_s["gate_b"], g[1])
    half.gate_contact(nor_s["contact_a"], plan.gate_high, middle)
    clear = nor_s["contact_a"]
    via_low, via_middle = plan.via_rows
    for y in (via_low, via_middle):
        pen.via1(clear, y, vertical=False)
    for layer in ("m1", "m2"):
        pen.rect(layer, clear - HALF_VIA1 - r.VIA1_ENCLOSURE_END, via_low, clear + HALF_VIA1 + r.VIA1_ENCLOSURE_END,
                 via_middle)
    track(pen, low, nor_m["contact_a"], nor_s["contact_a"])

    # INVS: S3 = not S2, its contact at the end of the S2 jumper
    i = core["loop"]
    invs, invs_contact = half.inverter(i[0], i[1], LOOP_P)
    half.gate_contact(invs_contact, plan.gate_low)
    hstrap(pen, plan.jumper, nor_s["middle"], invs_contact)
    for x in (g[2], i[1]):
        pen.mcon(x, high, m1_vertical=False)
    track(pen, high, g[2], i[1])

    # OUTS drives MLOUT from S3, by a branch back to the INVS output
    j = core["drive"]
    outs, _ = half.inverter(j[0], j[1], OUTPUT_P)
    reach = invs + LENGTH // 2 + r.POLY_SPACE + PAD_SHORT
    half.branch(outs, reach)
    pen.rect("li", i[1], plan.branch - HALF_CONTACT - r.LI_LICON_ENCLOSURE_END, reach,
             plan.branch + HALF_CONTACT + r.LI_LICON_ENCLOSURE_END)
    pen.stack(j[1], MLOUT_Y, "m3", vertical=False)

    return dict(ckb=[m_places[0], g_places[0]], ck=[m_places[1], g_places[1]], clr=nor_s["contact_a"],
                d=m[2], mlout=j[1], clocks=(min(m_places), max(g_places)))


def aligned(x, others):
    """Where the rail via of a supply column at x goes: onto a via of the other half
    that would otherwise overlap it, or at x."""
    near = [other for other in others if abs(other - x) < r.MCON + r.MCON_SPACE]
    return near[0] if near else x


def clock_front(half, front, core_lines):
    """INVC1: STB2 to CKB, and INVC2: CKB to CK, two fingers each on one strip,
    SUP | STB2 | CKB | STB2 | SUP | CKB | CK | CKB | SUP, with the clock tracks they feed.
    The fingers of each inverter meet in poly below the nMOS."""
    plan, pen = half.plan, half.pen
    low = plan.tracks[0]
    c = front["clock"]
    p_width = CLOCK_P // CLOCK_FINGERS
    half.strip(c[0], c[-1], p_width)
    for x in c:
        half.contacts(x, p_width)
    # rail vias meet those of the data front, which the next row up sees on this VSS rail
    inverter, nor_columns = front["upper_inverter"], front["upper_nor"]
    for x in c[::2]:
        half.vss(x, aligned(x, [inverter[0], nor_columns[0], nor_columns[2]]))
        half.vdd(x, aligned(x, [inverter[0], nor_columns[0]]))
    for x in c[1::2]:
        half.link(x)
    gates = [x + PITCH // 2 for x in c[:-1]]
    for x in gates:
        half.full_gate(x, p_width)
    bottom = plan.under - LENGTH // 2
    for first, second in (gates[0:2], gates[2:4]):
        pen.rect("poly", first - LENGTH // 2, bottom, second + LENGTH // 2, plan.under + LENGTH // 2)
        for x in (first, second):
            gate(pen, x, bottom, plan.nmos_y)

    # STB2 from its line to the first finger, moved toward the supply column
    stb2 = c[1] - CLEAR
    half.gate_contact(stb2, plan.gate_low, low)
    pen.via1(stb2, plan.via_rows[0], vertical=False)

    # CKB down to its track and back up to INVC2 through a contact under CK
    strap(pen, c[1], plan.clock_low, plan.n_contact)
    pen.mcon(c[1], plan.clock_low, m1_vertical=False)
    pen.poly_contact(c[3], plan.under, poly_wide=False)
    pen.rect("poly", gates[2] - LENGTH // 2, bottom, gates[3] + LENGTH // 2, plan.under + PAD_LONG)
    half.to_clock(c[3], plan.clock_low)

    # CK from its column to the high track through metal 2
    pen.mcon(c[3], low, m1_vertical=False)
    for y in (plan.via_rows[0], plan.clock_high):
        pen.via1(c[3], y, vertical=False)
    pen.rect("m2", c[3] - M2_LINE // 2, plan.clock_high, c[3] + M2_LINE // 2, plan.via_rows[0])

    right = max(core_lines["ckb"] + core_lines["ck"])
    track(pen, plan.clock_low, c[1], right)
    track(pen, plan.clock_high, c[3], right)
    return dict(stb2=stb2, ck_stub=c[3])


def data_front(half, front, d_column):
    """INVP1: P1 to P1B, and NORD: D1 = NOR(P1B, P0), D1 carried to the master's D column."""
    plan, pen = half.plan, half.pen
    low, middle, high = plan.tracks
    inverter, nor_columns = front["upper_inverter"], front["upper_nor"]
    _, p1 = half.inverter(inverter[0], inverter[1], INPUT_P)
    half.gate_contact(p1, plan.gate_low, low)
    pen.rect("m1", p1 - M1_PAD // 2, low - M1_PAD // 2, p1 + M1_PAD // 2, P_Y + STRIP // 2)

    nord = half.nor(nor_columns[0], INPUT_P)
    half.gate_contact(nord["contact_a"], plan.gate_low)
    hstrap(pen, plan.gate_low, inverter[1], nord["contact_a"])
    half.gate_contact(nord["gate_b"], plan.gate_high, middle)
    pen.via1(nord["gate_b"], plan.via_rows[1], vertical=False)

    # D1 leaves from the carried-round output strap, clear of the P0 via
    out = nord["round"] + HALF_CONTACT
    hstrap(pen, high, nord["round"], out)
    pen.mcon(out, high, m1_vertical=False)
    pen.mcon(d_column, high, m1_vertical=False)
    track(pen, high, out, d_column)
    return dict(p0=nord["gate_b"], p1=p1)


def build(plan=None):
    plan = plan or Floorplan()
    cell = Cell(NAME)
    placed = place(plan)
    width, height, half = placed.width, plan.height, plan.half
    lower = Half(Pen(cell), plan)
    upper = Half(Pen(cell, axis=half), plan)

    lines = flip_flop(lower, placed.core)
    flip_flop(upper, placed.core)
    clock = clock_front(lower, placed.front, lines)
    data = data_front(upper, placed.front, lines["d"])

    # P0 to the master's D column and up to NORD
    low, middle, high = plan.tracks
    for y in (P_Y, height - P_Y):
        cell.rect("m1", 0, y - STRIP // 2, data["p1"], y + STRIP // 2)
    track(lower.pen, high, data["p1"], lines["d"])
    lower.pen.mcon(lines["d"], high, m1_vertical=False)
    lower.pen.via1(data["p0"], high, vertical=False)
    cell.rect("m2", data["p0"] - M2_LINE // 2, high, data["p0"] + M2_LINE // 2, height - plan.via_rows[1])

    # clock lines from the lower clock tracks to the upper ones
    for x in lines["ckb"]:
        for pen in (lower.pen, upper.pen):
            pen.via1(x, plan.clock_low, vertical=False)
        cell.rect("m2", x - M2_LINE // 2, plan.clock_low, x + M2_LINE // 2, height - plan.clock_low)
    for x in lines["ck"]:
        for pen in (lower.pen, upper.pen):
            pen.via1(x, plan.clock_high, vertical=False)
        cell.rect("m2", x - M2_LINE // 2, plan.clock_high, x + M2_LINE // 2, height - plan.clock_high)
    left, right = lines["clocks"]
    for y in (plan.clock_low, plan.clock_high):
        track(upper.pen, y, left, right)

    # rails, taps and well
    for y in (0, half, height):
        cell.rect("m1", 0, y - plan.rail // 2, width, y + plan.rail // 2)
    for x in (placed.core["nor_m"][0], placed.core["nor_s"][2]):
        for pen in (lower.pen, upper.pen):
            pen.tap("psc", x, 0)
        lower.pen.tap("nsc", x, half)
    cell.rect("nwell", 0, plan.well[0], width, plan.well[1])

    # chain ends B and the match outputs run to the right edge; the outputs start a
    # pitch before their vias to meet the metal 3 area rule
    mlout_start = lines["mlout"] - PITCH
    strip = STRIP // 2
    for y in (plan.chain_y, height - plan.chain_y):
        cell.rect("m1", 0, y - strip, width, y + strip)
    for y in (MLOUT_Y, height - MLOUT_Y):
        cell.rect("m3", mlout_start, y - r.M3_WIDTH // 2, width, y + r.M3_WIDTH // 2)

    # vertical control lines over the full height
    for x in (clock["stb2"], lines["clr"]):
        cell.rect("m2", x - M2_LINE // 2, 0, x + M2_LINE // 2, height)

    def port(name, layer, box, use="signal"):
        cell.port(name, layer, box, use=use)

    port("P0", "m1", Box(0, P_Y - strip, STRIP, P_Y + strip))
    port("P1", "m1", Box(0, height - P_Y - strip, STRIP, height - P_Y + strip))
    port("STB2", "m2", Box(clock["stb2"] - M2_LINE // 2, 0, clock["stb2"] + M2_LINE // 2, height))
    port("CLR", "m2", Box(lines["clr"] - M2_LINE // 2, 0, lines["clr"] + M2_LINE // 2, height))
    port("ML0B", "m1", Box(0, plan.chain_y - strip, width, plan.chain_y + strip))
    port("ML1B", "m1", Box(0, height - plan.chain_y - strip, width, height - plan.chain_y + strip))
    for name, y in (("MLOUT0", MLOUT_Y), ("MLOUT1", height - MLOUT_Y)):
        port(name, "m3", Box(mlout_start, y - r.M3_WIDTH // 2, width, y + r.M3_WIDTH // 2))
    port("VDD", "m1", Box(0, half - plan.rail // 2, width, half + plan.rail // 2), use="power")
    for y in (0, height):
        port("VSS", "m1", Box(0, y - plan.rail // 2, width, y + plan.rail // 2), use="ground")

    cell.boundary = Box(0, 0, width, height)
    return cell
