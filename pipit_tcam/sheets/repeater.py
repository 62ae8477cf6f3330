from ..schematic import Sheet, write_symbol

NAME = "tcam_repeater"
PORTS = ["PCHB", "ML0L", "ML0R", "ML1L", "ML1R", "VDD", "VSS"]

PULL_UP = 1.26
PULL_DOWN = 1.68
INVERTER_DOWN = 0.42
PRECHARGE = 0.42


def symbol(folder):
    return write_symbol(folder, NAME, left=[("PCHB", "in"), ("ML0L", "inout"), ("ML1L", "inout")],
                        right=[("ML0R", "inout"), ("ML1R", "inout")],
                        bottom=[("VDD", "inout"), ("VSS", "inout")], order=PORTS)


def draw_column(sheet, column, top):
    """Input precharge, inverter, then the pull-down and precharge of the output node."""
    left = 40
    pchb_y, vdd_y, vss_y = top, top + 40, top + 340
    p_y, n_y, node_y = top + 100, top + 280, top + 190
    node_in, node_out, inverted = f"ML{column}L", f"ML{column}R", f"G{column}"
    sheet.text(f"column {column}", left, top - 50)

    input_up = sheet.fet("pfet_01v8", f"MPI{column}", 140, p_y,
                         dict(D=node_in, G="PCHB", S="VDD", B="VDD"), PRECHARGE)
    pull_up = sheet.fet("pfet_01v8", f"MPU{column}", 280, p_y,
                        dict(D=inverted, G=node_in, S="VDD", B="VDD"), PULL_UP)
    inverter_down = sheet.fet("nfet_01v8", f"MPN{column}", 280, n_y,
                              dict(D=inverted, G=node_in, S="VSS", B="VSS"), INVERTER_DOWN)
    output_up = sheet.fet("pfet_01v8", f"MPO{column}", 460, p_y,
                          dict(D=node_out, G="PCHB", S="VDD", B="VDD"), PRECHARGE)
    pull_down = sheet.fet("nfet_01v8", f"MPD{column}", 460, n_y,
                          dict(D=node_out, G=inverted, S="VSS", B="VSS"), PULL_DOWN)

    # input node
    sheet.wire(node_in, pull_up["G"], (240, p_y), (240, n_y), inverter_down["G"])
    sheet.wire(node_in, (left, node_y), (240, node_y))
    sheet.wire(node_in, input_up["D"], (input_up["D"][0], node_y))
    sheet.port(node_in, left, node_y, flip=True)

    # inverter output to the pull-down gate
    sheet.wire(inverted, pull_up["D"], inverter_down["D"])
    sheet.wire(inverted, (pull_up["D"][0], node_y), (400, node_y), (400, n_y), pull_down["G"])
    sheet.name_net(inverted, 350, node_y)

    # output node
    sheet.wire(node_out, output_up["D"], pull_down["D"])
    sheet.wire(node_out, (output_up["D"][0], node_y), (560, node_y))
    sheet.port(node_out, 560, node_y)

    # precharge gates, supplies and bodies
    for device in (input_up, output_up):
        x, y = device["G"]
        sheet.wire("PCHB", device["G"], (x - 20, y), (x - 20, pchb_y))
    sheet.wire("PCHB", (left, pchb_y), (output_up["G"][0] - 20, pchb_y))
    for device in (input_up, pull_up, output_up):
        sheet.wire("VDD", device["S"], (device["S"][0], vdd_y))
    for device in (inverter_down, pull_down):
        sheet.wire("VSS", device["S"], (device["S"][0], vss_y))
    sheet.wire("VDD", (left, vdd_y), (output_up["S"][0], vdd_y))
    sheet.wire("VSS", (left, vss_y), (pull_down["S"][0], vss_y))
    for device, supply in ((input_up, "VDD"), (pull_up, "VDD"), (output_up, "VDD"),
                           (inverter_down, "VSS"), (pull_down, "VSS")):
        end = (device["B"][0] + 20, device["B"][1])
        sheet.wire(supply, device["B"], end)
        sheet.label(supply, *end, flip=True)

    if column == 0:
        sheet.port("PCHB", left, pchb_y, "in")
        sheet.port("VDD", left, vdd_y, flip=True)
        sheet.port("VSS", left, vss_y, flip=True)
    else:
        for net, y in (("PCHB", pchb_y), ("VDD", vdd_y), ("VSS", vss_y)):
            sheet.label(net, left, y)


def draw():
    sheet = Sheet(NAME, "pipit_tcam/sheets/repeater.py")
    draw_column(sheet, 0, 80)
    draw_column(sheet, 1, 520)
    return sheet
