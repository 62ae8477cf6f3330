from ..cells.nand_pair import NAME, PORTS
from ..schematic import Sheet
from .latch import NFET, PFET, Lines, body, latch, supply, supply_ports

DIRECTIONS = {"WL0": "in", "WL1": "in", "PCHB": "in", "SL": "in", "SLB": "in"}

VALUE_X = 560
CHAIN_X = VALUE_X + 640
MASK_X = VALUE_X + 1700
COLUMN_PITCH = 700
TOP = 200


def compare(sheet, lines, cx, top, column, brackets, v):
    """Two transmission gates stacked as a multiplexer, SL above and SLB below their
    shared output G.  Returns the end of G towards the chain."""
    vb, g = f"VB{column}", f"G{column}"
    upper = top + 90
    lower = upper + 100
    feed = top

    # gate feeds from the value latch
    for net, side in ((vb, -1), (v, 1)):
        bracket_x, bracket_y = brackets[net]
        outer = cx + side * 185
        sheet.wire(net, (bracket_x, bracket_y), (bracket_x, feed), (outer, feed), (outer, upper), (outer, lower))
        sheet.wire(net, (outer, upper), (cx + side * 155, upper))
        sheet.wire(net, (outer, lower), (cx + side * 155, lower))

    # SL side, drains on top
    sl_p = sheet.fet(PFET, f"MCSP{column}", cx - 135, upper, dict(D="SL", G=vb, S=g, B="VDD"), 0.42,
                     flip=True, rotation=2)
    sl_n = sheet.fet(NFET, f"MCSN{column}", cx + 135, upper, dict(D="SL", G=v, S=g, B="VSS"), 0.42, flip=True)

    # SLB side, drains below
    slb_n = sheet.fet(NFET, f"MCBN{column}", cx - 135, lower, dict(D="SLB", G=vb, S=g, B="VSS"), 0.42,
                      flip=True, rotation=2)
    slb_p = sheet.fet(PFET, f"MCBP{column}", cx + 135, lower, dict(D="SLB", G=v, S=g, B="VDD"), 0.42, flip=True)

    for pins, net in ((sl_p, "VDD"), (slb_n, "VSS")):
        body(sheet, pins, net)
    for pins, net in ((sl_n, "VSS"), (slb_p, "VDD")):
        body(sheet, pins, net, flip=True)

    middle = (upper + lower) // 2
    sheet.wire(g, sl_p["S"], (cx - 115, middle), slb_n["S"])
    sheet.wire(g, sl_n["S"], (cx + 115, middle), slb_p["S"])
    sheet.wire(g, (cx - 115, middle), (cx + 115, middle))
    sheet.name_net(g, cx, middle)

    sheet.wire("SL", sl_n["D"], sl_p["D"], lines.tap("SL", sl_p["D"][1]))
    sheet.wire("SLB", slb_n["D"], slb_p["D"], lines.tap("SLB", slb_p["D"][1]))
    sheet.text("compare", cx - 45, top + 8, 0.3)
    return (cx + 115, middle)


def chain(sheet, x, y, column, g_end, m_bracket, m):
    """Match and don't-care devices in parallel from MLL to MLR, with the precharge
    device on MLR."""
    g = f"G{column}"
    left, right = f"ML{column}L", f"ML{column}R"

    match = sheet.fet(NFET, f"MMAT{column}", x, y, dict(D=left, G=g, S=right, B="VSS"), 1.26)
    care = sheet.fet(NFET, f"MDC{column}", x + 270, y, dict(D=left, G=m, S=right, B="VSS"), 1.26, flip=True)
    body(sheet, match, "VSS")
    body(sheet, care, "VSS", flip=True)
    sheet.wire(g, g_end, match["G"])
    sheet.wire(m, m_bracket, (m_bracket[0], y), care["G"])

    top = y - 50
    sheet.wire(left, care["D"], (x + 250, top), (x + 20, top), match["D"])
    sheet.wire(left, (x + 20, top), (x - 60, top))
    ports = {left: (x - 60, top)}

    precharge = sheet.fet(PFET, f"MPCH{column}", x + 360, y + 60, dict(D=right, G="PCHB", S="VDD", B="VDD"), 0.42,
                          flip=True, rotation=2)
    body(sheet, precharge, "VDD")
    supply(sheet, precharge["S"], "VDD", flip=True, up=False)
    sheet.wire(right, match["S"], care["S"], precharge["D"], (x + 480, y + 30))
    ports[right] = (x + 480, y + 30)

    gate_x, gate_y = precharge["G"]
    sheet.wire("PCHB", precharge["G"], (gate_x - 40, gate_y))
    ports["PCHB"] = (gate_x - 40, gate_y)
    sheet.text("chain", x + 110, top - 40, 0.3)
    return ports


