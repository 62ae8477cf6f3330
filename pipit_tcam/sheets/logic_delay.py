from ..schematic import Sheet
from .gates import cell_ports, cell_symbol, inverter

NAME = "tcam_logic_delay"

MAIN = 240
PITCH = 240
# stages 1 and 3 are long-channel, which sets the delay
LENGTHS = (0.30, 0.15, 0.30, 0.15)


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/logic_delay.py")
    nets = ["A", "N1", "N2", "N3", "Y"]
    previous = (0, MAIN)
    for index, length in enumerate(LENGTHS):
        source, output = nets[index], nets[index + 1]
        gate = inverter(sheet, str(index + 1), 240 + index * PITCH, MAIN, source, output, length=length)
        sheet.wire(source, previous, gate["input"])
        if index > 0:
            sheet.name_net(source, (previous[0] + gate["input"][0]) // 2, MAIN)
        previous = gate["output"]
    end = (previous[0] + 120, MAIN)
    sheet.wire("Y", previous, end)
    cell_ports(sheet, NAME, {"A": (0, MAIN), "Y": end}, (0, MAIN + 240))
    return sheet


def symbol(folder):
    return cell_symbol(folder, NAME)
