from ..cells.nor_cell import REPLICA, REPLICA_IDLE
from ..schematic import write_symbol
from . import nor_cell

NAMES = {"VDD": REPLICA, "VSS": REPLICA_IDLE}


def draw(stored):
    return nor_cell.draw(NAMES[stored], stored)


def symbol(folder, stored):
    """The NOR cell's symbol under the replica's name, so that the cells swap in a row."""
    lines = ["SL", "SLB", "BLX", "BLXB", "BLY", "BLYB"]
    return write_symbol(folder, NAMES[stored], left=[("WL", "in")],
                        top=[(line, "in" if line.startswith("SL") else "inout") for line in lines],
                        right=[("ML", "inout")], bottom=[("VDD", "inout"), ("VSS", "inout")])
