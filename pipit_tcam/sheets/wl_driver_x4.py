from pathlib import Path

from ..cells import row_decoder, wl_driver
from ..schematic import Sheet, symbol_pins, write_symbol
from .gates import supply_labels, supply_ports

NAME = row_decoder.COLUMN_NAME
SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
DECODER = (300, 300)
DRIVER_X = 1200
DRIVER_FIRST = 700
DRIVER_PITCH = 300
BUS_X = 500
BUS_PITCH = 40
LINES = ["PHASE"] + [f"ROW{row}" for row in range(wl_driver.ROWS)] + ["COL0", "COL1"]


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/wl_driver_x4.py")
    decoder_pins = symbol_pins(SYMBOLS / f"{row_decoder.NAME}.sym")
    bus = {net: BUS_X + index * BUS_PITCH for index, net in enumerate(LINES)}
    ends = {net: [] for net in LINES}

    # decoder, its inputs from the left
    nets = {pin: pin for pin in decoder_pins}
    where = sheet.instance(f"{row_decoder.NAME}.sym", "xdecoder", *DECODER, decoder_pins, nets)
    supply_labels(sheet, where)
    for net in ("A0", "A1", "A2", "SEL"):
        sheet.port(net, 0, where[net][1], "in")
        sheet.wire(net, (0, where[net][1]), where[net])
    for net in LINES:
        sheet.wire(net, where[net], (bus[net], where[net][1]))
        ends[net].append(where[net][1])
    sheet.port("PHASE", bus["PHASE"], 100, "in")
    ends["PHASE"].append(100)

    # drivers of rows 0 to 3, every one on all the row and column lines
    for row in range(wl_driver.ROWS):
        symbol = f"{wl_driver.NAME}_r{row}"
        pins = symbol_pins(SYMBOLS / f"{symbol}.sym")
        nets = {pin: pin for pin in pins}
        nets.update(WL0=f"WL0_R{row}", WL1=f"WL1_R{row}")
        where = sheet.instance(f"{symbol}.sym", f"xdriver{row}", DRIVER_X, DRIVER_FIRST + row * DRIVER_PITCH,
                               pins, nets)
        supply_labels(sheet, where)
        for net in LINES:
            sheet.wire(net, (bus[net], where[net][1]), where[net])
            ends[net].append(where[net][1])
        for pin in ("WL0", "WL1"):
            end = (where[pin][0] + 100, where[pin][1])
            sheet.wire(nets[pin], where[pin], end)
            sheet.port(nets[pin], *end, "out")

    for net in LINES:
        sheet.wire(net, (bus[net], min(ends[net])), (bus[net], max(ends[net])))

    supply_ports(sheet, 0, DRIVER_FIRST + wl_driver.ROWS * DRIVER_PITCH)
    return sheet


def symbol(folder):
    return write_symbol(folder, NAME, left=[(net, "in") for net in ("A0", "A1", "A2", "SEL", "PHASE")],
                        right=[(f"WL{word}_R{row}", "out") for row in range(wl_driver.ROWS) for word in range(2)],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=4)
