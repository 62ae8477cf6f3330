from ..schematic import Sheet, write_symbol
from .gates import inverter, nand2, supply_ports

NAME = "tcam_sl_driver"

# widths, um: the output stages drive a search line of seven pairs
OUTPUT = (2.52, 1.68)
ENABLE_UP = 1.26

TOP, BOTTOM = 200, 700


def symbol(folder):
    return write_symbol(folder, NAME, left=[("KEY", "in"), ("EN", "in")],
                        right=[("SL", "out"), ("SLB", "out")],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=4)


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/sl_driver.py")

    # key inverter
    key = inverter(sheet, "K", 240, TOP, "KEY", "KB")
    sheet.wire("KEY", (0, TOP), key["input"])

    # SL side: not (EN and KEY), inverted
    high = nand2(sheet, "A", 700, TOP, "EN", "KEY", "SLN", "N1", first_up=ENABLE_UP)
    sheet.wire("KEY", (100, TOP), (100, high["second"][1]), high["second"])
    sl = inverter(sheet, "SL", high["output"][0] + 220, TOP, "SLN", "SL", widths=OUTPUT)
    sheet.wire("SLN", high["output"], sl["input"])
    sheet.name_net("SLN", sl["input"][0] - 40, TOP)
    sl_end = (sl["output"][0] + 120, TOP)
    sheet.wire("SL", sl["output"], sl_end)

    # SLB side: not (EN and not KEY), inverted
    low = nand2(sheet, "B", 700, BOTTOM, "EN", "KB", "SLBN", "N2", first_up=ENABLE_UP)
    turn = key["output"][0] + 120
    sheet.wire("KB", key["output"], (turn, TOP), (turn, low["second"][1]), low["second"])
    sheet.name_net("KB", turn, TOP)
    slb = inverter(sheet, "SLB", low["output"][0] + 220, BOTTOM, "SLBN", "SLB", widths=OUTPUT)
    sheet.wire("SLBN", low["output"], slb["input"])
    sheet.name_net("SLBN", slb["input"][0] - 40, BOTTOM)
    slb_end = (slb["output"][0] + 120, BOTTOM)
    sheet.wire("SLB", slb["output"], slb_end)

    # enable to both NAND gates, next to their outputs
    feed = high["first"][0] - 60
    enable = (0, (TOP + BOTTOM) // 2)
    sheet.wire("EN", high["first"], (feed, TOP), (feed, BOTTOM), low["first"])
    sheet.wire("EN", enable, (feed, enable[1]))

    sheet.port("KEY", 0, TOP, "in")
    sheet.port("EN", *enable, "in")
    sheet.port("SL", *sl_end, "out")
    sheet.port("SLB", *slb_end, "out")
    supply_ports(sheet, 0, BOTTOM + 300)
    return sheet
