from ..schematic import Sheet
from .gates import cell_ports, cell_symbol, nor2

NAME = "tcam_logic_nor2"


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/logic_nor2.py")
    gate = nor2(sheet, "", 240, 300, "A", "B", "Y", "P1")
    points = {}
    for net, point in (("A", gate["first"]), ("B", gate["second"])):
        sheet.wire(net, (40, point[1]), point)
        points[net] = (40, point[1])
    end = (gate["output"][0] + 120, gate["output"][1])
    sheet.wire("Y", gate["output"], end)
    points["Y"] = end
    cell_ports(sheet, NAME, points, (40, 500))
    return sheet


def symbol(folder):
    return cell_symbol(folder, NAME)
