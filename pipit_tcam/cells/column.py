from dataclasses import dataclass

from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import bitline, bitline_replica, nand_pair, nand_replica, nor_cell, row_decoder, wl_driver

NAND = "tcam_nand_column"
NOR = "tcam_nor_column"
NAMES = (NAND, NOR)

# the pairs' chain diffusion reaches past their left edge, so the driver column keeps
# this far off
GAP = 500
M3_HALF = bitline.M3_HALF
DECODER_INPUTS = ("A0", "A1", "A2", "SEL")


@dataclass(frozen=True)
class Plan:
    name: str
    # (instance, builder, flipped, word lines tied low) from the bottom row up
    rows: tuple
    row_ports: tuple
    word_lines: tuple
    top: object
    replica: str
    outputs: tuple


def nand_rows():
    rows = [(f"xrow{row}", nand_pair.build, False, False) for row in range(4)]
    return tuple(rows + [("xreplica", nand_replica.build, False, True), ("xdummy", nand_pair.build, False, True)])


def nor_rows():
    rows = [("xrow0", nor_cell.build, False, False), ("xrow1", nor_cell.build, True, False),
            ("xreplica", nor_cell.build_replica, False, True), ("xdummy", nor_cell.build, True, True)]
    return tuple(rows)


PLANS = {
    NAND: Plan(NAND, nand_rows(), ("PCHB", "ML0L", "ML0R", "ML1L", "ML1R"), ("WL0", "WL1"), bitline.build_nand,
               bitline_replica.NAND, ("RDATA", "RMASK")),
    NOR: Plan(NOR, nor_rows(), ("ML",), ("WL",), bitline.build_nor, bitline_replica.NOR,
              ("RDATA", "RMASK", "ERROR")),
}


def driver_block(name):
    """The decoder with the word-line drivers over it, and the drivers' word lines by row."""
    if name == NAND:
        cell = row_decoder.build_column()
        lines = {(row, line): f"{line}_R{row}" for row in range(4) for line in ("WL0", "WL1")}
        return cell, lines
    decoder = row_decoder.build()
    driver = wl_driver.build(f"{wl_driver.NAME}_nor_r0")
    cell = Cell(f"{NOR}_drivers")
    cell.place(decoder, "xdecoder", 0, 0)
    cell.place(driver, "xdriver0", 0, decoder.boundary.height)

    def port(net, layer, box):
        cell.add(layer, box)
        cell.port(net, layer, box)

    for item in decoder.ports:
        if item.name in DECODER_INPUTS + ("VDD", "VSS"):
            port(item.name, item.layer, item.box)
    for item in driver.ports:
        if item.name in ("WL0", "WL1"):
            port(f"WL_R{item.name[-1]}", item.layer, item.box.moved(0, decoder.boundary.height))
        if item.name == "PHASE":
            port("PHASE", "m2", item.box.moved(0, decoder.boundary.height))
    cell.boundary = Box(0, 0, max(decoder.boundary.x1, driver.boundary.x1),
                        decoder.boundary.height + driver.boundary.height)
    return cell, {(0, "WL"): "WL_R0", (1, "WL"): "WL_R1"}


@dataclass
class Placed:
    cell: Cell
    x: int
    y: int
    flipped: bool = False

    def ports(self, name):
        found = []
        for port in self.cell.ports:
            if port.name == name:
                box = port.box.flipped_y(0) if self.flipped else port.box
                found.append(box.moved(self.x, self.y))
        if not found:
            raise KeyError(f"{self.cell.name} has no port {name}")
        return found

    def port(self, name):
        return self.ports(name)[0]


