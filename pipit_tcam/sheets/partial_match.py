from ..schematic import Sheet, write_symbol

NAME = "tcam_partial_match"

SMALL = 0.42
NOR_PULL_UP = 1.68
KEEPER_LENGTH = 1.0

# x of the chain-end port at the right end of a column, and the step between columns
RIGHT = 1600
COLUMN_STEP = 580


def fet(sheet, model, name, x, y, nets, width, length=0.15, flip=False):
    """A device with its body labelled on the side away from its gate."""
    pins = sheet.fet(model, name, x, y, nets, width, length, flip=flip)
    sheet.label(nets["B"], *pins["B"], flip=not flip)
    return pins


def supply(sheet, net, pin, rise):
    end = (pin[0], pin[1] + rise)
    sheet.wire(net, pin, end)
    sheet.label(net, *end, rotation=3 if rise < 0 else 1)


def chain_end(sheet, column, side, base):
    """Precharge, weak keeper and keeper inverter of one chain end, drawn above its line
    at y = base.  Side A reads left to right from the port at x = 0, side B is its mirror
    image about the middle of the column."""
    end = f"ML{column}{side}"
    keep = f"K{side}{column}"
    mirror = side == "B"

    def at(x):
        return RIGHT - x if mirror else x

    precharge = fet(sheet, "pfet_01v8", f"MP{side}{column}", at(120), base - 100,
                    dict(D=end, G="PCHB", S="VDD", B="VDD"), SMALL, flip=mirror)
    keeper = fet(sheet, "pfet_01v8", f"MK{side}{column}", at(300), base - 100,
                 dict(D=end, G=keep, S="VDD", B="VDD"), SMALL, KEEPER_LENGTH, flip=not mirror)
    up = fet(sheet, "pfet_01v8", f"MKP{side}{column}", at(440), base - 200,
             dict(D=keep, G=end, S="VDD", B="VDD"), SMALL, flip=not mirror)
    down = fet(sheet, "nfet_01v8", f"MKN{side}{column}", at(440), base - 100,
               dict(D=keep, G=end, S="VSS", B="VSS"), SMALL, flip=not mirror)

    for pins in (precharge, keeper):
        sheet.wire(end, pins["D"], (pins["D"][0], base))
        supply(sheet, "VDD", pins["S"], -30)
    sheet.wire("PCHB", precharge["G"], (at(80), base - 100))
    sheet.label("PCHB", at(80), base - 100, flip=mirror)

    # inverter output back to the keeper gate
    tap = (at(420), base - 150)
    sheet.wire(keep, up["D"], tap, down["D"])
    sheet.wire(keep, tap, (at(340), base - 150), (at(340), base - 100), keeper["G"])
    sheet.name_net(keep, at(380), base - 150)
    supply(sheet, "VDD", up["S"], -30)
    supply(sheet, "VSS", down["S"], 30)

    # inverter input from the chain-end line
    sheet.wire(end, up["G"], (at(480), base - 200), (at(480), base - 100))
    sheet.wire(end, down["G"], (at(480), base - 100), (at(480), base))
    sheet.port(end, at(0), base, "inout", flip=not mirror)
    return at(480)


def nor(sheet, column, base):
    """P = NOR(MLA, MLB): series pull-up above the output, parallel pull-down below it,
    A entering on the left and B on the right."""
    a, b, n, p = f"ML{column}A", f"ML{column}B", f"N{column}", f"P{column}"
    top = fet(sheet, "pfet_01v8", f"MOPA{column}", 680, base - 200, dict(D=n, G=a, S="VDD", B="VDD"), NOR_PULL_UP)
    series = fet(sheet, "pfet_01v8", f"MOPB{column}", 720, base - 100, dict(D=p, G=b, S=n, B="VDD"), NOR_PULL_UP,
                 flip=True)
    left = fet(sheet, "nfet_01v8", f"MONA{column}", 680, base + 80, dict(D=p, G=a, S="VSS", B="VSS"), SMALL)
    right = fet(sheet, "nfet_01v8", f"MONB{column}", 900, base + 80, dict(D=p, G=b, S="VSS", B="VSS"), SMALL,
                flip=True)

    supply(sheet, "VDD", top["S"], -30)
    sheet.wire(n, top["D"], series["S"])
    sheet.name_net(n, 700, base - 150)
    for pins in (left, right):
        supply(sheet, "VSS", pins["S"], 30)

    # output node, leaving downwards between the pull-down devices
    middle = (790, base + 20)
    sheet.wire(p, series["D"], (700, base + 20), left["D"])
    sheet.wire(p, (700, base + 20), middle, (880, base + 20), right["D"])
    sheet.wire(p, middle, (790, base + 200), (1000, base + 200))
    sheet.port(p, 1000, base + 200, "out")

    # inputs
    sheet.wire(a, top["G"], (620, base - 200), (620, base))
    sheet.wire(a, (620, base), (620, base + 80), left["G"])
    sheet.wire(b, series["G"], (960, base - 100), (960, base))
    sheet.wire(b, (960, base), (960, base + 80), right["G"])
    return 620, 960


def draw():
    sheet = Sheet(NAME, "pipit_tcam.sheets.partial_match")
    for net, direction, y in (("PCHB", "in", 0), ("VDD", "inout", 30), ("VSS", "inout", 60)):
        sheet.port(net, -200, y, direction, flip=direction == "inout")
        sheet.wire(net, (-200, y), (-160, y))
        sheet.label(net, -160, y, flip=True)

    for column in (0, 1):
        base = 300 + column * COLUMN_STEP
        sheet.text(f"column {column}", 0, base - 300, 0.5)
        a_tap = chain_end(sheet, column, "A", base)
        b_tap = chain_end(sheet, column, "B", base)
        a_gate, b_gate = nor(sheet, column, base)
        sheet.wire(f"ML{column}A", (0, base), (a_tap, base), (a_gate, base))
        sheet.wire(f"ML{column}B", (RIGHT, base), (b_tap, base), (b_gate, base))
    return sheet


def symbol(folder):
    return write_symbol(folder, NAME,
                        left=[("PCHB", "in"), ("ML0A", "inout"), ("ML1A", "inout")],
                        right=[("ML0B", "inout"), ("ML1B", "inout"), ("P0", "out"), ("P1", "out")],
                        bottom=[("VDD", "inout"), ("VSS", "inout")])
