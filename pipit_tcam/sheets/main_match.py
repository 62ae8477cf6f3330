from ..schematic import FET_PINS, FET_TEMPLATE, Sheet, write_symbol

NAME = "tcam_main_match"

# device widths, um; every length is 0.15
CLOCK_P, CLOCK_N, CLOCK_FINGERS = 1.68, 0.84, 2
INPUT_P, INPUT_N = 0.84, 0.42
NOR_P, NOR_N = 0.84, 0.42
LOOP_P, LOOP_N = 0.42, 0.42
PASS_P, PASS_N = 0.42, 0.42
OUTPUT_P, OUTPUT_N = 0.84, 0.42

SYMBOL = dict(left=[("P0", "in"), ("P1", "in"), ("STB2", "in"), ("CLR", "in")],
              right=[("ML0B", "inout"), ("ML1B", "inout"), ("MLOUT0", "out"), ("MLOUT1", "out")],
              bottom=[("VDD", "inout"), ("VSS", "inout")])


class Drawing(Sheet):
    """A sheet whose transistors may also be turned, as xschem turns them: a quarter
    turn clockwise for each step of rotation, after the flip."""

    def fet(self, model, name, x, y, nets, width, length=0.15, fingers=1, flip=False, rotation=0):
        if rotation == 0:
            return super().fet(model, name, x, y, nets, width, length, fingers, flip)
        pins = {}
        for pin, (dx, dy) in FET_PINS[model].items():
            dx = -dx if flip else dx
            pins[pin] = {1: (x - dy, y + dx), 2: (x - dx, y - dy), 3: (x + dy, y - dx)}[rotation]
        attributes = FET_TEMPLATE.format(length=length, width=width, fingers=fingers, model=model)
        self.objects.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} {rotation} {int(flip)} "
                            f"{{name={name}\n{attributes}\n}}")
        for pin, point in pins.items():
            self.points.append((*point, nets[pin], f"{name}.{pin}"))
        return pins


def supplies(sheet, pins, supply, flip, source=True):
    """Labels on the body, and on the source when it is the supply, reading away from
    the gate."""
    if source:
        sheet.label(supply, *pins["S"], flip=not flip)
    sheet.label(supply, *pins["B"], flip=not flip)


def inverter(sheet, name, x, y, source, output, widths, facing_left=False, fingers=1):
    """pMOS above nMOS; the input joins at (x -+ 40, y) and the output leaves at
    (x +- 20, y)."""
    side = -1 if facing_left else 1
    wp, wn = widths
    up = sheet.fet("pfet_01v8", f"M{name}P", x, y - 60, dict(D=output, G=source, S="VDD", B="VDD"), wp,
                   fingers=fingers, flip=facing_left)
    down = sheet.fet("nfet_01v8", f"M{name}N", x, y + 60, dict(D=output, G=source, S="VSS", B="VSS"), wn,
                     fingers=fingers, flip=facing_left)
    supplies(sheet, up, "VDD", facing_left)
    supplies(sheet, down, "VSS", facing_left)
    sheet.wire(output, up["D"], down["D"])
    gate_x = x - side * 40
    sheet.wire(source, up["G"], (gate_x, y - 60), (gate_x, y + 60), down["G"])
    return dict(input=(gate_x, y), output=(x + side * 20, y))


