from ..schematic import Sheet, write_symbol

NAME = "tcam_starter"

EVAL = 1.68
PRECHARGE = 0.42


def symbol(folder):
    return write_symbol(folder, NAME, left=[("EVAL", "in"), ("PCHB", "in")],
                        right=[("ML0", "inout"), ("ML1", "inout")],
                        bottom=[("VDD", "inout"), ("VSS", "inout")])


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/starter.py")
    left = 40
    pchb_y, vdd_y, vss_y, eval_y = 40, 80, 300, 340
    top = 140
    columns = (240, 540)

    for column, x in enumerate(columns):
        node = f"ML{column}"
        sheet.text(f"column {column}", x - 60, top - 130)

        # precharge above the pull-down, drains on the chain node
        up = sheet.fet("pfet_01v8", f"MPCH{column}", x, top,
                       dict(D=node, G="PCHB", S="VDD", B="VDD"), PRECHARGE)
        down = sheet.fet("nfet_01v8", f"MEVAL{column}", x, top + 120,
                         dict(D=node, G="EVAL", S="VSS", B="VSS"), EVAL)
        middle = (up["D"][0], top + 60)
        sheet.wire(node, up["D"], down["D"])
        sheet.wire(node, middle, (x + 100, middle[1]))
        sheet.port(node, x + 100, middle[1])

        # gates from the buses, supplies to the rails
        sheet.wire("PCHB", (x - 60, pchb_y), (x - 60, top), up["G"])
        sheet.wire("EVAL", (x - 60, eval_y), (x - 60, top + 120), down["G"])
        sheet.wire("VDD", up["S"], (up["S"][0], vdd_y))
        sheet.wire("VSS", down["S"], (down["S"][0], vss_y))

        # bodies
        for pins, supply in ((up, "VDD"), (down, "VSS")):
            end = (pins["B"][0] + 20, pins["B"][1])
            sheet.wire(supply, pins["B"], end)
            sheet.label(supply, *end, flip=True)

    right = columns[-1]
    sheet.wire("PCHB", (left, pchb_y), (right - 60, pchb_y))
    sheet.wire("EVAL", (left, eval_y), (right - 60, eval_y))
    sheet.wire("VDD", (left, vdd_y), (right + 20, vdd_y))
    sheet.wire("VSS", (left, vss_y), (right + 20, vss_y))
    sheet.port("PCHB", left, pchb_y, "in")
    sheet.port("EVAL", left, eval_y, "in")
    sheet.port("VDD", left, vdd_y, flip=True)
    sheet.port("VSS", left, vss_y, flip=True)
    return sheet
