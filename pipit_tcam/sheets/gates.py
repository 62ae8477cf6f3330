"""Static CMOS gates drawn as a designer reads them: pull-up network above pull-down
network, drains joined on the output, every supply a label.

A gate faces right (input on the left) unless side = -1, which mirrors it.  Points are
given by the x of the channel column, c, and the height of the output, y.
"""

from ..cells.logic_names import OUTPUTS, PORTS, SUPPLIES
from ..schematic import write_symbol
from .latch import NFET, PFET, body, supply

GATE_STUB = 20
CLOCK_REACH = 40
WRAP = 240
SYMBOL_COLUMNS = 4


def device(sheet, model, name, c, y, drain, gate, source, width, length=0.15, side=1):
    """A transistor whose channel lies on x = c, gate away from the facing side, with its
    body tied and, when the source is the supply, a source stub."""
    rail = "VDD" if model == PFET else "VSS"
    flip = side < 0
    pins = sheet.fet(model, name, c - 20 * side, y, dict(D=drain, G=gate, S=source, B=rail), width, length,
                     flip=flip)
    body(sheet, pins, rail, flip=flip)
    if source == rail:
        supply(sheet, pins["S"], rail, flip=not flip)
    return pins


def bracket(sheet, net, side, *gates):
    """Join gate pins that sit one above the other by a vertical line a stub away."""
    x = gates[0][0] - GATE_STUB * side
    ys = sorted(y for _, y in gates)
    for gate in gates:
        sheet.wire(net, gate, (x, gate[1]))
    sheet.wire(net, (x, ys[0]), (x, ys[-1]))
    return x


def inverter(sheet, prefix, c, y, source, output, widths=(0.84, 0.42), length=0.15, side=1):
    """Returns the input at the middle of the gate bracket and the output on the drains."""
    wp, wn = widths
    up = device(sheet, PFET, f"M{prefix}P", c, y - 60, output, source, "VDD", wp, length, side)
    down = device(sheet, NFET, f"M{prefix}N", c, y + 60, output, source, "VSS", wn, length, side)
    sheet.wire(output, up["D"], down["D"])
    x = bracket(sheet, source, side, up["G"], down["G"])
    return dict(input=(x, y), output=(c, y))


def nand2(sheet, prefix, c, y, first, second, output, series, width=0.84, first_up=None):
    """Parallel pMOS side by side, the nMOS stack under the left one with `first` next
    to the output.  `first` joins at the left bracket; `second` runs under the stack to
    the right pMOS and joins at the returned point, left of the lower nMOS.  `first_up`
    widens the pMOS of `first` alone."""
    right = c + WRAP
    near_up = device(sheet, PFET, f"M{prefix}PA", c, y - 60, output, first, "VDD", first_up or width)
    far_up = device(sheet, PFET, f"M{prefix}PB", right, y - 60, output, second, "VDD", width)
    near_down = device(sheet, NFET, f"M{prefix}NA", c, y + 60, output, first, series, width)
    low_down = device(sheet, NFET, f"M{prefix}NB", c, y + 160, series, second, "VSS", width)
    sheet.wire(output, near_up["D"], near_down["D"])
    sheet.wire(output, far_up["D"], (right, y), (c, y))
    sheet.wire(series, near_down["S"], low_down["D"])
    sheet.name_net(series, c, y + 110)
    x = bracket(sheet, first, 1, near_up["G"], near_down["G"])

    # second input under the stack and up to the far pMOS
    gate_x, gate_y = low_down["G"]
    entry = (gate_x - 3 * GATE_STUB, gate_y)
    turn = right - 80
    sheet.wire(second, low_down["G"], entry, (entry[0], y + 240), (turn, y + 240), (turn, y - 60), far_up["G"])
    return dict(first=(x, y), second=entry, output=(right, y))