def nor(sheet, name, x, y, first, second, output, widths, facing_left=False):
    """Series pMOS above two nMOS side by side.  `first` drives the lower pMOS and the
    nMOS under it and joins at (x -+ 40, y); `second` drives the upper pMOS and the far
    nMOS, whose gate pins are returned.  The output leaves at (x +- 20, y)."""
    side = -1 if facing_left else 1
    wp, wn = widths
    series = f"{name}_series"
    upper = sheet.fet("pfet_01v8", f"M{name}PB", x, y - 140, dict(D=series, G=second, S="VDD", B="VDD"), wp,
                      flip=facing_left)
    lower = sheet.fet("pfet_01v8", f"M{name}PA", x, y - 60, dict(D=output, G=first, S=series, B="VDD"), wp,
                      flip=facing_left)
    near = sheet.fet("nfet_01v8", f"M{name}NA", x, y + 60, dict(D=output, G=first, S="VSS", B="VSS"), wn,
                     flip=facing_left)
    far = sheet.fet("nfet_01v8", f"M{name}NB", x + side * 160, y + 60, dict(D=output, G=second, S="VSS", B="VSS"),
                    wn, flip=not facing_left)
    supplies(sheet, upper, "VDD", facing_left)
    supplies(sheet, lower, "VDD", facing_left, source=False)
    supplies(sheet, near, "VSS", facing_left)
    supplies(sheet, far, "VSS", not facing_left)
    sheet.wire(series, upper["D"], lower["S"])
    sheet.wire(output, lower["D"], near["D"], far["D"])
    gate_x = x - side * 40
    sheet.wire(first, lower["G"], (gate_x, y - 60), (gate_x, y + 60), near["G"])
    return dict(first=(gate_x, y), second_p=upper["G"], second_n=far["G"], output=(x + side * 20, y))


def transmission_gate(sheet, name, x, y, left, right, n_gate, p_gate, widths):
    """nMOS on top with its gate up and pMOS below with its gate down; the channels
    join left at (x - 30, y) and right at (x + 30, y)."""
    wp, wn = widths
    n = sheet.fet("nfet_01v8", f"M{name}N", x, y - 20, dict(D=right, G=n_gate, S=left, B="VSS"), wn, rotation=1)
    p = sheet.fet("pfet_01v8", f"M{name}P", x, y + 100, dict(D=right, G=p_gate, S=left, B="VDD"), wp, rotation=3)
    sheet.label("VSS", *n["B"], rotation=3)
    sheet.label("VDD", *p["B"], rotation=1)
    sheet.wire(left, n["S"], p["S"])
    sheet.wire(right, n["D"], p["D"])
    return dict(left=n["S"], right=n["D"], n_gate=n["G"], p_gate=p["G"])


class Buses:
    """Clock and clear lines above a flip-flop, fed from the right; each gate drops onto
    its own line."""

    def __init__(self, sheet, y):
        self.sheet = sheet
        self.rows = {"CLR": y - 220, "CK": y - 250, "CKB": y - 280}
        self.reach = {}

    def drop(self, net, pin, *jogs):
        points = [pin, *jogs]
        x = points[-1][0]
        self.sheet.wire(net, *points, (x, self.rows[net]))
        self.reach[net] = min(self.reach.get(net, x), x)

    def feed(self, spines):
        for net, y in self.rows.items():
            self.sheet.wire(net, (self.reach[net], y), (spines[net], y))


