"""xschem schematics drawn from Python: devices wired to each other, with labels only
for ports and for nets that leave the sheet.

A drawing names the net of every wire, pin and label.  Before a sheet is written, every
point where xschem would join two objects (an end on a pin, an end on another wire) is
checked against those names, so that a wire that touches the wrong pin fails here
instead of in LVS.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets of the kit's symbols, rotation 0 and no flip; xschem's y grows downwards
FET_PINS = {
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}

FET_TEMPLATE = """L={length}
W={width}
nf={fingers}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X"""

PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}


class SchematicError(ValueError):
    """A drawing joins two nets, or leaves a pin unconnected."""


def _transform(offset, x, y, flip, rotation=0):
    dx, dy = offset
    if rotation == 2:
        dx, dy = -dx, -dy
    return (x - dx if flip else x + dx, y + dy)


@dataclass
class Sheet:
    name: str
    generator: str
    objects: list = field(default_factory=list)
    wires: list = field(default_factory=list)      # (x0, y0, x1, y1, net)
    points: list = field(default_factory=list)     # (x, y, net, what)
    ports: list = field(default_factory=list)
    count: int = 0

    def _name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def fet(self, model, name, x, y, nets, width, length=0.15, fingers=1, flip=False, rotation=0):
        """A kit transistor at (x, y); nets maps D, G, S and B to net names.  Rotation 2
        turns the symbol upside down (with flip, the gate stays on the left).  Returns the
        pin positions."""
        if rotation not in (0, 2):
            raise SchematicError(f"{name}: rotation must be 0 or 2")
        pins = {pin: _transform(offset, x, y, flip, rotation) for pin, offset in FET_PINS[model].items()}
        if set(nets) != set(pins):
            raise SchematicError(f"{name}: nets must name {sorted(pins)}")
        attributes = FET_TEMPLATE.format(length=length, width=width, fingers=fingers, model=model)
        self.objects.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} {rotation} {int(flip)} {{name={name}\n{attributes}\n}}")
        for pin, point in pins.items():
            self.points.append((*point, nets[pin], f"{name}.{pin}"))
        return pins

    def instance(self, symbol, name, x, y, pins, nets, flip=False):
        """A subcircuit symbol at (x, y), mirrored left to right if flipped; pins maps
        each pin name to its offset."""
        if set(nets) != set(pins):
            raise SchematicError(f"{name}: nets must name {sorted(pins)}")
        self.objects.append(f"C {{{symbol}}} {x} {y} 0 {int(flip)} {{name={name}}}")
        placed = {pin: _transform(offset, x, y, flip) for pin, offset in pins.items()}
        for pin, point in placed.items():
            self.points.append((*point, nets[pin], f"{name}.{pin}"))
        return placed

    def wire(self, net, *points):
        """Straight segments through the points, each horizontal or vertical."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise SchematicError(f"wire of {net} from {(x0, y0)} to {(x1, y1)} is not straight")
            if (x0, y0) == (x1, y1):
                continue
            self.wires.append((x0, y0, x1, y1, net))
            self.objects.append(f"N {x0} {y0} {x1} {y1} {{lab={net}}}")

    def port(self, net, x, y, direction="inout", flip=False):
        self.ports.append((net, direction))
        self.objects.append(f"C {{{PORT_SYMBOLS[direction]}}} {x} {y} 0 {int(flip)} "
                            f"{{name={self._name('p')} lab={net}}}")
        self.points.append((x, y, net, f"port {net}"))

    def label(self, net, x, y, flip=False, rotation=0):
        """A net label on a pin or wire end, for a port or a net that leaves the sheet."""
        self.objects.append(f"C {{devices/lab_pin.sym}} {x} {y} {rotation} {int(flip)} "
                            f"{{name={self._name('l')} lab={net}}}")
        self.points.append((x, y, net, f"label {net}"))

    def name_net(self, net, x, y):
        """Name an internal net that is wired anyway, so that benches can probe it: one
        label per net, lying on one of the net's own wires, which joins nothing."""
        if any(what == f"name {net}" for *_, what in self.points):
            raise SchematicError(f"{net} is named twice")
        if not any(wire[4] == net and self._on(x, y, wire) for wire in self.wires):
            raise SchematicError(f"the name of {net} at {(x, y)} lies on none of its wires")
        self.objects.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 {{name={self._name('l')} lab={net}}}")
        self.points.append((x, y, net, f"name {net}"))

    @staticmethod
    def _on(x, y, wire):
        x0, y0, x1, y1, _ = wire
        return min(x0, x1) <= x <= max(x0, x1) and min(y0, y1) <= y <= max(y0, y1)

    def text(self, words, x, y, size=0.4):
        self.objects.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def check(self):
        """Every junction that xschem would make joins objects of one net, and every
        pin, port and label touches something of its own net."""
        on_wire = self._on
        ends = [(x, y, net, f"wire {net}") for x0, y0, x1, y1, net in self.wires for x, y in ((x0, y0), (x1, y1))]
        for x, y, net, what in self.points + ends:
            for wire in self.wires:
                if on_wire(x, y, wire) and wire[4] != net:
                    raise SchematicError(f"{what} at {(x, y)} touches a wire of {wire[4]}")
            for px, py, other, where in self.points:
                if (px, py) == (x, y) and other != net:
                    raise SchematicError(f"{what} at {(x, y)} touches {where} of {other}")
        for x, y, net, what in self.points:
            touching = [wire for wire in self.wires if on_wire(x, y, wire)]
            shared = [point for point in self.points if point[:2] == (x, y) and point[3] != what]
            if not touching and not shared:
                raise SchematicError(f"{what} at {(x, y)} is not connected")

    def write(self, folder):
        self.check()
        lines = [HEADER.rstrip("\n")]
        lines.append(f"T {{drawn by {self.generator}; edit the generator, not this file}} 0 -80 0 0 0.3 0.3 {{}}")
        lines += self.objects
        path = Path(folder) / f"{self.name}.sch"
        path.write_text("\n".join(lines) + "\n")
        return path


