from ..schematic import Sheet
from .gates import cell_ports, cell_symbol, clocked_inverter, inverter, nor2

NAME = "tcam_logic_latch"

MAIN = 640
LOOP = MAIN + 420
TOP = MAIN - 300


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/logic_latch.py")

    # gate inverter, GB over the top
    invert = inverter(sheet, "GB", 140, MAIN - 460, "G", "GB")
    sheet.wire("G", (0, MAIN - 460), invert["input"])

    # input stage, open while G = 1
    stage = clocked_inverter(sheet, "IN", 300, MAIN, "D", "X", "G", "GB", ("IP", "IN"), widths=(0.84, 0.84))
    sheet.wire("D", (0, MAIN), stage["input"])
    sheet.label("G", *stage["n_gate"])
    gb_x = stage["p_gate"][0]
    sheet.wire("GB", invert["output"], (gb_x, MAIN - 460), stage["p_gate"])

    # loop: NOR forward, feedback clocked inverter back underneath
    forward = nor2(sheet, "S", 560, MAIN, "X", "CLR", "S", "SP")
    back = clocked_inverter(sheet, "FB", 560, LOOP, "S", "X", "GB", "G", ("FP", "FN"), side=-1)
    x_line = 400
    sheet.wire("X", stage["output"], forward["first"])
    sheet.wire("X", (x_line, MAIN), (x_line, LOOP), back["output"])
    s_line = forward["output"][0] + 60
    sheet.wire("S", forward["output"], (s_line, MAIN), (s_line, LOOP), back["input"])
    sheet.name_net("X", 350, MAIN)
    sheet.name_net("S", s_line, (MAIN + LOOP) // 2)
    sheet.label("G", *back["p_gate"], flip=True)
    gb_turn = s_line + 60
    sheet.wire("GB", (gb_x, TOP), (gb_turn, TOP), (gb_turn, LOOP + 60), back["n_gate"])
    sheet.name_net("GB", gb_x, TOP + 80)

    # output buffer beside the loop, from S
    first = inverter(sheet, "SB", 1000, MAIN, "S", "SB")
    second = inverter(sheet, "Q", 1160, MAIN, "SB", "Q")
    sheet.wire("S", (s_line, MAIN), first["input"])
    sheet.wire("SB", first["output"], second["input"])
    sheet.name_net("SB", (first["output"][0] + second["input"][0]) // 2, MAIN)
    end = (second["output"][0] + 120, MAIN)
    sheet.wire("Q", second["output"], end)

    # clear, to the second input of both NORs
    sheet.label("CLR", *forward["second"])
    sheet.wire("CLR", (0, LOOP + 360), (60, LOOP + 360))
    sheet.label("CLR", 60, LOOP + 360, flip=True)
    points = {"D": (0, MAIN), "G": (0, MAIN - 460), "CLR": (0, LOOP + 360), "Q": end}
    cell_ports(sheet, NAME, points, (0, LOOP + 440))
    return sheet


def symbol(folder):
    return cell_symbol(folder, NAME)