def flip_flop(sheet, index, x, y, data, spines):
    """Master-slave flip-flop with an asynchronous clear.  The data line starts at
    (x, y), each latch closes its loop 300 below, and MLOUT<index> leaves on the right at
    the returned point.  The master clears in its feedback NOR, so that it holds 0 when
    the clear ends while the clock is high, and the slave drives MLOUT through an inverter
    of its own, so that the load on MLOUT stays out of the slave's loop."""
    i = index
    m1, m2, m3, s1, s2, s3, out = (f"{net}{i}" for net in ("M1", "M2", "M3", "S1", "S2", "S3", "MLOUT"))
    back = y + 300
    buses = Buses(sheet, y)

    # master: inverter forward, NOR with the clear in the loop
    mx = x + 160
    master = transmission_gate(sheet, f"TGM{i}", mx, y, data, m1, "CKB", "CK", (PASS_P, PASS_N))
    master_hold = transmission_gate(sheet, f"TGMF{i}", mx + 140, back, m1, m3, "CK", "CKB", (PASS_P, PASS_N))
    master_forward = inverter(sheet, f"INVM{i}", mx + 260, y, m1, m2, (LOOP_P, LOOP_N))
    master_loop = nor(sheet, f"NORM{i}", mx + 540, back, m2, "CLR", m3, (NOR_P, NOR_N), facing_left=True)
    sheet.wire(data, (x, y), master["left"])
    sheet.wire(m1, master["right"], master_forward["input"])
    sheet.wire(m1, master_hold["left"], (master_hold["left"][0], y))
    sheet.wire(m3, master_loop["output"], master_hold["right"])
    sheet.wire(m2, (master_loop["first"][0], y), (master_loop["first"][0], back - 60))
    sheet.name_net(m1, mx + 70, y)
    sheet.name_net(m3, mx + 240, back)

    # slave: NOR with the clear forward, inverter in the loop, inverter out
    sx = mx + 720
    slave = transmission_gate(sheet, f"TGS{i}", sx, y, m2, s1, "CK", "CKB", (PASS_P, PASS_N))
    slave_hold = transmission_gate(sheet, f"TGSF{i}", sx + 140, back, s1, s3, "CKB", "CK", (PASS_P, PASS_N))
    slave_forward = nor(sheet, f"NORS{i}", sx + 300, y, s1, "CLR", s2, (NOR_P, NOR_N))
    slave_loop = inverter(sheet, f"INVS{i}", sx + 560, back, s2, s3, (LOOP_P, LOOP_N), facing_left=True)
    drive = inverter(sheet, f"OUTS{i}", sx + 320, back + 260, s3, out, (OUTPUT_P, OUTPUT_N))
    sheet.wire(m2, master_forward["output"], slave["left"])
    sheet.wire(s1, slave["right"], slave_forward["first"])
    sheet.wire(s1, slave_hold["left"], (slave_hold["left"][0], y))
    sheet.wire(s2, slave_forward["output"], (slave_loop["input"][0], y), (slave_loop["input"][0], back - 60))
    sheet.wire(s3, slave_loop["output"], slave_hold["right"])
    sheet.wire(s3, (drive["input"][0], back), (drive["input"][0], back + 200))
    end = (slave_loop["input"][0] + 80, back + 260)
    sheet.wire(out, drive["output"], end)
    sheet.name_net(m2, master_forward["output"][0] + 60, y)
    sheet.name_net(s1, sx + 70, y)
    sheet.name_net(s2, slave_forward["output"][0] + 60, y)
    sheet.name_net(s3, sx + 240, back)

    # clock and clear drops onto the lines above
    for gate, hold, (n_net, p_net) in ((master, master_hold, ("CKB", "CK")), (slave, slave_hold, ("CK", "CKB"))):
        gx = gate["n_gate"][0]
        buses.drop(n_net, gate["n_gate"])
        buses.drop(p_net, gate["p_gate"], (gx, y + 160), (gx - 60, y + 160))
        buses.drop(p_net, hold["n_gate"])
        buses.drop(n_net, hold["p_gate"], (hold["p_gate"][0], back + 160), (gx - 90, back + 160))
    for gate_pins, side in ((master_loop, -1), (slave_forward, 1)):
        buses.drop("CLR", gate_pins["second_p"])
        nx, ny = gate_pins["second_n"]
        buses.drop("CLR", (nx, ny), (nx + side * 30, ny))
    buses.feed(spines)
    return end


def clock(sheet, x, y, spines):
    """STB2 through two inverters to CKB and CK, which run right to their spines."""
    first = inverter(sheet, "INVC1", x, y, "STB2", "CKB", (CLOCK_P, CLOCK_N), fingers=CLOCK_FINGERS)
    second = inverter(sheet, "INVC2", x + 200, y, "CKB", "CK", (CLOCK_P, CLOCK_N), fingers=CLOCK_FINGERS)
    sheet.wire("CKB", first["output"], second["input"])
    branch = (first["output"][0] + 60, y)
    sheet.wire("CKB", branch, (branch[0], y - 140), (spines["CKB"], y - 140))
    sheet.wire("CK", second["output"], (spines["CK"], y))
    sheet.name_net("CKB", branch[0] + 100, y - 140)
    sheet.name_net("CK", second["output"][0] + 60, y)
    return first["input"], {"CKB": y - 140, "CK": y}


