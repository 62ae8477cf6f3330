from pathlib import Path

from ..schematic import Sheet, symbol_pins, write_symbol
from .gates import SYMBOL_COLUMNS, supply_labels, supply_ports

NAME = "tcam_strobe"
SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
PITCH = 400
MAIN = 400
DRIVES = 3
DRIVE_PITCH = 200


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/strobe.py")
    chain = [("xsense", "tcam_logic_inv", "REP", "RS"), ("xmargin", "tcam_logic_delay", "RS", "MD"),
             ("xpulse", "tcam_logic_pulse", "MD", "PY"), ("xbuffer", "tcam_logic_inv", "PY", "STBB")]
    pins = {cell: symbol_pins(SYMBOLS / f"{cell}.sym") for cell in ("tcam_logic_inv", "tcam_logic_delay",
                                                                      "tcam_logic_pulse")}

    # replica sense, margin delay, pulse and buffer in a row
    x = 300
    previous = None
    for name, cell, source, output in chain:
        where = sheet.instance(f"{cell}.sym", name, x, MAIN, pins[cell],
                               dict(A=source, Y=output, VDD="VDD", VSS="VSS"))
        supply_labels(sheet, where)
        if previous:
            sheet.wire(source, previous, where["A"])
            sheet.name_net(source, (previous[0] + where["A"][0]) // 2, MAIN)
        else:
            start = where["A"]
        previous = where["Y"]
        x += PITCH

    # three drivers in parallel on the strobe line
    x += PITCH // 2
    inputs, outputs = [], []
    for index in range(DRIVES):
        y = MAIN + (index - 1) * DRIVE_PITCH
        where = sheet.instance("tcam_logic_inv.sym", f"xdrive{index}", x, y, pins["tcam_logic_inv"],
                               dict(A="STBB", Y="STB", VDD="VDD", VSS="VSS"))
        supply_labels(sheet, where)
        inputs.append(where["A"])
        outputs.append(where["Y"])
    fan_in = inputs[0][0] - 60
    fan_out = outputs[0][0] + 60
    sheet.wire("STBB", previous, (fan_in, MAIN))
    sheet.wire("STBB", (fan_in, inputs[0][1]), (fan_in, inputs[-1][1]))
    sheet.name_net("STBB", (previous[0] + fan_in) // 2, MAIN)
    for point in inputs:
        sheet.wire("STBB", (fan_in, point[1]), point)
    for point in outputs:
        sheet.wire("STB", point, (fan_out, point[1]))
    sheet.wire("STB", (fan_out, outputs[0][1]), (fan_out, outputs[-1][1]))
    end = (fan_out + 100, MAIN)
    sheet.wire("STB", (fan_out, MAIN), end)

    sheet.port("REP", start[0] - 100, MAIN, "in")
    sheet.wire("REP", (start[0] - 100, MAIN), start)
    sheet.port("STB", *end, "out")
    supply_ports(sheet, 40, MAIN + 300)
    return sheet


def symbol(folder):
    return write_symbol(folder, NAME, left=[("REP", "in")], right=[("STB", "out")],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=SYMBOL_COLUMNS)
