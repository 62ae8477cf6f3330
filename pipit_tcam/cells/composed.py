from dataclasses import dataclass, field

from ..layout import rules as r
from ..layout.draw import Pen
from ..layout.geometry import Box, Cell
from . import logic, logic_router as router
from .logic_names import COMPOSED, PORTS as LOGIC_PORTS, SUPPLIES
from .logic_router import TRACK_END, TRACK_WIDTH, VIA_LENGTH, RoutingError, Segment, round_up

# metal 2 columns: one width for the via 1 and via 2 pads, and far enough apart that the
# via 1 pads on neighbouring metal 1 tracks also keep their spacing
COLUMN_WIDTH = r.VIA2
COLUMN_PITCH = max(COLUMN_WIDTH + r.M2_SPACE, VIA_LENGTH + r.M1_SPACE)
VIA1_M2_END = r.VIA1 // 2 + r.VIA1_ENCLOSURE_END
VIA2_M2_END = r.VIA2 // 2 + r.VIA2_M2_ENCLOSURE_END

# metal 3 tracks as wide as the via 2 pad, half a spacing clear of the row's edges so
# that rows stack and cells abut
M3_TRACK = r.VIA2 + 2 * r.VIA2_M3_ENCLOSURE
M3_PITCH = M3_TRACK + r.M3_SPACE
M3_FIRST = M3_TRACK // 2 + r.M3_SPACE // 2
M3_TRACKS = (logic.HEIGHT - 2 * M3_FIRST) // M3_PITCH + 1
M3_MIN_LENGTH = round_up(-(-r.M3_AREA // M3_TRACK), 2 * r.GRID)


def m3_track_y(index):
    return M3_FIRST + index * M3_PITCH


@dataclass(frozen=True)
class Placement:
    name: str
    cell: str
    nets: dict
    mirrored: bool = False


CIRCUITS = {
    "tcam_strobe": (
        COMPOSED["tcam_strobe"],
        [Placement("xsense", "tcam_logic_inv", dict(A="REP", Y="RS")),
         Placement("xmargin", "tcam_logic_delay", dict(A="RS", Y="MD")),
         # mirrored, so that its output faces the buffer
         Placement("xpulse", "tcam_logic_pulse", dict(A="MD", Y="PY"), mirrored=True),
         Placement("xbuffer", "tcam_logic_inv", dict(A="PY", Y="STBB"))]
        + [Placement(f"xdrive{index}", "tcam_logic_inv", dict(A="STBB", Y="STB")) for index in range(3)]),
    "tcam_bank_enable": (
        COMPOSED["tcam_bank_enable"],
        # the gate sits between the latches of its two inputs
        [Placement("xclear", "tcam_logic_pulse", dict(A="CLK", Y="CLR"), mirrored=True),
         Placement("xlatch0", "tcam_logic_latch", dict(D="ML0", G="STB1", CLR="CLR", Q="BEN0")),
         Placement("xnone", "tcam_logic_nor2", dict(A="ML0", B="ML1", Y="NONE")),
         Placement("xlatch1", "tcam_logic_latch", dict(D="ML1", G="STB1", CLR="CLR", Q="BEN1")),
         Placement("xlatch2", "tcam_logic_latch", dict(D="NONE", G="STB1", CLR="CLR", Q="BEN2"))]),
}

NAMES = list(CIRCUITS)


@dataclass
class Access:
    """A via 1 onto an instance's port track, with its reach along the track and the
    track's own segment in the composed cell's x."""

    instance: str
    pin: str
    net: str
    y: int
    low: int
    high: int
    preferred: int
    segment: tuple


@dataclass
class Column:
    accesses: list
    x: int = 0

    @property
    def net(self):
        return self.accesses[0].net


@dataclass
class Composition:
    name: str
    width: int
    columns: list
    segments: dict = field(default_factory=dict)

    def track_y(self, net):
        return m3_track_y(self.segments[net].track)


def leaf_accesses(placement, route, left):
    """Accesses of an instance placed with its left side at `left`."""
    width = route.width

    def parent(x):
        return left + width - x if placement.mirrored else left + x

    accesses = []
    for pin, net in placement.nets.items():
        low, high = sorted(parent(x) for x in route.reach(pin))
        segment = route.segments[pin]
        accesses.append(Access(placement.name, pin, net, route.track_y(pin), low, high,
                               parent(route.access(pin)[0]),
                               tuple(sorted((parent(segment.left), parent(segment.right))))))
    return accesses


def spread_columns(name, accesses):
    """Metal 2 columns at least COLUMN_PITCH apart, each within the reach of its vias and as
    near their access points as its neighbours allow.  Vias of one net whose reaches meet
    share a column."""
    columns = []
    for access in sorted(accesses, key=lambda item: (item.preferred, item.low, item.high)):
        if columns and columns[-1].net == access.net:
            shared = columns[-1].accesses + [access]
            if max(item.low for item in shared) <= min(item.high for item in shared):
                columns[-1].accesses.append(access)
                continue
        columns.append(Column([access]))

    lows = [max(item.low for item in column.accesses) for column in columns]
    highs = [min(item.high for item in column.accesses) for column in columns]
    if any(low > high for low, high in zip(lows, highs)):
        raise RoutingError(f"{name}: vias of one net share a column out of reach")

    # earliest and latest places, then the nearest to the access points
    earliest, latest = list(lows), list(highs)
    for index in range(1, len(columns)):
        earliest[index] = max(earliest[index], earliest[index - 1] + COLUMN_PITCH)
    for index in reversed(range(len(columns) - 1)):
        latest[index] = min(latest[index], latest[index + 1] - COLUMN_PITCH)
    for index, column in enumerate(columns):
        if earliest[index] > latest[index]:
            pins = ", ".join(f"{item.instance}.{item.pin}" for item in column.accesses)
            raise RoutingError(f"{name}: no room for a metal 2 column at {pins}")

    previous = None
    for index, column in enumerate(columns):
        preferred = sum(item.preferred for item in column.accesses) // len(column.accesses)
        preferred = preferred // r.GRID * r.GRID
        x = max(preferred, earliest[index])
        if previous is not None:
            x = max(x, previous + COLUMN_PITCH)
        column.x = previous = min(x, latest[index])
    return columns


def net_segments(name, columns, width):
    """A metal 3 segment for every net from its first column to its last, at least the
    least area long and clear of the cell's sides."""
    segments = {}
    for column in columns:
        segment = segments.setdefault(column.net, Segment(column.net))
        segment.pins.append(column.x)
    for segment in segments.values():
        left, right = min(segment.pins) - M3_TRACK // 2, max(segment.pins) + M3_TRACK // 2
        short = M3_MIN_LENGTH - (right - left)
        if short > 0:
            left -= short // 2 // r.GRID * r.GRID
            right = left + M3_MIN_LENGTH
        shift = max(r.M3_SPACE // 2 - left, 0) - max(right - (width - r.M3_SPACE // 2), 0)
        segment.left, segment.right = left + shift, right + shift
        if segment.left < r.M3_SPACE // 2 or segment.right > width - r.M3_SPACE // 2:
            raise RoutingError(f"{name}: {segment.token} does not fit in the cell")
    return segments


def compose(name, ports, placements):
    """The instances abutted left to right on one row, and the route of their nets."""
    leaves = {}
    for placement in placements:
        if placement.cell not in leaves:
            leaves[placement.cell] = logic.draw(placement.cell)
        pins = [pin for pin in LOGIC_PORTS[placement.cell] if pin not in SUPPLIES]
        if sorted(placement.nets) != sorted(pins):
            raise RoutingError(f"{name}: {placement.name} connects {sorted(placement.nets)}, not {pins}")

    cell = Cell(name)
    left, accesses = 0, []
    for placement in placements:
        leaf, route = leaves[placement.cell]
        cell.place(leaf, placement.name, left + route.width if placement.mirrored else left, 0,
                   flip_x=placement.mirrored)
        accesses += leaf_accesses(placement, route, left)
        left += route.width
    width = left

    nets = {access.net for access in accesses}
    missing = [port for port in ports if port not in SUPPLIES and port not in nets]
    if missing:
        raise RoutingError(f"{name}: ports {missing} reach no instance")

    columns = spread_columns(name, accesses)
    segments = net_segments(name, columns, width)
    ranges = {net: (0, M3_TRACKS - 1) for net in segments}
    router.left_edge(name, segments, ranges, [], M3_TRACKS, r.M3_SPACE)
    result = Composition(name, width, columns, segments)

    draw_route(cell, result)
    draw_ports(cell, result, ports)
    cell.boundary = Box(0, 0, width, logic.HEIGHT)
    return cell, result


def m3_box(result, segment):
    y = m3_track_y(segment.track)
    return Box(segment.left, y - M3_TRACK // 2, segment.right, y + M3_TRACK // 2)


def draw_route(cell, result):
    pen = Pen(cell)
    for column in result.columns:
        x = column.x
        track = result.track_y(column.net)
        low, high = track - VIA2_M2_END, track + VIA2_M2_END
        for access in column.accesses:
            y = access.y

            # track carried out to a via beyond its own segment
            left, right = access.segment
            if x - TRACK_END < left or x + TRACK_END > right:
                pen.rect("m1", min(x - TRACK_END, left), y - TRACK_WIDTH // 2,
                         max(x + TRACK_END, right), y + TRACK_WIDTH // 2)
            pen.at("via1", x, y, r.VIA1, r.VIA1)
            pen.at("m1", x, y, VIA_LENGTH, r.VIA1)
            low, high = min(low, y - VIA1_M2_END), max(high, y + VIA1_M2_END)
        pen.rect("m2", x - COLUMN_WIDTH // 2, low, x + COLUMN_WIDTH // 2, high)
        pen.via2(x, track)
    for segment in result.segments.values():
        cell.add("m3", m3_box(result, segment))


def draw_ports(cell, result, ports):
    for port in ports:
        if port in SUPPLIES:
            box = logic.rail_box(logic.FRAME, result.width, port)
            cell.add("m1", box)
            cell.port(port, "m1", box, use="power" if port == "VDD" else "ground")
        else:
            cell.port(port, "m3", m3_box(result, result.segments[port]))
    for net, segment in result.segments.items():
        if net not in ports:
            cell.label(net, "m3", m3_box(result, segment))


def draw(name):
    ports, placements = CIRCUITS[name]
    return compose(name, ports, placements)


def build(name):
    return draw(name)[0]


def build_array(name, rows=2, columns=2):
    return logic.abut(build(name), rows, columns)
