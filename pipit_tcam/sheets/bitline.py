from ..cells.bitline import KINDS, NAND
from ..schematic import Sheet, write_symbol
from .gates import supply_ports
from .latch import NFET, PFET

STUB = 40
COLUMN = 200
ROW = 160

def precharge(first, second):
    a, b = first
    c, d = second
    return [(f"MP{a}", PFET, a, "BLPB", "VDD", 0.84), (f"ME{a}", PFET, a, "BLPB", b, 0.84),
            (f"MP{b}", PFET, b, "BLPB", "VDD", 0.84), (f"MP{c}", PFET, c, "BLPB", "VDD", 0.84),
            (f"ME{c}", PFET, c, "BLPB", d, 0.84), (f"MP{d}", PFET, d, "BLPB", "VDD", 0.84)]


def stack(line, data, node):
    return [(f"MW{line}", NFET, line, "WE", node, 0.84), (f"MD{line}", NFET, node, data, "VSS", 0.84)]


def inverter(prefix, source, output, up=0.84, down=0.42):
    return [(f"M{prefix}P", PFET, output, source, "VDD", up), (f"M{prefix}N", NFET, output, source, "VSS", down)]


def nand2(prefix, first, second, output, series):
    """`first` is the device next to the output in the stack."""
    return [(f"M{prefix}PA", PFET, output, first, "VDD", 0.84), (f"M{prefix}PB", PFET, output, second, "VDD", 0.84),
            (f"M{prefix}NA", NFET, output, first, series, 0.84), (f"M{prefix}NB", NFET, series, second, "VSS", 0.84)]


def nor2(prefix, first, second, output, series):
    """`first` is the pMOS next to the output in the stack."""
    return [(f"M{prefix}PA", PFET, output, first, series, 1.26), (f"M{prefix}PB", PFET, series, second, "VDD", 1.26),
            (f"M{prefix}NA", NFET, output, first, "VSS", 0.42), (f"M{prefix}NB", NFET, output, second, "VSS", 0.42)]


def sense(prefix, line, line_bar, node, node_bar):
    """Pass devices open while SAE is low; SAE high cuts them and starts the latch."""
    return [(f"M{prefix}A", PFET, node, "SAE", line, 0.84), (f"M{prefix}B", PFET, node_bar, "SAE", line_bar, 0.84),
            (f"M{prefix}PA", PFET, node, node_bar, "VDD", 0.84), (f"M{prefix}PB", PFET, node_bar, node, "VDD", 0.84),
            (f"M{prefix}NA", NFET, node, node_bar, f"{prefix}TA", 0.84),
            (f"M{prefix}NB", NFET, node_bar, node, f"{prefix}TB", 0.84),
            (f"M{prefix}TA", NFET, f"{prefix}TA", "SAE", "VSS", 0.84),
            (f"M{prefix}TB", NFET, f"{prefix}TB", "SAE", "VSS", 0.84)]


def dummy(prefix, node):
    """Gate load that matches the output inverter on the other side of the latch."""
    return [(f"M{prefix}P", PFET, "VDD", node, "VDD", 0.84), (f"M{prefix}N", NFET, "VSS", node, "VSS", 0.42)]


def blocks(name):
    if name == NAND:
        return [
            ("precharge", precharge(("BLV", "BLVB"), ("BLM", "BLMB"))),
            ("write drivers", stack("BLV", "VB", "A3") + stack("BLVB", "V", "A4") + stack("BLM", "WMB", "A1")
             + stack("BLMB", "WMASK", "A2")),
            ("write data", inverter("WM", "WMASK", "WMB") + nand2("VB", "WDATA", "WMB", "VB", "N1")
             + inverter("V", "VB", "V")),
            ("value sense", sense("SV", "BLV", "BLVB", "SV", "SVB") + inverter("RD", "SVB", "RDATA")
             + dummy("DV", "SV")),
            ("mask sense", sense("SM", "BLM", "BLMB", "SM", "SMB") + inverter("RM", "SMB", "RMASK")
             + dummy("DM", "SM")),
        ]
    return [
        ("precharge", precharge(("BLX", "BLXB"), ("BLY", "BLYB"))),
        ("write drivers", stack("BLXB", "XW", "A1") + stack("BLX", "XN", "A2") + stack("BLY", "YB", "A3")
         + stack("BLYB", "YW", "A4")),
        ("write data", nor2("XW", "WDATA", "WMASK", "XW", "P1") + inverter("XN", "XW", "XN")
         + inverter("WM", "WMASK", "WMB") + nand2("YB", "WDATA", "WMB", "YB", "N1") + inverter("YW", "YB", "YW")),
        ("X sense", sense("SX", "BLX", "BLXB", "SX", "SXB") + nor2("RM", "SY", "SX", "RMASK", "P2")),
        ("Y sense", sense("SY", "BLY", "BLYB", "SY", "SYB") + inverter("RD", "SYB", "RDATA")
         + nor2("ER", "SYB", "SXB", "ERROR", "P3")),
    ]


def pin_stub(sheet, pin, net, direction):
    x, y = pin
    dx, dy = direction
    end = (x + dx * STUB, y + dy * STUB)
    sheet.wire(net, pin, end)
    sheet.label(net, *end, flip=dx < 0)


def draw(name=NAND):
    sheet = Sheet(name, "pipit_tcam/sheets/bitline.py")
    for column, (title, devices) in enumerate(blocks(name)):
        x = 200 + column * 2 * COLUMN
        sheet.text(title, x - 60, 120, 0.3)
        for index, (device, model, drain, gate, source, width) in enumerate(devices):
            y = 220 + index * ROW
            rail = "VDD" if model == PFET else "VSS"
            pins = sheet.fet(model, device, x, y, dict(D=drain, G=gate, S=source, B=rail), width)
            pin_stub(sheet, pins["G"], gate, (-1, 0))
            pin_stub(sheet, pins["B"], rail, (1, 0))
            upward = -1 if model == NFET else 1
            pin_stub(sheet, pins["D"], drain, (0, upward))
            pin_stub(sheet, pins["S"], source, (0, -upward))

    kind = KINDS[name]
    y = 140
    for port in kind.inputs + kind.outputs + kind.bitlines:
        direction = "in" if port in kind.inputs else "out" if port in kind.outputs else "inout"
        x = -200
        sheet.port(port, x, y, direction)
        sheet.wire(port, (x, y), (x + 60, y))
        sheet.label(port, x + 60, y, flip=True)
        y += 40
    supply_ports(sheet, -200, y + 40)
    return sheet


def symbol(folder, name=NAND):
    kind = KINDS[name]
    return write_symbol(folder, name, left=[(port, "in") for port in kind.inputs],
                        right=[(port, "out") for port in kind.outputs],
                        top=[(port, "inout") for port in kind.bitlines],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], columns=4,
                        order=kind.ports)