def draw(name=NAME, tied=False, generator="pipit_tcam/sheets/nand_pair.py"):
    """The pair, or with tied its replica, whose V nodes are VDD and M nodes VSS."""
    sheet = Sheet(name, generator)
    lines = Lines()
    port_points = {}
    port_flips = {}

    for column in (0, 1):
        top = TOP + column * COLUMN_PITCH
        word_line = f"WL{column}"
        v, m = ("VDD", "VSS") if tied else (f"V{column}", f"M{column}")
        sheet.text(f"column {column}", VALUE_X - 700, top - 60, 0.5)

        value_drops, value_brackets = latch(
            sheet, lines, VALUE_X, top + 90,
            [f"MVPU{column}A", f"MVPD{column}A", f"MVPU{column}B", f"MVPD{column}B",
             f"MVAC{column}A", f"MVAC{column}B"],
            v, f"VB{column}", "BLV", "BLVB", word_line)
        mask_drops, mask_brackets = latch(
            sheet, lines, MASK_X, top + 90,
            [f"MMPU{column}A", f"MMPD{column}A", f"MMPU{column}B", f"MMPD{column}B",
             f"MMAC{column}A", f"MMAC{column}B"],
            m, f"MB{column}", "BLM", "BLMB", word_line)
        sheet.text("value cell", VALUE_X - 55, top + 12, 0.3)
        sheet.text("mask cell", MASK_X - 50, top + 12, 0.3)

        # word line
        drops = value_drops + mask_drops
        for x, y in drops:
            sheet.wire(word_line, (x, y), (x, top))
        start = VALUE_X - 560
        sheet.wire(word_line, (start, top), *sorted((x, top) for x, _ in drops))
        port_points[word_line] = (start, top)

        # storage nodes named on their cross-coupling wires
        for cx, q, qb in ((VALUE_X, v, f"VB{column}"), (MASK_X, m, f"MB{column}")):
            if tied:
                sheet.label(q, cx - 10, top + 140)
            else:
                sheet.name_net(q, cx - 10, top + 140)
            sheet.name_net(qb, cx + 30, top + 160)

        lines.add("SL", VALUE_X - 500)
        lines.add("SLB", VALUE_X + 500)
        g_end = compare(sheet, lines, VALUE_X, top + 290, column, value_brackets, v)
        ports = chain(sheet, CHAIN_X, g_end[1], column, g_end, mask_brackets[m], m)
        if column == 0:
            port_points["PCHB"] = ports.pop("PCHB")
        else:
            sheet.label("PCHB", *ports.pop("PCHB"))
        port_points.update(ports)
        port_flips[f"ML{column}L"] = True

    # vertical lines and their ports at the top
    for net in ("SL", "BLV", "BLVB", "SLB", "BLM", "BLMB"):
        x, ys = lines.lines[net]
        port_y = TOP - 120 if net in ("SL", "SLB") else TOP - 90
        ys.add(port_y)
        port_points[net] = (x, port_y)
        port_flips[net] = net in ("BLVB", "BLMB", "SLB")
    lines.draw(sheet)

    # supplies, tied by label everywhere else
    supply_ports(sheet, VALUE_X - 700, TOP - 150, port_points, port_flips)

    for net in PORTS:
        sheet.port(net, *port_points[net], DIRECTIONS.get(net, "inout"), flip=port_flips.get(net, False))
    return sheet
