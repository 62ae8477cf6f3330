import re
from pathlib import Path

from ..model.rows import bit_of_cell, row_name
from ..schematic import Sheet, symbol_pins, write_symbol

SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
GAP = 240
JOG = 30
PORT_ROWS = 12
LINES = ("SL", "SLB", "BLV", "BLVB", "BLM", "BLMB")
CHAIN_NET = re.compile(r"^ML[01][AB]")


def chain(block, column, side):
    """Chain nets of one column and half word, starter node first: the repeater's input
    is node n/2 and its output node R."""
    half = block // 2
    prefix = f"ML{column}{side.upper()}"
    return ([f"{prefix}{k}" for k in range(half + 1)] + [f"{prefix}R"]
            + [f"{prefix}{k}" for k in range(half + 1, block + 1)])


def pair_nets(block, side, index):
    half = block // 2
    bit = bit_of_cell(block, side, index)
    nets = {"WL0": "WL0", "WL1": "WL1", "PCHB": "PCHB", "VDD": "VDD", "VSS": "VSS"}
    nets.update({line: f"{line}_B{bit}" for line in LINES})
    for column in (0, 1):
        nodes = chain(block, column, side)
        left = index if index < half else index + 1
        nets[f"ML{column}L"], nets[f"ML{column}R"] = nodes[left], nodes[left + 1]
    return nets


def placements(block):
    """(instance, cell, nets, flipped) from left to right, as in the row floorplan."""
    half = block // 2
    ends = {column: {side: chain(block, column, side)[-1] for side in "ab"} for column in (0, 1)}

    def starter(side):
        return {"EVAL": "EVAL", "PCHB": "PCHB", "ML0": chain(block, 0, side)[0],
                "ML1": chain(block, 1, side)[0], "VDD": "VDD", "VSS": "VSS"}

    def repeater(side):
        nets = {"PCHB": "PCHB", "VDD": "VDD", "VSS": "VSS"}
        for column in (0, 1):
            nodes = chain(block, column, side)
            nets[f"ML{column}L"], nets[f"ML{column}R"] = nodes[half], nodes[half + 1]
        return nets

    row = [("xsa", "tcam_starter", starter("a"), False)]
    for index in range(block):
        if index == half:
            row.append(("xra", "tcam_repeater", repeater("a"), False))
        row.append((f"xa{index}", "tcam_nand_pair", pair_nets(block, "a", index), False))
    row.append(("xpm", "tcam_partial_match",
                {"PCHB": "PCHB", "ML0A": ends[0]["a"], "ML1A": ends[1]["a"], "ML0B": ends[0]["b"],
                 "ML1B": ends[1]["b"], "P0": "P0", "P1": "P1", "VDD": "VDD", "VSS": "VSS"}, False))
    row.append(("xmm", "tcam_main_match",
                {"P0": "P0", "P1": "P1", "STB2": "STB2", "CLR": "CLR", "ML0B": ends[0]["b"], "ML1B": ends[1]["b"],
                 "MLOUT0": "MLOUT0", "MLOUT1": "MLOUT1", "VDD": "VDD", "VSS": "VSS"}, False))
    for index in reversed(range(block)):
        row.append((f"xb{index}", "tcam_nand_pair", pair_nets(block, "b", index), True))
        if index == half:
            row.append(("xrb", "tcam_repeater", repeater("b"), True))
    row.append(("xsb", "tcam_starter", starter("b"), True))
    return row


def ports(block):
    # the supplies lead, because ngspice drops a port named like a .param (vdd) from the
    # 100th place on
    names = ["VDD", "VSS", "WL0", "WL1", "PCHB", "EVAL", "STB2", "CLR", "MLOUT0", "MLOUT1"]
    return names + [f"{line}_B{bit}" for bit in range(2 * block) for line in LINES]


def direction(port):
    if port.startswith("MLOUT"):
        return "out"
    if port.startswith("BL") or port in ("VDD", "VSS"):
        return "inout"
    return "in"


