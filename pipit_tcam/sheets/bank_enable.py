from pathlib import Path

from ..schematic import Sheet, symbol_pins, write_symbol
from .gates import SYMBOL_COLUMNS, supply_labels, supply_ports

NAME = "tcam_bank_enable"
SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
INPUTS = [("ML0", "in"), ("ML1", "in"), ("STB1", "in"), ("CLK", "in")]
OUTPUTS = [("BEN0", "out"), ("BEN1", "out"), ("BEN2", "out")]

LATCH_X = 1200
LATCH_ROWS = (200, 520, 840)
GATE_X = 600
CLEAR_Y = 1100
CLEAR_LINE = 940


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/bank_enable.py")
    pins = {cell: symbol_pins(SYMBOLS / f"{cell}.sym")
            for cell in ("tcam_logic_latch", "tcam_logic_nor2", "tcam_logic_pulse")}
    points = {}

    # one latch per bank, open for the STB1 pulse
    latches = []
    for index, (data, y) in enumerate(zip(("ML0", "ML1", "NONE"), LATCH_ROWS)):
        nets = dict(D=data, G="STB1", CLR="CLR", Q=f"BEN{index}", VDD="VDD", VSS="VSS")
        where = sheet.instance("tcam_logic_latch.sym", f"xlatch{index}", LATCH_X, y, pins["tcam_logic_latch"], nets)
        supply_labels(sheet, where)
        sheet.label("STB1", *where["G"])
        points[f"BEN{index}"] = (where["Q"][0] + 100, y)
        sheet.wire(f"BEN{index}", where["Q"], points[f"BEN{index}"])
        latches.append(where)

    # no match in the main bank
    none = sheet.instance("tcam_logic_nor2.sym", "xnone", GATE_X, latches[2]["D"][1], pins["tcam_logic_nor2"],
                          dict(A="ML0", B="ML1", Y="NONE", VDD="VDD", VSS="VSS"))
    supply_labels(sheet, none)
    sheet.wire("NONE", none["Y"], latches[2]["D"])
    sheet.name_net("NONE", none["Y"][0] + 60, none["Y"][1])
    for net, latch, branch, gate in (("ML0", latches[0], 200, none["A"]), ("ML1", latches[1], 160, none["B"])):
        y = latch["D"][1]
        points[net] = (0, y)
        sheet.wire(net, (0, y), latch["D"])
        sheet.wire(net, (branch, y), (branch, gate[1]), gate)

    # clear pulse at every rising edge of CLK
    clear = sheet.instance("tcam_logic_pulse.sym", "xclear", GATE_X, CLEAR_Y, pins["tcam_logic_pulse"],
                           dict(A="CLK", Y="CLR", VDD="VDD", VSS="VSS"))
    supply_labels(sheet, clear)
    points["CLK"] = (0, CLEAR_Y)
    sheet.wire("CLK", points["CLK"], clear["A"])
    top = latches[0]["CLR"][1]
    sheet.wire("CLR", clear["Y"], (CLEAR_LINE, CLEAR_Y), (CLEAR_LINE, top))
    for latch in latches:
        sheet.wire("CLR", (CLEAR_LINE, latch["CLR"][1]), latch["CLR"])
    sheet.name_net("CLR", (clear["Y"][0] + CLEAR_LINE) // 2, CLEAR_Y)

    points["STB1"] = (0, CLEAR_Y + 120)
    sheet.wire("STB1", points["STB1"], (60, CLEAR_Y + 120))
    sheet.label("STB1", 60, CLEAR_Y + 120, flip=True)
    for name, direction in INPUTS + OUTPUTS:
        sheet.port(name, *points[name], direction)
    supply_ports(sheet, 0, CLEAR_Y + 200)
    return sheet


def symbol(folder):
    return write_symbol(folder, NAME, left=INPUTS, right=OUTPUTS, bottom=[("VDD", "inout"), ("VSS", "inout")],
                        columns=SYMBOL_COLUMNS)
