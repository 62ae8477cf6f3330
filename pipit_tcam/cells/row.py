from ..layout import rules as r
from ..layout.geometry import Box, Cell
from ..model.rows import bit_of_cell, replica_row_name, row_name
from . import main_match, nand_pair, nand_replica, partial_match, repeater, starter

LINES = ("SL", "SLB", "BLV", "BLVB", "BLM", "BLMB")


def floorplan(block):
    """(instance, cell key, mirrored) from left to right: starter A, block A with its
    repeater after cell n/2 - 1, partial and main match, block B mirrored, starter B."""
    half = block // 2
    row = [("xsa", "starter", False)]
    for index in range(block):
        if index == half:
            row.append(("xra", "repeater", False))
        row.append((f"xa{index}", "pair", False))
    row += [("xpm", "partial", False), ("xmm", "main", False)]
    for index in reversed(range(block)):
        row.append((f"xb{index}", "pair", True))
        if index == half:
            row.append(("xrb", "repeater", True))
    row.append(("xsb", "starter", True))
    return row


def build(block, plan=nand_pair.Floorplan(), replica=False):
    """A word row, or with replica its replica row of tied pairs, which also brings out
    the partial-match outputs for the gate that senses it."""
    pair = nand_replica if replica else nand_pair
    cells = dict(pair=pair.build(plan), starter=starter.build(), repeater=repeater.build(),
                 partial=partial_match.build(), main=main_match.build())
    for cell in cells.values():
        if cell.boundary.height != plan.height:
            raise ValueError(f"{cell.name} is {cell.boundary.height} nm high, not the row's {plan.height}")
    row = Cell(replica_row_name(block) if replica else row_name(block))

    # abut left to right; a mirrored cell's origin is its right edge
    x, placed = 0, []
    for name, key, mirrored in floorplan(block):
        cell = cells[key]
        width = cell.boundary.width
        row.place(cell, name, x + width if mirrored else x, 0, flip_x=mirrored)
        placed.append((name, cell, x, mirrored))
        x += width
    total = x

    def moved(box, left, width, mirrored):
        return box.flipped_x().moved(left + width, 0) if mirrored else box.moved(left, 0)

    def port(name, layer, box, use="signal"):
        row.add(layer, box)
        row.port(name, layer, box, use=use)

    def cell_port(cell, name):
        boxes = [item for item in cell.ports if item.name == name]
        if not boxes:
            raise ValueError(f"{cell.name} has no port {name}")
        return boxes[0]

    # word lines and precharge run the whole row in metal 3
    pair_ports = {item.name: item for item in cells["pair"].ports}
    for name in ("WL0", "WL1", "PCHB"):
        box = pair_ports[name].box
        port(name, "m3", Box(0, box.y0, total, box.y1))

    for name, cell, left, mirrored in placed:
        width = cell.boundary.width
        if name.startswith(("xa", "xb")):
            bit = bit_of_cell(block, name[1], int(name[2:]))
            for line in LINES:
                item = pair_ports[line]
                port(f"{line}_B{bit}", item.layer, moved(item.box, left, width, mirrored))
        elif name in ("xsa", "xsb"):
            item = cell_port(cell, "EVAL")
            port("EVAL", item.layer, moved(item.box, left, width, mirrored))
        elif name == "xpm" and replica:
            for signal in ("P0", "P1"):
                item = cell_port(cell, signal)
                port(signal, item.layer, moved(item.box, left, width, mirrored))
        elif name == "xmm":
            for signal in ("STB2", "CLR"):
                item = cell_port(cell, signal)
                port(signal, item.layer, moved(item.box, left, width, mirrored))
            # match outputs carried over block B to the row's end
            for signal in ("MLOUT0", "MLOUT1"):
                item = cell_port(cell, signal)
                box = moved(item.box, left, width, mirrored)
                if item.layer != "m3":
                    raise ValueError(f"{signal} of {cell.name} is not on metal 3")
                port(signal, "m3", Box(box.x0, box.y0, total, box.y1))

    rail = plan.rail // 2
    port("VDD", "m1", Box(0, plan.half_height - rail, total, plan.half_height + rail), use="power")
    for y in (0, plan.height):
        port("VSS", "m1", Box(0, y - rail, total, y + rail), use="ground")

    row.boundary = Box(0, 0, total, plan.height)
    if row.boundary.width % r.GRID:
        raise ValueError("row width off the grid")
    return row