SYMBOL_HEADER = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}"""

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)\}", re.MULTILINE)


def write_symbol(folder, name, left=(), right=(), top=(), bottom=(), pitch=20, order=None, columns=1):
    """A box symbol with pins at multiples of `pitch`.  Each side lists (pin, direction)
    from top to bottom or from left to right; the order of the whole list, left, top,
    right and bottom, is the subcircuit's port order unless `order` names the pins in
    another order.  `columns` is the least number of pin places across the box, which
    widens a small cell's symbol so that its name fits."""
    rows = max(len(left), len(right), 1)
    columns = max(len(top), len(bottom), columns)
    half_width = pitch * (columns + 2)
    half_height = pitch * ((rows + 1) // 2 + 1)
    lines = [SYMBOL_HEADER]
    graphics = [f"L 4 {-half_width} {-half_height} {half_width} {-half_height} {{}}",
                f"L 4 {half_width} {-half_height} {half_width} {half_height} {{}}",
                f"L 4 {half_width} {half_height} {-half_width} {half_height} {{}}",
                f"L 4 {-half_width} {half_height} {-half_width} {-half_height} {{}}"]

    def pin(pin_name, direction, x, y, stub, label, justify):
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin_name} dir={direction}}}")
        graphics.append(f"L 4 {x} {y} {stub[0]} {stub[1]} {{}}")
        graphics.append(f"T {{{pin_name}}} {label[0]} {label[1]} {justify} 0.2 0.2 {{}}")

    def offsets(count):
        return [pitch * (index - (count - 1) // 2) for index in range(count)]

    for (pin_name, direction), y in zip(left, offsets(len(left))):
        pin(pin_name, direction, -half_width - pitch, y, (-half_width, y), (-half_width + 5, y - 6), "0 0")
    for (pin_name, direction), x in zip(top, offsets(len(top))):
        pin(pin_name, direction, x, -half_height - pitch, (x, -half_height), (x - 6, -half_height + 5), "1 0")
    for (pin_name, direction), y in zip(right, offsets(len(right))):
        pin(pin_name, direction, half_width + pitch, y, (half_width, y), (half_width - 5, y - 6), "0 1")
    for (pin_name, direction), x in zip(bottom, offsets(len(bottom))):
        pin(pin_name, direction, x, half_height + pitch, (x, half_height), (x - 6, half_height - 5), "3 0")
    if order is not None:
        pins = {re.search(r"\{name=(\S+) ", line).group(1): line for line in lines[1:]}
        if sorted(pins) != sorted(order):
            raise SchematicError(f"{name}: port order {order} does not name the pins {sorted(pins)}")
        lines[1:] = [pins[pin_name] for pin_name in order]
    lines += graphics
    lines.append(f"T {{{name}}} {-half_width + 10} {-half_height - 40} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {half_width - 10} {-half_height - 40} 0 1 0.3 0.3 {{}}")
    path = Path(folder) / f"{name}.sym"
    path.write_text("\n".join(lines) + "\n")
    return path


def symbol_pins(path):
    """Pin names of a symbol in port order, with the offset of each pin's centre."""
    pins = {}
    for x0, y0, x1, y1, name, _ in PIN.findall(Path(path).read_text()):
        pins[name] = ((float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2)
    if not pins:
        raise SchematicError(f"{path} has no pins")
    return {name: (int(x) if x == int(x) else x, int(y) if y == int(y) else y) for name, (x, y) in pins.items()}
