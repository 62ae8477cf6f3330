from ..schematic import Sheet
from .gates import cell_ports, cell_symbol, inverter, nand2

NAME = "tcam_logic_pulse"

MAIN = 360
PITCH = 240
SLOW = 0.35


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/logic_pulse.py")

    # three slow inverters from A to D3
    nets = ["A", "D1", "D2", "D3"]
    previous = (0, MAIN)
    for index in range(3):
        source, output = nets[index], nets[index + 1]
        gate = inverter(sheet, f"D{index + 1}", 240 + index * PITCH, MAIN, source, output, length=SLOW)
        sheet.wire(source, previous, gate["input"])
        if index > 0:
            sheet.name_net(source, (previous[0] + gate["input"][0]) // 2, MAIN)
        previous = gate["output"]

    # NAND of A and D3, A next to the output
    merge = nand2(sheet, "YB", 1060, MAIN, "A", "D3", "YB", "N1")
    turn = previous[0] + 140
    sheet.wire("D3", previous, (turn, MAIN), (turn, merge["second"][1]), merge["second"])
    sheet.name_net("D3", turn, MAIN + 80)
    feed = merge["first"][0] - 60
    sheet.wire("A", (120, MAIN), (120, MAIN - 240), (feed, MAIN - 240), (feed, MAIN), merge["first"])

    # output inverter
    drive = inverter(sheet, "Y", merge["output"][0] + 220, MAIN, "YB", "Y")
    sheet.wire("YB", merge["output"], drive["input"])
    sheet.name_net("YB", drive["input"][0] - 40, MAIN)
    end = (drive["output"][0] + 120, MAIN)
    sheet.wire("Y", drive["output"], end)
    cell_ports(sheet, NAME, {"A": (0, MAIN), "Y": end}, (0, MAIN + 360))
    return sheet


def symbol(folder):
    return cell_symbol(folder, NAME)
