NFET = "nfet_01v8"
PFET = "pfet_01v8"

# a device's texts reach about 110 to the side away from its gate, and its name about
# 45 beyond the gate side; the spacings below keep wires and labels clear of both
BODY_STUB = 40
SUPPLY_STUB = 20
INVERTER_HEIGHT = 120
BRACKET = 60
ACCESS_OFFSET = 320
BITLINE_OFFSET = 460


def body(sheet, pins, net, flip=False):
    """Body tie: a short stub away from the channel and a label."""
    x, y = pins["B"]
    end = (x - BODY_STUB, y) if flip else (x + BODY_STUB, y)
    sheet.wire(net, pins["B"], end)
    sheet.label(net, *end, flip=not flip)


def supply(sheet, pin, net, flip=False, up=None):
    """Source tie: a stub, up for VDD and down for VSS unless told, and a label."""
    x, y = pin
    up = net == "VDD" if up is None else up
    end = (x, y - SUPPLY_STUB) if up else (x, y + SUPPLY_STUB)
    sheet.wire(net, pin, end)
    sheet.label(net, *end, flip=flip)


class Lines:
    """Vertical lines that run past several taps, drawn once every tap is known so that
    each tap ends on a segment end."""

    def __init__(self):
        self.lines = {}

    def add(self, net, x, *ys):
        self.lines.setdefault(net, (x, set()))[1].update(ys)

    def tap(self, net, y):
        self.lines[net][1].add(y)
        return self.lines[net][0], y

    def draw(self, sheet):
        for net, (x, ys) in self.lines.items():
            sheet.wire(net, *[(x, y) for y in sorted(ys)])


def supply_ports(sheet, x, y, points, flips):
    """VDD at height y and VSS below it, each a port tied to its label."""
    for net, height in (("VDD", y), ("VSS", y + 30)):
        sheet.wire(net, (x, height), (x + 60, height))
        sheet.label(net, x + 60, height, flip=True)
        points[net] = (x, height)
        flips[net] = True


def latch(sheet, lines, cx, top, names, q, qb, bitline, bitline_bar, word_line):
    """A 6T latch as two inverters facing each other, gates inwards, with the access
    devices outside the storage nodes.  names lists the devices in the order pull-up A,
    pull-down A, pull-up B, pull-down B, access A, access B; inverter A drives q, on the
    left.  Returns the word-line drop points and the lower ends of the gate brackets of
    q and qb, which continue downwards to whatever else the storage nodes drive."""
    pull_up_a, pull_down_a, pull_up_b, pull_down_b, access_a, access_b = names
    upper = top
    lower = top + INVERTER_HEIGHT
    cross_q = top + 50
    cross_qb = top + 70
    drops = []
    brackets = {}

    for side, out, gate, up, down, access, line in ((-1, q, qb, pull_up_a, pull_down_a, access_a, bitline),
                                                    (1, qb, q, pull_up_b, pull_down_b, access_b, bitline_bar)):
        flip = side < 0
        x = cx + side * 120
        drain = x + side * 20
        bracket = cx + side * BRACKET
        cross = cross_q if out == q else cross_qb

        # inverter
        pmos = sheet.fet(PFET, up, x, upper, dict(D=out, G=gate, S="VDD", B="VDD"), 0.42, flip=flip)
        nmos = sheet.fet(NFET, down, x, lower, dict(D=out, G=gate, S="VSS", B="VSS"), 0.64, flip=flip)
        sheet.wire(out, pmos["D"], (drain, cross), nmos["D"])
        own_cross = cross_qb if gate == qb else cross_q
        sheet.wire(gate, pmos["G"], (bracket, upper), (bracket, own_cross), (bracket, lower), nmos["G"])
        brackets[gate] = (bracket, lower)
        for pins, net in ((pmos, "VDD"), (nmos, "VSS")):
            supply(sheet, pins["S"], net, flip=not flip)
            body(sheet, pins, net, flip=flip)

        # access device
        ax = cx + side * ACCESS_OFFSET
        device = sheet.fet(NFET, access, ax, cross - 30, dict(D=line, G=word_line, S=out, B="VSS"), 0.42,
                           flip=flip)
        body(sheet, device, "VSS", flip=flip)
        sheet.wire(out, device["S"], (drain, cross))
        gate_x, gate_y = device["G"]
        drop = (gate_x - side * 40, gate_y)
        sheet.wire(word_line, device["G"], drop)
        drops.append(drop)
        lines.add(line, cx + side * BITLINE_OFFSET)
        sheet.wire(line, device["D"], lines.tap(line, device["D"][1]))

    # cross-coupling
    sheet.wire(q, (cx - 140, cross_q), (cx + BRACKET, cross_q))
    sheet.wire(qb, (cx + 140, cross_qb), (cx - BRACKET, cross_qb))
    return drops, brackets
