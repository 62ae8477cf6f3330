from ..cells.precharge import KEEPER, KEEPER_LENGTH, LOAD, LOAD_LENGTH, NAME, OUTPUT_N, OUTPUT_P, PRECHARGE, \
    REPLICA_NAME, SENSE_N, SENSE_P
from ..schematic import Sheet, write_symbol
from .gates import device, inverter, supply_ports
from .latch import NFET, PFET, supply

TOP = 200
ML_Y = TOP + 60


def um(width):
    return width / 1000


def draw(load=False):
    name = REPLICA_NAME if load else NAME
    sheet = Sheet(name, "pipit_tcam/sheets/precharge.py")

    # precharge and keeper side by side on the match line
    charge = device(sheet, PFET, "MPRE", 200, TOP, "ML", "PREB", "VDD", um(PRECHARGE))
    keeper = device(sheet, PFET, "MKEEP", 360, TOP, "ML", "MLB", "VDD", um(KEEPER), um(KEEPER_LENGTH))
    sheet.wire("ML", charge["D"], (200, ML_Y), (360, ML_Y), keeper["D"])
    sheet.wire("PREB", charge["G"], (120, TOP))
    sheet.wire("ML", (200, ML_Y), (120, ML_Y))

    # sense inverter and output inverter
    sense = inverter(sheet, "S", 600, ML_Y, "ML", "MLB", (um(SENSE_P), um(SENSE_N)))
    output = inverter(sheet, "O", 860, ML_Y, "MLB", "MLS", (um(OUTPUT_P), um(OUTPUT_N)))
    sheet.wire("ML", (360, ML_Y), sense["input"])
    sheet.wire("MLB", sense["output"], output["input"])
    sheet.wire("MLS", output["output"], (940, ML_Y))
    sheet.name_net("MLB", 700, ML_Y)

    # keeper gate from the sense output
    gate_x, gate_y = keeper["G"]
    sheet.wire("MLB", keeper["G"], (gate_x - 20, gate_y), (gate_x - 20, TOP - 80), (720, TOP - 80), (720, ML_Y))

    if load:
        extra = device(sheet, NFET, "MLOAD", 440, ML_Y + 100, "VSS", "ML", "VSS", um(LOAD), um(LOAD_LENGTH))
        supply(sheet, extra["D"], "VSS", up=True)
        gate_x, gate_y = extra["G"]
        sheet.wire("ML", extra["G"], (gate_x - 20, gate_y), (gate_x - 20, ML_Y))
        sheet.text("replica load", 380, ML_Y + 150, 0.3)

    sheet.port("PREB", 120, TOP, "in")
    sheet.port("ML", 120, ML_Y, "inout")
    sheet.port("MLS", 940, ML_Y, "out", flip=True)
    supply_ports(sheet, 80, TOP + 220)
    return sheet


def symbol(folder, load=False):
    return write_symbol(folder, REPLICA_NAME if load else NAME, left=[("PREB", "in"), ("ML", "inout")],
                        right=[("MLS", "out")], bottom=[("VDD", "inout"), ("VSS", "inout")], columns=4)
