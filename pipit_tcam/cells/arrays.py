from . import nand_pair
from ..layout.geometry import Box, Cell


def nand_pair_array(rows=2, bits=2, plan=nand_pair.Floorplan()):
    """Pairs abutted left to right along the chains and bottom to top on shared rails."""
    pair = nand_pair.build(plan)
    width, height = plan.width, plan.height
    cell = Cell(f"tcam_nand_pair_{rows}x{bits}")
    for row in range(rows):
        for bit in range(bits):
            cell.place(pair, f"xr{row}b{bit}", bit * width, row * height)

    # labels go on top-cell copies of the metal they name
    def port(name, layer, box, use="signal"):
        cell.add(layer, box)
        cell.port(name, layer, box, use=use)

    total = bits * width
    pair_ports = {port.name: port for port in pair.ports}
    for row in range(rows):
        base = row * height
        for name in ("WL0", "WL1", "PCHB"):
            box = pair_ports[name].box
            port(f"{name}_R{row}", "m3", Box(0, base + box.y0, total, base + box.y1))
        for name in ("ML0L", "ML1L"):
            port(f"{name}_R{row}", "m1", pair_ports[name].box.moved(0, base))
        for name in ("ML0R", "ML1R"):
            port(f"{name}_R{row}", "m1", pair_ports[name].box.moved((bits - 1) * width, base))
    for bit in range(bits):
        for name in ("SL", "SLB", "BLV", "BLVB", "BLM", "BLMB"):
            box = pair_ports[name].box
            port(f"{name}_B{bit}", "m2", Box(bit * width + box.x0, 0, bit * width + box.x1, rows * height))
    rail = plan.rail // 2
    for row in range(rows):
        middle = row * height + plan.half_height
        port("VDD", "m1", Box(0, middle - rail, total, middle + rail), use="power")
    for row in range(rows + 1):
        port("VSS", "m1", Box(0, row * height - rail, total, row * height + rail), use="ground")

    cell.boundary = Box(0, 0, total, rows * height)
    return cell
