from ..schematic import Sheet
from .gates import cell_ports, cell_symbol, clocked_inverter, inverter, nor2

NAME = "tcam_logic_dff"

MAIN = 640
LOOP = MAIN + 420
TOP = MAIN - 300
BOTTOM = LOOP + 280
CLOCK_LINE = 200


def stage(sheet, prefix, x, source, output, nor_output, clocks, nodes):
    """One latch of the flip-flop: clocked inverter in, NOR with R forward and a clocked
    inverter back underneath.  clocks gives the n-gate of the input stage first; nodes
    the series nodes of the input stage, NOR and feedback.  Returns the input stage's
    clock ends, the feedback's clock ends and the points of the loop's lines."""
    first, second = clocks
    into = clocked_inverter(sheet, f"{prefix}I", x, MAIN, source, output, first, second, nodes[0])
    forward = nor2(sheet, f"{prefix}N", x + 260, MAIN, output, "R", nor_output, nodes[1])
    back = clocked_inverter(sheet, f"{prefix}F", x + 260, LOOP, nor_output, output, second, first, nodes[2], side=-1)
    sheet.label("R", *forward["second"])

    line = x + 120
    sheet.wire(output, into["output"], forward["first"])
    sheet.wire(output, (line, MAIN), (line, LOOP), back["output"])
    sheet.name_net(output, x + 60, MAIN)
    turn = forward["output"][0] + 60
    top = (back["input"][0], LOOP - 140)
    sheet.wire(nor_output, forward["output"], (turn, MAIN), (turn, top[1]), top)
    sheet.name_net(nor_output, turn, (MAIN + top[1]) // 2)
    return dict(input=into["input"], into=into, back=back, line=line, output=forward["output"])


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/logic_dff.py")

    # clock inverter, CKB down the left and along the top and bottom
    invert = inverter(sheet, "CKB", 140, MAIN - 460, "CK", "CKB")
    sheet.wire("CK", (0, MAIN - 460), invert["input"])
    sheet.wire("CKB", invert["output"], (CLOCK_LINE, MAIN - 460), (CLOCK_LINE, TOP), (CLOCK_LINE, BOTTOM))
    sheet.name_net("CKB", CLOCK_LINE, MAIN - 400)

    # master, open while CK = 0
    master = stage(sheet, "M", 360, "D", "A", "B", ("CKB", "CK"),
                   (("MIP", "MIN"), "MP", ("MFP", "MFN")))
    sheet.wire("D", (0, MAIN), master["input"])
    sheet.wire("CKB", master["into"]["n_gate"], (CLOCK_LINE, MAIN + 60))
    sheet.label("CK", *master["into"]["p_gate"])
    sheet.label("CK", *master["back"]["n_gate"], flip=True)
    master_drop = master["output"][0] + 120
    sheet.wire("CKB", master["back"]["p_gate"], (master_drop, LOOP - 60), (master_drop, BOTTOM))
    sheet.text("master", 400, TOP + 20, 0.5)

    # slave, open while CK = 1
    slave = stage(sheet, "S", 1120, "B", "C", "E", ("CK", "CKB"),
                  (("SIP", "SIN"), "SP", ("SFP", "SFN")))
    sheet.wire("B", master["output"], slave["input"])
    sheet.label("CK", *slave["into"]["n_gate"])
    sheet.label("CK", *slave["back"]["p_gate"], flip=True)
    slave_rise = slave["into"]["p_gate"]
    sheet.wire("CKB", slave_rise, (slave_rise[0], TOP))
    slave_drop = slave["output"][0] + 120
    sheet.wire("CKB", slave["back"]["n_gate"], (slave_drop, LOOP + 60), (slave_drop, BOTTOM))
    sheet.wire("CKB", (CLOCK_LINE, TOP), (slave_rise[0], TOP))
    sheet.wire("CKB", (CLOCK_LINE, BOTTOM), (master_drop, BOTTOM), (slave_drop, BOTTOM))
    sheet.text("slave", 1160, TOP + 20, 0.5)

    # output inverter, fed from C over the top
    drive = inverter(sheet, "Q", slave_drop + 120, MAIN, "C", "Q")
    over = MAIN - 380
    bracket_x = drive["input"][0]
    sheet.wire("C", (slave["line"], MAIN), (slave["line"], over), (bracket_x, over), (bracket_x, MAIN - 60))
    end = (drive["output"][0] + 120, MAIN)
    sheet.wire("Q", drive["output"], end)

    sheet.wire("R", (0, BOTTOM + 80), (60, BOTTOM + 80))
    sheet.label("R", 60, BOTTOM + 80, flip=True)
    points = {"D": (0, MAIN), "CK": (0, MAIN - 460), "R": (0, BOTTOM + 80), "Q": end}
    cell_ports(sheet, NAME, points, (0, BOTTOM + 160))
    return sheet


def symbol(folder):
    return cell_symbol(folder, NAME)