def data_logic(sheet, x, y):
    """D1 = P1 and not P0, the data of the column 1 flip-flop, leaving at (x + 220, y).
    P1B drives the pMOS at VDD, as in the layout."""
    invert = inverter(sheet, "INVP1", x, y, "P1", "P1B", (INPUT_P, INPUT_N))
    merge = nor(sheet, "NORD", x + 200, y, "P0", "P1B", "D1", (INPUT_P, INPUT_N))
    turn = invert["output"][0] + 40
    below = y + 160
    px, py = merge["second_p"]
    nx, ny = merge["second_n"]
    sheet.wire("P1B", invert["output"], (turn, y))
    sheet.wire("P1B", (turn, py), (turn, below))
    sheet.wire("P1B", (turn, py), (px, py))
    sheet.wire("P1B", (turn, below), (nx + 30, below), (nx + 30, ny), (nx, ny))
    sheet.name_net("P1B", turn, y + 80)
    sheet.wire("P0", (merge["first"][0] - 40, y), merge["first"])
    sheet.label("P0", merge["first"][0] - 40, y)
    return invert["input"], merge["output"]


def draw():
    sheet = Drawing(NAME, "pipit_tcam/sheets/main_match.py")
    rows = (600, 1700)
    spines = {"CLR": 2000, "CK": 2030, "CKB": 2060}
    ports = {"P0": (0, rows[0]), "P1": (-580, rows[1]), "STB2": (1480, 0), "CLR": (1900, 120),
             "ML0B": (-580, 2500), "ML1B": (-580, 2560),
             "MLOUT0": (1560, rows[0] + 560), "MLOUT1": (1560, rows[1] + 560),
             "VDD": (-580, 0), "VSS": (-580, 60)}
    for name, direction in SYMBOL["left"] + SYMBOL["right"] + SYMBOL["bottom"]:
        sheet.port(name, *ports[name], direction)

    for index, y in enumerate(rows):
        end = flip_flop(sheet, index, 0, y, "P0" if index == 0 else "D1", spines)
        if end != ports[f"MLOUT{index}"]:
            raise ValueError(f"MLOUT{index} leaves at {end}, not at its port")
    sheet.name_net("D1", 60, rows[1])
    sheet.text("column 0", 0, rows[0] - 420, 0.5)
    sheet.text("column 1, D1 = P1 and not P0", -580, rows[1] - 420, 0.5)

    stb2, tops = clock(sheet, 1620, 0, spines)
    sheet.wire("STB2", ports["STB2"], stb2)
    last = Buses(sheet, rows[1]).rows
    for net, top in tops.items():
        sheet.wire(net, (spines[net], top), (spines[net], last[net]))
    clear = ports["CLR"]
    sheet.wire("CLR", clear, (spines["CLR"], clear[1]), (spines["CLR"], last["CLR"]))

    p1, d1 = data_logic(sheet, -440, rows[1])
    sheet.wire("P1", ports["P1"], p1)
    sheet.wire("D1", d1, (0, rows[1]))

    # chain ends B pass through on metal 1 without a device
    for name in ("ML0B", "ML1B"):
        x, y = ports[name]
        sheet.wire(name, (x, y), (x + 300, y))
    sheet.text("ML0B and ML1B run through the cell to the partial match", -580, 2600, 0.3)
    for name in ("VDD", "VSS"):
        x, y = ports[name]
        sheet.wire(name, (x, y), (x + 100, y))
        sheet.label(name, x + 100, y, flip=True)
    return sheet


def symbol(folder):
    return write_symbol(folder, NAME, **SYMBOL)