def draw(block):
    sheet = Sheet(row_name(block), "pipit_tcam.sheets.row")
    row = placements(block)
    pins = {cell: symbol_pins(SYMBOLS / f"{cell}.sym") for cell in {cell for _, cell, _, _ in row}}
    internal = {net for _, _, nets, _ in row for net in nets.values() if CHAIN_NET.match(net) or net in ("P0", "P1")}

    # instances left to right, each clear of the last by GAP
    x, placed = 0, []
    for name, cell, nets, flipped in row:
        offsets = [dx if not flipped else -dx for dx, _ in pins[cell].values()]
        x -= min(offsets)
        placed.append((name, sheet.instance(f"{cell}.sym", name, x, 0, pins[cell], nets, flip=flipped), nets))
        x += max(offsets) + GAP

    # internal nets: facing pins of neighbours in a Z through the gap between them; a
    # pin on the far side of its neighbour (the main match's feed-through) over the top
    def side(where, point):
        xs = [px for px, _ in where.values()]
        return "right" if point[0] == max(xs) else "left" if point[0] == min(xs) else "other"

    named, corners, done = set(), {}, set()
    for index, ((_, left, left_nets), (_, right, right_nets)) in enumerate(zip(placed, placed[1:])):
        joins = [(net, left[pin], right[other], pin, other) for pin, net in left_nets.items() if net in internal
                 for other, also in right_nets.items() if also == net
                 and side(left, left[pin]) == "right" and side(right, right[other]) == "left"]
        for slot, (net, start, end, pin, other) in enumerate(sorted(joins, key=lambda join: join[1][1])):
            middle = start[0] + JOG * (slot + 1)
            if start[1] == end[1]:
                sheet.wire(net, start, end)
            else:
                sheet.wire(net, start, (middle, start[1]), (middle, end[1]), end)
            corners[(net, index)] = (middle, start[1])
            done |= {(index, pin), (index + 1, other)}
            if net not in named:
                sheet.name_net(net, middle, start[1])
                named.add(net)
    top = min(py for _, where, _ in placed for _, py in where.values()) - 4 * JOG
    for index, ((_, left, left_nets), (_, right, right_nets)) in enumerate(zip(placed, placed[1:])):
        overs = [(net, left[pin], pin, other) for pin, net in left_nets.items() if net in internal
                 for other, also in right_nets.items() if also == net
                 and side(left, left[pin]) == "right" and side(right, right[other]) == "right"]
        for slot, (net, start, pin, other) in enumerate(sorted(overs, key=lambda over: over[1][1])):
            if (net, index + 1) not in corners:
                raise ValueError(f"{net} passes over {placed[index + 1][0]} to nothing")
            landing = corners[(net, index + 1)]
            stub = start[0] + JOG // 3 * (slot + 1)
            track = top - JOG * (slot + 1)
            sheet.wire(net, start, (stub, start[1]), (stub, track), (landing[0], track), landing)
            done |= {(index, pin), (index + 1, other)}
    for index, (name, where, nets) in enumerate(placed):
        for pin, net in nets.items():
            if net in internal and (index, pin) not in done:
                raise ValueError(f"{name}.{pin} ({net}) is left unwired")

    for _, where, nets in placed:
        for pin, net in nets.items():
            if net in internal:
                continue
            px, py = where[pin]
            centre_x = sum(point[0] for point in where.values()) / len(where)
            top, bottom = min(point[1] for point in where.values()), max(point[1] for point in where.values())
            if py == top and py < 0 and abs(px - centre_x) < abs(py):
                sheet.label(net, px, py, rotation=1)
            elif py == bottom and py > 0 and abs(px - centre_x) < abs(py):
                sheet.label(net, px, py, rotation=3)
            else:
                sheet.label(net, px, py, flip=px > centre_x)

    # ports, in columns of PORT_ROWS at the left of the row
    for index, port in enumerate(ports(block)):
        column, line = divmod(index, PORT_ROWS)
        x, y = -400 - 200 * (len(ports(block)) // PORT_ROWS - column), -30 * (PORT_ROWS - 1) // 2 + 30 * line
        sheet.port(port, x, y, direction(port))
        sheet.wire(port, (x, y), (x + 40, y))
        sheet.label(port, x + 40, y, flip=True)
    missing = internal - named
    if missing:
        raise ValueError(f"internal nets left unwired: {sorted(missing)}")
    return sheet


def symbol(folder, block):
    half = (len(ports(block)) + 1) // 2
    pins = [(port, direction(port)) for port in ports(block)]
    return write_symbol(folder, row_name(block), left=pins[:half], right=pins[half:])
