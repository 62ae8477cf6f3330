from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell, Instance
from . import composed, logic, wl_driver
from .composed import M3_TRACK, M3_TRACKS, VIA2_M2_END, Composition, Placement, leaf_accesses
from .logic_names import SUPPLIES
from .logic_router import left_edge, round_up

NAME = "tcam_row_decoder"
PORTS = ["A0", "A1", "A2", "SEL", "PHASE", "ROW0", "ROW1", "ROW2", "ROW3", "COL0", "COL1", "VDD", "VSS"]

# the column's lines, in the drivers' channel order
COLUMN = wl_driver.variant(f"{wl_driver.NAME}_r0")
LINES = [name for name in COLUMN.inputs]
OUTPUTS = [name for name in LINES if name != "PHASE"]

# each row output is NOR2 of two halves of the select, (SEL and A1) and (SEL and A0) in
# true or complement form; the NOR2s sit next to the channel so that their outputs are short
PLACEMENTS = (
    [Placement("xcol0", "tcam_logic_inv", dict(A="A2", Y="COL0")),
     Placement("xcol1", "tcam_logic_inv", dict(A="COL0", Y="COL1"))]
    + [Placement(f"xrow{row}", "tcam_logic_nor2",
                 dict(A="H1N" if row & 2 else "H1BN", B="H0N" if row & 1 else "H0BN", Y=f"ROW{row}"))
       for row in range(wl_driver.ROWS)]
    + [Placement("xh1", "tcam_logic_nand2", dict(A="SEL", B="A1", Y="H1N")),
       Placement("xh1b", "tcam_logic_nand2", dict(A="SEL", B="A1B", Y="H1BN")),
       Placement("xh0", "tcam_logic_nand2", dict(A="SEL", B="A0", Y="H0N")),
       Placement("xh0b", "tcam_logic_nand2", dict(A="SEL", B="A0B", Y="H0BN")),
       Placement("xa1", "tcam_logic_inv", dict(A="A1", Y="A1B")),
       Placement("xa0", "tcam_logic_inv", dict(A="A0", Y="A0B"))])


def mirrored(cell):
    """The cell turned upside down in place, so that its VSS rail is on top."""
    height = cell.boundary.height
    turned = Cell(cell.name, boundary=cell.boundary)
    turned.shapes = [(layer, box.flipped_y(height // 2)) for layer, box in cell.shapes]
    turned.labels = [(name, layer, box.flipped_y(height // 2)) for name, layer, box in cell.labels]
    for port in cell.ports:
        turned.port(port.name, port.layer, port.box.flipped_y(height // 2), port.direction, port.use)
    turned.instances = [Instance(item.cell, item.name, item.x, height - item.y, not item.flip_y, item.flip_x)
                        for item in cell.instances]
    return turned


def compose():
    """The gates on one logic row right of the drivers' channel; the outputs run on metal 3
    to their channel line and down it on metal 2 to the bottom edge, PHASE passes through."""
    leaves = {}
    for placement in PLACEMENTS:
        if placement.cell not in leaves:
            leaves[placement.cell] = logic.draw(placement.cell)

    cell = Cell(NAME)
    left = round_up(wl_driver.channel(COLUMN), logic.X_GRID)
    accesses = []
    for placement in PLACEMENTS:
        leaf, route = leaves[placement.cell]
        cell.place(leaf, placement.name, left, 0)
        accesses += leaf_accesses(placement, route, left)
        left += route.width
    width = left

    columns = composed.spread_columns(NAME, accesses)
    segments = composed.net_segments(NAME, columns, width)
    for net in OUTPUTS:
        segment = segments[net]
        x = wl_driver.line_x(COLUMN, net)
        segment.pins.append(x)
        segment.left = min(segment.left, x - M3_TRACK // 2)
    left_edge(NAME, segments, {net: (0, M3_TRACKS - 1) for net in segments}, [], M3_TRACKS, r.M3_SPACE)
    result = Composition(NAME, width, columns, segments)
    composed.draw_route(cell, result)

    pen = Pen(cell)
    half = wl_driver.LINE // 2
    for net in OUTPUTS:
        x, y = wl_driver.line_x(COLUMN, net), result.track_y(net)
        pen.via2(x, y)
        cell.rect("m2", x - half, 0, x + half, y + VIA2_M2_END)
        cell.port(net, "m2", Box(x - half, 0, x + half, y + VIA2_M2_END))
    x = wl_driver.line_x(COLUMN, "PHASE")
    cell.rect("m2", x - half, 0, x + half, logic.HEIGHT)
    cell.port("PHASE", "m2", Box(x - half, 0, x + half, logic.HEIGHT))

    for net in ("A0", "A1", "A2", "SEL"):
        cell.port(net, "m3", composed.m3_box(result, segments[net]))
    for net, segment in segments.items():
        if net not in PORTS:
            cell.label(net, "m3", composed.m3_box(result, segment))
    for supply in SUPPLIES:
        box = logic.rail_box(logic.FRAME, width, supply)
        cell.add("m1", box)
        cell.port(supply, "m1", box, use="power" if supply == "VDD" else "ground")
    cell.ports.sort(key=lambda port: PORTS.index(port.name))
    cell.boundary = Box(0, 0, width, logic.HEIGHT)
    return cell, result


def build():
    cell, _ = compose()
    return mirrored(cell)


COLUMN_NAME = f"{wl_driver.NAME}_x4"
COLUMN_PORTS = ["A0", "A1", "A2", "SEL", "PHASE"] + \
    [f"WL{word}_R{row}" for row in range(wl_driver.ROWS) for word in range(2)] + ["VDD", "VSS"]


def build_column():
    """The decoder under the drivers of rows 0 to 3, each driver on the one above it
    without mirroring, so that the row and column lines join by abutment."""
    decoder = build()
    cell = Cell(COLUMN_NAME)
    cell.place(decoder, "xdecoder", 0, 0)
    bottom = decoder.boundary.height
    width = decoder.boundary.width
    for row in range(wl_driver.ROWS):
        driver = wl_driver.build(f"{wl_driver.NAME}_r{row}")
        y = bottom + row * wl_driver.HEIGHT
        cell.place(driver, f"xdriver{row}", 0, y)
        width = max(width, driver.boundary.width)
        for port in driver.ports:
            if port.name in ("WL0", "WL1"):
                name = f"{port.name}_R{row}"
            elif port.name in ("VDD", "VSS"):
                name = port.name
            else:
                continue
            box = port.box.moved(0, y)
            cell.add(port.layer, box)
            cell.port(name, port.layer, box, use=port.use)

    top = bottom + wl_driver.ROWS * wl_driver.HEIGHT
    for port in decoder.ports:
        if port.name in ("A0", "A1", "A2", "SEL", "VDD", "VSS"):
            cell.add(port.layer, port.box)
            cell.port(port.name, port.layer, port.box, use=port.use)
        elif port.name == "PHASE":
            box = Box(port.box.x0, 0, port.box.x1, top)
            cell.add("m2", box)
            cell.port("PHASE", "m2", box)
    cell.ports.sort(key=lambda port: COLUMN_PORTS.index(port.name))
    cell.boundary = Box(0, 0, width, top)
    return cell