def build(name=NAND):
    plan = PLANS[name]
    drivers, driven = driver_block(name)
    decoder_height = row_decoder.build().boundary.height
    cell = Cell(name)
    pen = Pen(cell)

    # driver block with its decoder below row 0
    block = Placed(drivers, 0, -decoder_height)
    cell.place(drivers, "xdrivers", block.x, block.y)
    column_x = drivers.boundary.x1 + GAP

    rows, y = [], 0
    for instance, builder, flipped, _ in plan.rows:
        unit = builder()
        height = unit.boundary.height
        placed = Placed(unit, column_x, y + height if flipped else y, flipped)
        cell.place(unit, instance, placed.x, placed.y, flip_y=flipped)
        rows.append(placed)
        y += height
    head = Placed(plan.top(), column_x, y)
    cell.place(head.cell, "xbitline", head.x, head.y)
    replica = Placed(bitline_replica.build(plan.replica), head.x + head.cell.boundary.x1, 0)
    cell.place(replica.cell, "xreplica_column", replica.x, replica.y)
    width = replica.x + replica.cell.boundary.x1

    def port(net, layer, box, use="signal"):
        cell.add(layer, box)
        cell.port(net, layer, box, use=use)

    # rails over the full width, through the gap and over the empty driver places
    supplies = {}
    for placed in rows:
        for net in ("VDD", "VSS"):
            for box in placed.ports(net):
                supplies.setdefault((net, box.y0, box.y1), box)
    for (net, y0, y1) in sorted(supplies):
        port(net, "m1", Box(0, y0, width, y1), use="power" if net == "VDD" else "ground")
    ground = sorted((y0 + y1) // 2 for net, y0, y1 in supplies if net == "VSS")

    # n-well across the gap wherever both sides' wells reach their facing edges, so that
    # no well-to-well spacing arises in it
    left = [box.moved(block.x, block.y) for layer, box in drivers.flatten()
            if layer == "nwell" and box.x1 >= drivers.boundary.x1]
    for placed in rows:
        for layer, box in placed.cell.flatten():
            if layer != "nwell" or box.x0 > 0:
                continue
            box = (box.flipped_y(0) if placed.flipped else box).moved(placed.x, placed.y)
            for other in left:
                y0, y1 = max(box.y0, other.y0), min(box.y1, other.y1)
                if y1 > y0:
                    cell.add("nwell", Box(other.x1, y0, box.x0, y1))

    # word lines across the gap; the replica and dummy rows' are tied to VSS
    for index, (placed, (_, _, _, tied)) in enumerate(zip(rows, plan.rows)):
        for line in plan.word_lines:
            box = placed.port(line)
            if not tied:
                driver = block.port(driven[(index, line)])
                port(driven[(index, line)], "m3", Box(driver.x0, box.y0, box.x1, box.y1))
                continue
            x = drivers.boundary.x1 - 600
            middle = (box.y0 + box.y1) // 2
            rail = min(ground, key=lambda level: abs(level - middle))
            cell.add("m3", Box(x - 300, box.y0, box.x1, box.y1))
            pen.via2(x, middle)
            pen.rect("m2", x - r.VIA1 // 2, min(rail, middle), x + r.VIA1 // 2, max(rail, middle))
            pen.via1(x, rail)

    for index, placed in enumerate(rows):
        for net in plan.row_ports:
            port(f"{net}_R{index}", layer_of(placed.cell, net), placed.port(net))
    for net in ("SL", "SLB"):
        box = rows[0].port(net)
        port(net, "m2", Box(box.x0, 0, box.x1, head.y))
    for net in bitline.KINDS[head.cell.name].bitlines + ("WDATA", "WMASK") + plan.outputs:
        port(net, "m2", head.port(net))
    for net in ("BLPB", "WE", "SAE"):
        port(net, "m3", head.port(net))
    for net in DECODER_INPUTS:
        port(net, "m3", block.port(net))
    port("RD", "m2", replica.port("RD"))

    # PHASE climbs past the empty driver places and crosses over the bitline cell to the
    # replica's word-line gate
    phase, target = block.port("PHASE"), replica.port("PHASE")
    top = head.y + head.cell.boundary.y1
    over = top + 600
    x0, x1 = (phase.x0 + phase.x1) // 2, (target.x0 + target.x1) // 2
    pen.rect("m2", phase.x0, phase.y1 - 200, phase.x1, over)
    pen.rect("m2", target.x0, target.y1 - 200, target.x1, over)
    pen.via2(x0, over)
    pen.via2(x1, over)
    pen.rect("m3", x0 - M3_HALF, over - M3_HALF, x1 + M3_HALF, over + M3_HALF)
    port("PHASE", "m2", phase)
    for net, use in (("VDD", "power"), ("VSS", "ground")):
        for box in head.ports(net) + block.ports(net) + replica.ports(net):
            port(net, "m1", box, use=use)
    order = ports(name)
    cell.ports.sort(key=lambda item: order.index(item.name))
    cell.boundary = Box(0, block.y, width, over + M3_HALF)
    return cell


def ports(name):
    """Port order of a column, as its symbol lists them."""
    plan = PLANS[name]
    kind = bitline.KINDS[bitline.NAND if name == NAND else bitline.NOR]
    found = [*DECODER_INPUTS, "PHASE", "RD", "WE", "BLPB", "WDATA", "WMASK", "SAE", *plan.outputs]
    words = sum(1 for *_, tied in plan.rows if not tied)
    if name == NAND:
        found += [f"{line}_R{row}" for row in range(words) for line in plan.word_lines]
    else:
        found += [f"WL_R{row}" for row in range(words)]
    found += ["SL", "SLB", *kind.bitlines]
    found += [f"{net}_R{row}" for row in range(len(plan.rows)) for net in plan.row_ports]
    return found + ["VDD", "VSS"]


def layer_of(cell, net):
    return next(port.layer for port in cell.ports if port.name == net)


def build_nand():
    return build(NAND)


def build_nor():
    return build(NOR)