def nor2(sheet, prefix, c, y, first, second, output, series, widths=(1.26, 0.42)):
    """Series pMOS above the nMOS of `first`, with `second` at the supply; the nMOS of
    `second` stands to the right.  `first` joins at the left bracket; `second` runs over
    the stack to the right nMOS and joins at the returned point, left of the upper pMOS."""
    wp, wn = widths
    right = c + WRAP
    top_up = device(sheet, PFET, f"M{prefix}PB", c, y - 140, series, second, "VDD", wp)
    near_up = device(sheet, PFET, f"M{prefix}PA", c, y - 60, output, first, series, wp)
    near_down = device(sheet, NFET, f"M{prefix}NA", c, y + 60, output, first, "VSS", wn)
    far_down = device(sheet, NFET, f"M{prefix}NB", right, y + 60, output, second, "VSS", wn)
    sheet.wire(output, near_up["D"], near_down["D"])
    sheet.wire(output, far_down["D"], (right, y), (c, y))
    sheet.wire(series, top_up["D"], near_up["S"])
    sheet.name_net(series, c, y - 100)
    x = bracket(sheet, first, 1, near_up["G"], near_down["G"])

    # second input over the stack and down to the far nMOS
    gate_x, gate_y = top_up["G"]
    entry = (gate_x - 3 * GATE_STUB, gate_y)
    turn = right - 80
    sheet.wire(second, top_up["G"], entry, (entry[0], y - 240), (turn, y - 240), (turn, y + 60), far_down["G"])
    return dict(first=(x, y), second=entry, output=(right, y))


def clocked_inverter(sheet, prefix, c, y, source, output, n_gate, p_gate, series, side=1, widths=(0.84, 0.42)):
    """Data devices at the supplies, clock devices next to the output.  The clock gates
    leave across the data bracket and end at the returned points."""
    p_series, n_series = series
    wp, wn = widths
    data_up = device(sheet, PFET, f"M{prefix}PD", c, y - 140, p_series, source, "VDD", wp, side=side)
    clock_up = device(sheet, PFET, f"M{prefix}PC", c, y - 60, output, p_gate, p_series, wp, side=side)
    clock_down = device(sheet, NFET, f"M{prefix}NC", c, y + 60, output, n_gate, n_series, wn, side=side)
    data_down = device(sheet, NFET, f"M{prefix}ND", c, y + 140, n_series, source, "VSS", wn, side=side)
    sheet.wire(output, clock_up["D"], clock_down["D"])
    sheet.wire(p_series, data_up["D"], clock_up["S"])
    sheet.wire(n_series, clock_down["S"], data_down["D"])
    sheet.name_net(p_series, c, y - 100)
    sheet.name_net(n_series, c, y + 100)
    x = bracket(sheet, source, side, data_up["G"], data_down["G"])
    ends = {}
    for net, pins in ((p_gate, clock_up), (n_gate, clock_down)):
        gate_x, gate_y = pins["G"]
        ends[net] = (gate_x - CLOCK_REACH * side, gate_y)
        sheet.wire(net, pins["G"], ends[net])
    return dict(input=(x, y), output=(c, y), p_gate=ends[p_gate], n_gate=ends[n_gate])


def cell_ports(sheet, cell, points, supplies):
    """Port symbols in the cell's port order at the given points, with VDD and VSS at
    `supplies` and below it, each tied by a label to the labels on the devices."""
    x, y = supplies
    for name in PORTS[cell]:
        if name in SUPPLIES:
            sheet.port(name, x, y, flip=True)
            sheet.wire(name, (x, y), (x + 60, y))
            sheet.label(name, x + 60, y, flip=True)
            y += 40
        else:
            sheet.port(name, *points[name], port_direction(name))


def supply_labels(sheet, where):
    """VDD and VSS labels on the supply pins of a cell symbol, reading outwards."""
    sheet.label("VDD", *where["VDD"])
    sheet.label("VSS", *where["VSS"], flip=True)


def supply_ports(sheet, x, y):
    """VDD at (x, y) and VSS below it, each a port tied to its label."""
    for net in SUPPLIES:
        sheet.port(net, x, y, flip=True)
        sheet.wire(net, (x, y), (x + 60, y))
        sheet.label(net, x + 60, y, flip=True)
        y += 40


def port_direction(name):
    if name in SUPPLIES:
        return "inout"
    return "out" if name in OUTPUTS else "in"


def cell_symbol(folder, name):
    """Inputs on the left, outputs on the right, supplies below."""
    pins = [(pin, port_direction(pin)) for pin in PORTS[name]]
    return write_symbol(folder, name, left=[pin for pin in pins if pin[1] == "in"],
                        right=[pin for pin in pins if pin[1] == "out"],
                        bottom=[pin for pin in pins if pin[1] == "inout"], columns=SYMBOL_COLUMNS)
