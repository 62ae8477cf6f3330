from dataclasses import dataclass

from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import bitline, nand_pair, nand_replica, nor_cell, wl_driver

NAND = "tcam_nand_column"
NOR = "tcam_nor_column"

# the pairs' chain diffusion reaches past their left edge, so the driver column keeps
# this far off
GAP = 500

PAIR_ROWS = 4
PAIR_PORTS = ("PCHB", "ML0L", "ML0R", "ML1L", "ML1R")


def edge_shapes(cell, layer, x, reach):
    """Shapes of `layer` in `cell` that end within `reach` of the vertical line x."""
    return [box for name, box in cell.flatten() if name == layer and box.x0 - reach <= x <= box.x1 + reach]


def bridge_wells(cell, left, left_x, right, right_x, base_left=0, base_right=0):
    """N-well across the gap wherever both neighbours' wells reach their facing edges, so
    that no well-to-well spacing arises in the gap."""
    for a in edge_shapes(left, "nwell", left.boundary.x1, 0):
        for b in edge_shapes(right, "nwell", 0, 0):
            y0 = max(a.y0 + base_left, b.y0 + base_right)
            y1 = min(a.y1 + base_left, b.y1 + base_right)
            if y1 > y0:
                cell.add("nwell", Box(left_x, y0, right_x, y1))


@dataclass
class Placed:
    cell: Cell
    name: str
    x: int
    y: int

    def port(self, name):
        boxes = [port.box.moved(self.x, self.y) for port in self.cell.ports if port.name == name]
        if not boxes:
            raise KeyError(f"{self.cell.name} has no port {name}")
        return boxes

    @property
    def right(self):
        return self.x + self.cell.boundary.x1


def build_nand():
    driver = wl_driver.build()
    pair = nand_pair.build()
    replica = nand_replica.build()
    top = bitline.build_nand()
    cell = Cell(NAND)
    pen = Pen(cell)

    pitch = pair.boundary.height
    column_x = driver.boundary.x1 + GAP
    drivers = []
    for row in range(PAIR_ROWS):
        drivers.append(Placed(driver, f"xdriver{row}", 0, row * pitch))
        cell.place(driver, f"xdriver{row}", 0, row * pitch)
    rows = []
    for row in range(PAIR_ROWS + 2):
        unit = replica if row == PAIR_ROWS else pair
        name = "xreplica" if row == PAIR_ROWS else "xdummy" if row == PAIR_ROWS + 1 else f"xrow{row}"
        rows.append(Placed(unit, name, column_x, row * pitch))
        cell.place(unit, name, column_x, row * pitch)
    head = Placed(top, "xbitline", column_x, (PAIR_ROWS + 2) * pitch)
    cell.place(top, "xbitline", head.x, head.y)
    width = column_x + pair.boundary.x1

    def port(name, layer, box, use="signal"):
        cell.add(layer, box)
        cell.port(name, layer, box, use=use)

    # word lines across the gap, and the replica and dummy rows' tied to VSS
    for row, placed in enumerate(rows):
        for line in ("WL0", "WL1"):
            box = placed.port(line)[0]
            if row < PAIR_ROWS:
                port(f"{line}_R{row}", "m3", Box(driver.boundary.x1 - 400, box.y0, box.x1, box.y1))
                continue
            x = column_x - GAP - 600
            cell.add("m3", Box(x - 300, box.y0, box.x1, box.y1))
            rail = placed.y + (0 if line == "WL0" else pitch)
            middle = (box.y0 + box.y1) // 2
            pen.via2(x, middle)
            pen.rect("m2", x - r.VIA1 // 2, min(rail, middle), x + r.VIA1 // 2, max(rail, middle))
            pen.via1(x, rail)

    # rails run the full width, through the gap and over the empty driver places
    rail = 240
    for row in range(PAIR_ROWS + 2):
        middle = row * pitch + pitch // 2
        port("VDD", "m1", Box(0, middle - rail, width, middle + rail), use="power")
    for row in range(PAIR_ROWS + 3):
        port("VSS", "m1", Box(0, row * pitch - rail, width, row * pitch + rail), use="ground")
    for row in range(PAIR_ROWS):
        bridge_wells(cell, driver, driver.boundary.x1, pair, column_x, row * pitch, row * pitch)

    for row, placed in enumerate(rows):
        label = f"_R{row}"
        for name in PAIR_PORTS:
            box = placed.port(name)[0]
            port(f"{name}{label}", "m3" if name == "PCHB" else "m1", box)
    for name in ("SL", "SLB"):
        box = rows[0].port(name)[0]
        port(name, "m2", Box(box.x0, 0, box.x1, head.y))
    for name in ("BLV", "BLVB", "BLM", "BLMB", "WDATA", "WMASK", "RDATA", "RMASK"):
        box = head.port(name)[0]
        port(name, "m2", box)
    for name in ("BLPB", "WE", "SAE"):
        port(name, "m3", head.port(name)[0])
    for name in ("PHASE", "COL0", "COL1"):
        box = drivers[0].port(name)[0]
        port(name, "m2", Box(box.x0, 0, box.x1, PAIR_ROWS * pitch))
    for row, placed in enumerate(drivers):
        port(f"ROW{row}", "m2", placed.port("ROW")[0])
    for name, use in (("VDD", "power"), ("VSS", "ground")):
        for box in head.port(name):
            port(name, "m1", box, use=use)
    cell.boundary = Box(0, 0, width, head.y + top.boundary.y1)
    return cell
