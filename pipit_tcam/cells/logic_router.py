import re
from dataclasses import dataclass, field

from ..layout import rules as r

SUPPLIES = {"n": "VSS", "p": "VDD"}


def round_up(value, step):
    return -(-value // step) * step


# contact columns and strips
CONTACT_END = r.LICON // 2 + r.DIFF_LICON_ENCLOSURE_END
LI_END = r.LICON // 2 + r.LI_LICON_ENCLOSURE_END
BREAK = 2 * CONTACT_END + r.DIFF_SPACE
# the cell's well ends at its side, so pMOS diffusion keeps the well's enclosure from it
EDGE = CONTACT_END + max(r.DIFF_SPACE // 2, r.NWELL_PDIFF_ENCLOSURE)

# poly contact pad, narrow across the gate
PAD_HALF = r.LICON // 2 + r.POLY_LICON_ENCLOSURE
PAD_HEIGHT = r.LICON + 2 * r.POLY_LICON_ENCLOSURE_END

# a pad keeps li spacing to a supply contact's li, which ends past its strip
PAD_CLEAR = LI_END + r.LI_SPACE + (LI_END - CONTACT_END)

# metal 1 tracks: a via 1 lands anywhere on a track and clears both neighbours
TRACK_WIDTH = r.MCON + 2 * r.M1_MCON_ENCLOSURE
VIA_LENGTH = r.VIA1 + 2 * r.VIA1_ENCLOSURE_END
TRACK_PITCH = r.VIA1 // 2 + r.M1_SPACE + TRACK_WIDTH // 2
TRACK_END = VIA_LENGTH // 2
TRACK_MIN_LENGTH = round_up(-(-r.M1_AREA // TRACK_WIDTH), 2 * r.GRID)
SPLIT_TRACKS = 2

DEFAULT_LENGTH = r.POLY_WIDTH
WIDTH_LIMITS = {"n": 840, "p": 1260}
LENGTH_LIMITS = (150, 450)


class RoutingError(ValueError):
    pass


@dataclass(frozen=True)
class Frame:
    """Heights of a logic row, nm: VSS on y = 0 and VDD on y = height."""

    height: int
    rail: int = 480
    tap_half: int = 155
    narrowest_nmos: int = 420

    @property
    def nmos_bottom(self):
        return self.tap_half + r.DIFF_SPACE

    @property
    def pmos_top(self):
        return self.height - self.tap_half - r.DIFF_SPACE

    @property
    def first_track(self):
        return self.nmos_bottom + self.narrowest_nmos + PAD_CLEAR

    @property
    def last_track(self):
        return self.height - self.rail // 2 - r.M1_SPACE - r.VIA1 // 2

    @property
    def tracks(self):
        return (self.last_track - self.first_track) // TRACK_PITCH + 1

    def track_y(self, index):
        return self.first_track + index * TRACK_PITCH

    def strip(self, row, width):
        if row == "n":
            return self.nmos_bottom, self.nmos_bottom + width
        return self.pmos_top - width, self.pmos_top

    def contact_rows(self, row, width):
        bottom, top = self.strip(row, width)
        count = (width - 2 * CONTACT_END) // (r.LICON + r.LICON_SPACE) + 1
        if count == 1:
            return [(bottom + top) // 2]
        step = (top - bottom - 2 * CONTACT_END) // (count - 1) // r.GRID * r.GRID
        return [bottom + CONTACT_END + index * step for index in range(count)]


@dataclass
class Device:
    token: str
    width: int


@dataclass
class Gate:
    index: int
    n: Device
    p: Device
    length: int
    x: int = 0

    def devices(self):
        return [(row, device) for row, device in (("n", self.n), ("p", self.p)) if device]

    @property
    def half(self):
        return max(self.length // 2, PAD_HALF)


@dataclass
class Slot:
    index: int
    n: str
    p: str
    xs: list = field(default_factory=list)
    # row -> [(sub-column, net token)]
    contacts: dict = field(default_factory=dict)

    def token(self, row):
        return self.n if row == "n" else self.p


@dataclass
class Pin:
    x: int
    token: str
    kind: str          # "n" or "p" (diffusion contact), "pc" or "join"


@dataclass
class Segment:
    token: str
    pins: list = field(default_factory=list)
    track: int = None
    left: int = 0
    right: int = 0

    @property
    def net(self):
        return net_of(self.token)


@dataclass
class Route:
    name: str
    frame: Frame
    slots: list
    gates: list
    segments: dict
    width: int

    def track_y(self, token):
        return self.frame.track_y(self.segments[token].track)

    def access(self, name):
        """A point on the port's track where a via 1 can land."""
        segment = self.segments[name]
        middle = (segment.left + segment.right) // 2 // r.GRID * r.GRID
        x = min(max(middle, segment.left + TRACK_END), segment.right - TRACK_END)
        return x, self.track_y(name)

    def reach(self, name):
        """Via 1 centres on the port's track, counting the free track on either side of its
        segment up to half a spacing from the cell's sides, so that abutted cells may both
        reach their shared side."""
        segment = self.segments[name]
        left, right = r.M1_SPACE // 2, self.width - r.M1_SPACE // 2
        for other in self.segments.values():
            if other is segment or other.track != segment.track:
                continue
            if other.right <= segment.left:
                left = max(left, other.right + r.M1_SPACE)
            elif other.left >= segment.right:
                right = min(right, other.left - r.M1_SPACE)
        return left + TRACK_END, right - TRACK_END


def net_of(token):
    return token.rstrip("'")


def is_supply(token):
    return token in SUPPLIES.values()


GATE_TOKEN = re.compile(r"^(?P<token>[A-Za-z]\w*'*):(?P<width>\d+)(?:x(?P<length>\d+))?$")
NET_TOKEN = re.compile(r"^[A-Za-z]\w*'*$")


def parse(name, nmos, pmos):
    rows = {"n": nmos.split(), "p": pmos.split()}
    if len(rows["n"]) != len(rows["p"]) or len(rows["n"]) % 2 == 0:
        raise RoutingError(f"{name}: both rows need the same odd number of slots")
    slots, gates = [], []
    for index in range(len(rows["n"])):
        tokens = {row: rows[row][index] for row in rows}
        if index % 2 == 0:
            for row, token in tokens.items():
                check_diffusion(name, row, token)
            slots.append(Slot(index // 2, tokens["n"], tokens["p"]))
            continue
        devices, lengths = {}, set()
        for row, token in tokens.items():
            if token == ".":
                devices[row] = None
                continue
            match = GATE_TOKEN.match(token)
            if not match:
                raise RoutingError(f"{name}: bad gate {token}")
            width = int(match["width"])
            if not 0 < width <= WIDTH_LIMITS[row]:
                raise RoutingError(f"{name}: {row}MOS width {width} out of range")
            if match["length"]:
                lengths.add(int(match["length"]))
            if is_supply(net_of(match["token"])):
                raise RoutingError(f"{name}: a gate on {match['token']}")
            devices[row] = Device(match["token"], width)
        if len(lengths) > 1:
            raise RoutingError(f"{name}: one poly column with two lengths")
        length = lengths.pop() if lengths else DEFAULT_LENGTH
        if not LENGTH_LIMITS[0] <= length <= LENGTH_LIMITS[1]:
            raise RoutingError(f"{name}: gate length {length} out of range")
        if not devices["n"] and not devices["p"]:
            raise RoutingError(f"{name}: an empty gate column")
        if devices["n"] and devices["p"] and devices["n"].token != devices["p"].token \
                and net_of(devices["n"].token) == net_of(devices["p"].token):
            raise RoutingError(f"{name}: a common gate in two segments")
        gates.append(Gate(index // 2, devices["n"], devices["p"], length))
    return slots, gates


def check_diffusion(name, row, token):
    parts = token.split("|") if "|" in token else [token]
    if len(parts) > 2:
        raise RoutingError(f"{name}: bad diffusion {token}")
    for part in parts:
        if part == "." or (part.startswith("~") and len(parts) == 1 and NET_TOKEN.match(part[1:])):
            continue
        if not NET_TOKEN.match(part):
            raise RoutingError(f"{name}: bad diffusion {token}")
        if is_supply(net_of(part)) and part != SUPPLIES[row]:
            raise RoutingError(f"{name}: {part} in the {row}MOS row")


def sides(token):
    """Whether the diffusion token reaches the gate on its left and on its right."""
    if "|" in token:
        left, right = token.split("|")
        return left != ".", right != "."
    return token != ".", token != "."


def check_strips(name, slots, gates):
    for row in ("n", "p"):
        for gate in gates:
            device = gate.n if row == "n" else gate.p
            left = sides(slots[gate.index].token(row))[1]
            right = sides(slots[gate.index + 1].token(row))[0]
            if device and not (left and right):
                raise RoutingError(f"{name}: {row}MOS gate {device.token} without diffusion on both sides")
        for slot in slots:
            token = slot.token(row)
            if not token.startswith("~"):
                continue
            neighbours = [gate for gate in gates if gate.index in (slot.index - 1, slot.index)]
            devices = [gate.n if row == "n" else gate.p for gate in neighbours]
            if len(devices) != 2 or not all(devices):
                raise RoutingError(f"{name}: series node {token} at the end of a strip")
            if devices[0].width != devices[1].width:
                raise RoutingError(f"{name}: series node {token} between two widths")


def row_contacts(token):
    """(side, net token) of each contact in a row's diffusion token."""
    if token == "." or token.startswith("~"):
        return []
    if "|" in token:
        left, right = token.split("|")
        return [(side, part) for side, part in (("left", left), ("right", right)) if part != "."]
    return [("both", token)]


def conflict(mine, other):
    """How much a contact restricts the routing when it shares its column with another."""
    if other is None or net_of(other) == net_of(mine):
        return 0
    if is_supply(mine) and is_supply(other):
        return 0
    return 1 if is_supply(mine) or is_supply(other) else 2


def place_contacts(slot):
    double = "|" in slot.n or "|" in slot.p
    for row in ("n", "p"):
        slot.contacts[row] = []
        other_row = "p" if row == "n" else "n"
        others = dict(row_contacts(slot.token(other_row)))
        for side, token in row_contacts(slot.token(row)):
            if not double:
                sub = 0
            elif side == "left":
                sub = 0
            elif side == "right":
                sub = 1
            else:
                def other_at(position):
                    return others.get(position, others.get("both"))
                sub = 0 if conflict(token, other_at("left")) <= conflict(token, other_at("right")) else 1
            slot.contacts[row].append((sub, token))
    return 2 if double else 1


def contact_width(slot, gates, row, sub):
    """Width of the strip under a contact: the widest device that attaches to it."""
    widths = []
    for gate in gates:
        device = gate.n if row == "n" else gate.p
        if not device:
            continue
        if gate.index == slot.index - 1 and facing_sub(slot, row, "left") == sub:
            widths.append(device.width)
        if gate.index == slot.index and facing_sub(slot, row, "right") == sub:
            widths.append(device.width)
    return max(widths) if widths else 0


def facing_sub(slot, row, side):
    """Sub-column where the gate on `side` of the slot attaches in this row."""
    token = slot.token(row)
    if "|" in token:
        return 0 if side == "left" else 1
    for sub, _ in slot.contacts[row]:
        return sub
    return 0


def spacing_to_gate(slot, sub, gate, gates):
    """Least distance from a slot's sub-column to the centre of a neighbouring gate."""
    half = gate.length // 2
    need = 0
    gate_nets = {net_of(device.token) for _, device in gate.devices()}
    for row in ("n", "p"):
        for contact_sub, token in slot.contacts[row]:
            if contact_sub != sub:
                continue
            need = max(need, r.LICON // 2 + r.LICON_GATE_SPACE + half)
            if not is_supply(token):
                need = max(need, r.LI_WIDTH + r.LI_SPACE)
            if net_of(token) in gate_nets:
                need = max(need, r.MCON + r.MCON_SPACE)
            widths = {device.width for other in gates if other.index in (slot.index - 1, slot.index)
                      for other_row, device in other.devices() if other_row == row}
            if len(widths) > 1:
                need = max(need, CONTACT_END + r.POLY_DIFF_SPACE + half)
    return need


def place_columns(name, slots, gates, grid):
    subs = [place_contacts(slot) for slot in slots]
    x = EDGE
    for slot, count in zip(slots, subs):
        if slot.index > 0:
            gate = gates[slot.index - 1]
            previous = slots[slot.index - 1]
            before = spacing_to_gate(previous, len(previous.xs) - 1, gate, gates)
            after = spacing_to_gate(slot, 0, gate, gates)
            gate.x = previous.xs[-1] + before
            if slot.index >= 2:
                earlier = gates[slot.index - 2]
                gate.x = max(gate.x, earlier.x + earlier.half + gate.half + r.POLY_SPACE)
            x = gate.x + after
        slot.xs = [x] if count == 1 else [x, x + BREAK]

    # an uncontacted slot sits midway between its gates
    for slot in slots[1:-1]:
        if not slot.contacts["n"] and not slot.contacts["p"] and len(slot.xs) == 1:
            left, right = gates[slot.index - 1], gates[slot.index]
            middle = (left.x + right.x) // 2 // r.GRID * r.GRID
            if middle > slot.xs[0]:
                slot.xs = [middle]
    if not (slots[0].contacts["n"] or slots[0].contacts["p"]) or not (slots[-1].contacts["n"] or slots[-1].contacts["p"]):
        raise RoutingError(f"{name}: a cell must start and end on a contact")
    right = slots[-1].xs[-1] + EDGE
    return round_up(right, grid)


def collect_pins(slots, gates):
    pins = []
    for slot in slots:
        for row in ("n", "p"):
            for sub, token in slot.contacts[row]:
                if not is_supply(token):
                    pins.append(Pin(slot.xs[sub], token, row))
    for gate in gates:
        if gate.n and gate.p and gate.n.token == gate.p.token:
            pins.append(Pin(gate.x, gate.n.token, "pc"))
            continue
        for _, device in gate.devices():
            pins.append(Pin(gate.x, device.token, "pc"))
    return pins


def column_contacts(slots, x):
    found = {}
    for slot in slots:
        for row in ("n", "p"):
            for sub, token in slot.contacts[row]:
                if slot.xs[sub] == x:
                    found[row] = token
    return found


def build_segments(name, slots, gates, ports):
    pins = collect_pins(slots, gates)
    segments = {}
    for pin in pins:
        segments.setdefault(pin.token, Segment(pin.token)).pins.append(pin)

    # a column with the same net in both rows carries its li across every track
    through = {}
    for slot in slots:
        for x in slot.xs:
            column = column_contacts(slots, x)
            if "n" in column and "p" in column and net_of(column["n"]) == net_of(column["p"]) \
                    and not is_supply(column["n"]):
                through.setdefault(net_of(column["n"]), []).append(x)

    nets = {}
    for token in segments:
        nets.setdefault(net_of(token), []).append(token)
    for net, tokens in nets.items():
        if len(tokens) == 1:
            continue
        for token in tokens:
            segment = segments[token]
            xs = [pin.x for pin in segment.pins]
            if any(x in through.get(net, []) for x in xs):
                continue
            if net not in through:
                raise RoutingError(f"{name}: {net} is split but has no column to join its pieces")
            centre = sum(xs) / len(xs)
            x = min(through[net], key=lambda candidate: abs(candidate - centre))
            segment.pins.append(Pin(x, token, "join"))

    missing = [port for port in ports if not is_supply(port) and port not in segments]
    if missing:
        raise RoutingError(f"{name}: no pins for ports {missing}")

    routed = {}
    for token, segment in segments.items():
        xs = {pin.x for pin in segment.pins}
        if len(xs) > 1 or any(pin.kind == "pc" for pin in segment.pins) or token in ports:
            left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
            short = TRACK_MIN_LENGTH - (right - left)
            if short > 0:
                left -= short // 2 // r.GRID * r.GRID
                right = left + TRACK_MIN_LENGTH
            segment.left, segment.right = left, right
            routed[token] = segment
    return routed


def strip_top(frame, slots, gates, gate, row):
    """Height of the strip edge facing the routing band near a gate."""
    widths = [device.width for device_row, device in gate.devices() if device_row == row]
    for slot, side in ((slots[gate.index], "right"), (slots[gate.index + 1], "left")):
        sub = facing_sub(slot, row, side)
        if any(contact_sub == sub for contact_sub, _ in slot.contacts[row]):
            widths.append(contact_width(slot, gates, row, sub))
    if not widths:
        return frame.nmos_bottom if row == "n" else frame.pmos_top
    return frame.strip(row, max(widths))[1 if row == "n" else 0]


def constraints(frame, slots, gates, routed):
    """Height ranges of the segments and the pairs that must stack (lower, upper, tracks apart)."""
    low = {token: frame.first_track for token in routed}
    high = {token: frame.last_track for token in routed}
    above = []

    def bound(token, least=None, most=None):
        if token not in routed:
            return
        if least is not None:
            low[token] = max(low[token], least)
        if most is not None:
            high[token] = min(high[token], most)

    # diffusion columns: li from the nMOS contact up and from the pMOS contact down
    for slot in slots:
        for sub, x in enumerate(slot.xs):
            column = {row: token for row in ("n", "p") for contact_sub, token in slot.contacts[row]
                      if contact_sub == sub}
            if "n" not in column or "p" not in column:
                continue
            a, b = column["n"], column["p"]
            if net_of(a) == net_of(b):
                continue
            n_top = frame.contact_rows("n", contact_width(slot, gates, "n", sub))[-1] + LI_END
            p_bottom = frame.contact_rows("p", contact_width(slot, gates, "p", sub))[0] - LI_END
            clear = r.LI_SPACE + r.MCON // 2
            if not is_supply(a):
                bound(a, most=p_bottom - clear)
            if not is_supply(b):
                bound(b, least=n_top + clear)
            if not is_supply(a) and not is_supply(b) and a in routed and b in routed:
                above.append((a, b, 1))

    # poly contacts clear the strips, and a split gate's two pads are apart
    for gate in gates:
        n_edge = strip_top(frame, slots, gates, gate, "n") + PAD_CLEAR
        p_edge = strip_top(frame, slots, gates, gate, "p") - PAD_CLEAR
        for row, device in gate.devices():
            bound(device.token, least=n_edge, most=p_edge)
        if gate.n and gate.p and gate.n.token != gate.p.token:
            above.append((gate.n.token, gate.p.token, SPLIT_TRACKS))
    return low, high, above


def find_cycle(tokens, above):
    successors = {token: [] for token in tokens}
    for lower, upper, _ in above:
        successors[lower].append(upper)
    state, path = {}, []

    def visit(token):
        state[token] = 1
        path.append(token)
        for upper in successors[token]:
            if state.get(upper) == 1:
                return path[path.index(upper):] + [upper]
            if upper not in state:
                found = visit(upper)
                if found:
                    return found
        state[token] = 2
        path.pop()
        return None

    for token in tokens:
        if token not in state:
            found = visit(token)
            if found:
                return found
    return None


def assign_tracks(name, frame, routed, low, high, above):
    """Left-edge channel routing of the metal 1 tracks between the height limits."""
    cycle = find_cycle(list(routed), above)
    if cycle:
        raise RoutingError(f"{name}: vertical constraints form a cycle {' < '.join(cycle)}")

    def index_range(token):
        first = -(-(low[token] - frame.first_track) // TRACK_PITCH)
        last = (high[token] - frame.first_track) // TRACK_PITCH
        return max(first, 0), min(last, frame.tracks - 1)

    ranges = {token: index_range(token) for token in routed}
    for token, (first, last) in ranges.items():
        if first > last:
            raise RoutingError(f"{name}: no track fits {token} between {low[token]} and {high[token]} nm")
    left_edge(name, routed, ranges, above, frame.tracks, r.M1_SPACE)


def left_edge(name, segments, ranges, above, tracks, space):
    """Bottom track first, each segment on the lowest track in its index range that is free
    over its length plus `space` and above the segments it must stack on."""

    # segments with the longest chain of segments to stack above them go first, then those
    # with the least headroom
    depth = {}

    def chain(token):
        if token not in depth:
            depth[token] = max([gap + chain(upper) for lower, upper, gap in above if lower == token], default=0)
        return depth[token]

    waiting = sorted(segments.values(), key=lambda segment: (-chain(segment.token), ranges[segment.token][1],
                                                            segment.left, segment.token))
    for track in range(tracks):
        if not waiting:
            break
        placed = []
        for segment in list(waiting):
            first, last = ranges[segment.token]
            if track < first:
                continue
            ready = all(segments[lower].track is not None and segments[lower].track + gap <= track
                        for lower, upper, gap in above if upper == segment.token)
            if not ready:
                continue
            if any(segment.left < other.right + space and other.left < segment.right + space
                   for other in placed):
                continue
            segment.track = track
            placed.append(segment)
            waiting.remove(segment)
        late = [segment.token for segment in waiting if ranges[segment.token][1] <= track]
        if late:
            raise RoutingError(f"{name}: no free track for {', '.join(late)} at or below track {track}")
    if waiting:
        raise RoutingError(f"{name}: {len(waiting)} nets left without a track "
                           f"({', '.join(segment.token for segment in waiting)})")


def route(name, nmos, pmos, ports, frame, grid):
    slots, gates = parse(name, nmos, pmos)
    check_strips(name, slots, gates)
    width = place_columns(name, slots, gates, grid)
    routed = build_segments(name, slots, gates, ports)
    low, high, above = constraints(frame, slots, gates, routed)
    assign_tracks(name, frame, routed, low, high, above)
    return Route(name, frame, slots, gates, routed, width)
