from pathlib import Path

from ..cells import column
from ..cells.column import NAND, PLANS
from ..schematic import Sheet, symbol_pins, write_symbol
from .instances import label_pins, port_columns

SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"
ROW_PITCH = 400
INPUTS = ("A0", "A1", "A2", "SEL", "PHASE", "RD", "WE", "BLPB", "WDATA", "WMASK")


def direction(port):
    if port in INPUTS or port.startswith("PCHB"):
        return "in"
    if port in ("SAE", "RDATA", "RMASK", "ERROR") or port.startswith("WL"):
        return "out"
    return "inout"


def listed(name):
    return [(port, direction(port)) for port in column.ports(name)]


def symbol(folder, name=NAND):
    items = listed(name)
    inputs = [item for item in items if item[1] == "in"]
    outputs = [item for item in items if item[1] != "in" and item[0] not in ("VDD", "VSS")]
    return write_symbol(folder, name, left=inputs, right=outputs, bottom=[("VDD", "inout"), ("VSS", "inout")],
                        order=[port for port, _ in items], columns=4)


def draw(name=NAND):
    plan = PLANS[name]
    sheet = Sheet(name, "pipit_tcam/sheets/column.py")
    top = "tcam_bitline_nand" if name == NAND else "tcam_bitline_nor"
    replica = PLANS[name].replica
    cells = {top, replica, "tcam_row_decoder", "tcam_wl_driver_x4", "tcam_wl_driver_nor_r0", "tcam_nand_pair",
             "tcam_nand_replica", "tcam_nor_cell", "tcam_nor_replica"}
    pins = {cell: symbol_pins(SYMBOLS / f"{cell}.sym") for cell in cells}
    placed = []

    def place(cell, instance, x, y, nets):
        placed.append((instance, sheet.instance(f"{cell}.sym", instance, x, y, pins[cell], nets), nets))

    place(top, "xbitline", 0, 0, {pin: pin for pin in pins[top]})
    place(replica, "xreplica_column", 600, 0, {pin: pin for pin in pins[replica]})
    rows = len(plan.rows)
    for index, (instance, builder, _, tied) in enumerate(plan.rows):
        if name == NAND:
            cell = "tcam_nand_replica" if instance == "xreplica" else "tcam_nand_pair"
        else:
            cell = "tcam_nor_replica" if instance == "xreplica" else "tcam_nor_cell"
        nets = {pin: pin for pin in pins[cell]}
        nets.update({net: f"{net}_R{index}" for net in plan.row_ports})
        for line in plan.word_lines:
            nets[line] = "VSS" if tied else f"{line}_R{index}"
        place(cell, instance, 0, (rows - index) * ROW_PITCH, nets)

    if name == NAND:
        place("tcam_wl_driver_x4", "xdrivers", -1000, rows * ROW_PITCH,
              {pin: pin for pin in pins["tcam_wl_driver_x4"]})
    else:
        decoder = {pin: pin for pin in pins["tcam_row_decoder"]}
        place("tcam_row_decoder", "xdecoder", -1000, (rows + 1) * ROW_PITCH, decoder)
        driver = {pin: pin for pin in pins["tcam_wl_driver_nor_r0"]}
        driver.update(WL0="WL_R0", WL1="WL_R1")
        place("tcam_wl_driver_nor_r0", "xdriver0", -1000, rows * ROW_PITCH // 2, driver)
    label_pins(sheet, placed, set())
    port_columns(sheet, listed(name), -1800)
    return sheet
