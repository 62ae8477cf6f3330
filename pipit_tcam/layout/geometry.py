from dataclasses import dataclass, field


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x0 > self.x1 or self.y0 > self.y1:
            raise ValueError(f"inverted box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def flipped_y(self, axis=0):
        return Box(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)

    def flipped_x(self, axis=0):
        return Box(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)


def centred(x, y, width, height):
    return Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


@dataclass
class Port:
    name: str
    layer: str
    box: Box
    direction: str = "inout"
    use: str = "signal"


@dataclass
class Instance:
    cell: "Cell"
    name: str
    x: int
    y: int
    flip_y: bool = False
    flip_x: bool = False


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    boundary: Box = None

    def add(self, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        if box.x0 % 5 or box.y0 % 5 or box.x1 % 5 or box.y1 % 5:
            raise ValueError(f"{self.name}: {layer} box {box} is off the 5 nm grid")
        self.shapes.append((layer, box))
        return box

    def rect(self, layer, x0, y0, x1, y1):
        return self.add(layer, Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def port(self, name, layer, box, direction="inout", use="signal"):
        self.ports.append(Port(name, layer, box, direction, use))

    def label(self, name, layer, box):
        self.labels.append((name, layer, box))

    def place(self, cell, name, x, y, flip_y=False, flip_x=False):
        """Place `cell` with its origin at (x, y); a flipped instance is mirrored about
        its own origin first, so it extends to the left of x or below y."""
        self.instances.append(Instance(cell, name, x, y, flip_y, flip_x))

    def subcells(self):
        seen = []
        for instance in self.instances:
            for cell in instance.cell.subcells() + [instance.cell]:
                if cell not in seen:
                    seen.append(cell)
        return seen

    def flatten(self):
        shapes = list(self.shapes)
        for instance in self.instances:
            for layer, box in instance.cell.flatten():
                if instance.flip_y:
                    box = box.flipped_y()
                if instance.flip_x:
                    box = box.flipped_x()
                shapes.append((layer, box.moved(instance.x, instance.y)))
        return shapes

    def area_um2(self):
        return self.boundary.width * self.boundary.height / 1e6
