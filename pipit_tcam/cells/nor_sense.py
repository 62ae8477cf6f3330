from ..layout.geometry import Box, Cell
from . import nor_cell, precharge

NAME = "tcam_nor_sense"
BITS = 4
LINES = ("SL", "SLB", "BLX", "BLXB", "BLY", "BLYB")

# the replica's mismatch sits at bit 0, farthest from its sense
REPLICA_BIT = 0


def ports():
    names = ["VDD", "VSS", "PREB", "WL", "ML", "MLS", "WL_REPLICA", "ML_REPLICA", "MLS_REPLICA"]
    return names + [f"{line}_B{bit}" for bit in range(BITS) for line in LINES]


def build():
    plan = nor_cell.Floorplan()
    word = nor_cell.build(plan)
    replica = nor_cell.build_replica()
    idle = nor_cell.build_replica_idle()
    sense = precharge.build()
    replica_sense = precharge.build(load=True)
    width, height = plan.width, plan.height
    cell = Cell(NAME)

    # the word on the bottom row, the replica row mirrored above it on the shared VDD rail
    for bit in range(BITS):
        cell.place(word, f"xw{bit}", bit * width, 0)
        unit = replica if bit == REPLICA_BIT else idle
        cell.place(unit, f"xreplica{bit}", bit * width, 2 * height, flip_y=True)
    cell.place(sense, "xsense", BITS * width, 0)
    cell.place(replica_sense, "xreplica_sense", BITS * width, 2 * height, flip_y=True)
    total = BITS * width + sense.boundary.width

    def port(name, layer, box, use="signal"):
        cell.add(layer, box)
        cell.port(name, layer, box, use=use)

    def upper(box):
        return box.flipped_y().moved(0, 2 * height)

    word_ports = {pin.name: pin.box for pin in word.ports}
    sense_ports = {pin.name: pin.box.moved(BITS * width, 0) for pin in sense.ports}
    for suffix, place in (("", lambda box: box), ("_REPLICA", upper)):
        port(f"WL{suffix}", "m3", place(word_ports["WL"]))
        port(f"ML{suffix}", "m3", place(Box(0, word_ports["ML"].y0, total, word_ports["ML"].y1)))
        port(f"MLS{suffix}", "m3", place(sense_ports["MLS"]))
    preb = sense_ports["PREB"]
    port("PREB", "m2", Box(preb.x0, 0, preb.x1, 2 * height))
    for bit in range(BITS):
        for line in LINES:
            box = word_ports[line]
            port(f"{line}_B{bit}", "m2", Box(bit * width + box.x0, 0, bit * width + box.x1, 2 * height))

    rail = plan.rail // 2
    port("VDD", "m1", Box(0, height - rail, total, height + rail), use="power")
    for y in (0, 2 * height):
        port("VSS", "m1", Box(0, y - rail, total, y + rail), use="ground")

    cell.boundary = Box(0, 0, total, 2 * height)
    return cell
