from ..cells.nor_cell import NAME, PORTS
from ..schematic import Sheet
from .latch import NFET, Lines, body, latch, supply, supply_ports

DIRECTIONS = {"WL": "in", "SL": "in", "SLB": "in"}

X_LATCH = 560
Y_LATCH = X_LATCH + 1000
TOP = 200


def stack(sheet, x, y, names, search, node, data, data_feed, flip=False):
    """Search-line device over data device from ML to VSS, gates outwards.  Returns the
    drain end for ML and the point where the search line's port goes."""
    side = 1 if flip else -1
    search_name, data_name = names
    upper = sheet.fet(NFET, search_name, x, y, dict(D="ML", G=search, S=node, B="VSS"), 0.42, flip=flip)
    lower = sheet.fet(NFET, data_name, x, y + 100, dict(D=node, G=data, S="VSS", B="VSS"), 0.42, flip=flip)
    for pins in (upper, lower):
        body(sheet, pins, "VSS", flip=flip)
    supply(sheet, lower["S"], "VSS", flip=not flip)
    sheet.wire(node, upper["S"], lower["D"])
    sheet.name_net(node, upper["S"][0], y + 50)

    feed_x, feed_y = data_feed
    sheet.wire(data, data_feed, (feed_x, lower["G"][1]), lower["G"])
    gate_x, gate_y = upper["G"]
    port = (gate_x + side * 40, gate_y)
    sheet.wire(search, upper["G"], port)

    drain_x, drain_y = upper["D"]
    top = (drain_x, drain_y - 20)
    sheet.wire("ML", upper["D"], top)
    return top, port


def draw(name=NAME, stored=None):
    """`stored` names the rail that a replica cell ties X and Y to."""
    sheet = Sheet(name, "pipit_tcam/sheets/nor_cell.py")
    lines = Lines()
    port_points = {}
    port_flips = {}
    top = TOP

    drops = []
    feeds = {}
    nodes = {"X": stored or "X", "Y": stored or "Y"}
    for cx, data, label in ((X_LATCH, "X", "X latch"), (Y_LATCH, "Y", "Y latch")):
        names = [f"M{data}PUA", f"M{data}PDA", f"M{data}PUB", f"M{data}PDB", f"M{data}ACA", f"M{data}ACB"]
        latch_drops, latch_brackets = latch(sheet, lines, cx, top + 90, names, nodes[data], f"{data}B",
                                            f"BL{data}", f"BL{data}B", "WL")
        drops += latch_drops
        feeds[data] = latch_brackets[nodes[data]]
        if stored:
            sheet.label(stored, cx - 10, top + 140)
            label = f"{label}, {data} tied to {stored}"
        else:
            sheet.name_net(data, cx - 10, top + 140)
        sheet.name_net(f"{data}B", cx + 30, top + 160)
        sheet.text(label, cx - 40, top + 12, 0.3)

    # word line
    for x, y in drops:
        sheet.wire("WL", (x, y), (x, top))
    start = X_LATCH - 520
    sheet.wire("WL", (start, top), *sorted((x, top) for x, _ in drops))
    port_points["WL"] = (start, top)

    # match-line stacks under the latches, data gates fed from the storage nodes
    y = top + 440
    x_feed = feeds["X"]
    y_feed = feeds["Y"]
    x_top, port_points["SL"] = stack(sheet, x_feed[0] + 130, y, ("MSL", "MSX"), "SL", "NSL", nodes["X"], x_feed)
    y_top, port_points["SLB"] = stack(sheet, y_feed[0] - 130, y, ("MSLB", "MSY"), "SLB", "NSLB", nodes["Y"],
                                      y_feed, flip=True)
    port_flips["SLB"] = True
    middle = (x_top[0] + y_top[0]) // 2
    sheet.wire("ML", x_top, (middle, x_top[1]), y_top)
    sheet.wire("ML", (middle, x_top[1]), (middle, x_top[1] - 40))
    port_points["ML"] = (middle, x_top[1] - 40)
    sheet.text("match-line stacks", middle - 90, y - 130, 0.3)

    # bitlines
    for net in ("BLX", "BLXB", "BLY", "BLYB"):
        x, ys = lines.lines[net]
        ys.add(TOP - 90)
        port_points[net] = (x, TOP - 90)
        port_flips[net] = net.endswith("B")
    lines.draw(sheet)

    # supplies, tied by label everywhere else
    supply_ports(sheet, X_LATCH - 700, TOP - 120, port_points, port_flips)

    for net in PORTS:
        sheet.port(net, *port_points[net], DIRECTIONS.get(net, "inout"), flip=port_flips.get(net, False))
    return sheet
