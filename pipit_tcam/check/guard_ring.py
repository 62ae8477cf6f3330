import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
NSDM = (93, 44)
PSDM = (94, 20)

TAP_LIMIT_UM = 15.0

# a well edge lying wholly this close to the p+ ring meets it
WELL_REACH_UM = 1.0

# n-taps are grown by this much before they cut the well, so that the well's own
# enclosure of the tap (0.18 um) does not read as a way round the n-well ring
TAP_ENCLOSURE_UM = 0.2


class CheckError(RuntimeError):
    pass


@dataclass
class CellResult:
    name: str
    transistors: int = 0
    worst_um: float = 0.0
    errors: list = field(default_factory=list)


@dataclass
class Result:
    cells: list

    @property
    def error_count(self):
        return sum(len(cell.errors) for cell in self.cells)

    @property
    def worst_um(self):
        return max(cell.worst_um for cell in self.cells)


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read ({error})") from None
    if layout.cells() == 0:
        raise CheckError(f"{path}: holds no cells")
    return layout


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def pieces(region):
    # corners that only touch are kept apart, because diffusion meeting at a point is no ring
    return list(region.merged(True, 0).each())


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())]


def point_distance(point, polygons):
    best = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, edge.euclidian_distance(point))
    return best


class TapIndex:
    def __init__(self, polygons, bucket):
        self.bucket = bucket
        self.buckets = {}
        for polygon in polygons:
            box = polygon.bbox()
            for column in range(box.left // bucket, box.right // bucket + 1):
                for row in range(box.bottom // bucket, box.top // bucket + 1):
                    self.buckets.setdefault((column, row), []).append(polygon)

    def distance(self, point):
        if not self.buckets:
            return math.inf
        column, row = point.x // self.bucket, point.y // self.bucket
        best, radius, seen = math.inf, 0, set()

        # a bucket outside the rings searched so far lies at least (radius - 1) buckets away
        while best > (radius - 1) * self.bucket:
            for dx in range(-radius, radius + 1):
                for dy in range(-radius, radius + 1):
                    if max(abs(dx), abs(dy)) != radius:
                        continue
                    for polygon in self.buckets.get((column + dx, row + dy), ()):
                        if id(polygon) not in seen:
                            seen.add(id(polygon))
                            best = min(best, point_distance(point, [polygon]))
            radius += 1
        return best

    def worst(self, gate):
        # the farthest corner of the channel decides
        return max(self.distance(point) for point in gate.each_point_hull())


def where(polygon, dbu):
    center = polygon.bbox().center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def check_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"cell {name} is not in the GDS")
    dbu = layout.dbu
    result = CellResult(name)

    nwell = flat(layout, cell, NWELL)
    gates = flat(layout, cell, DIFF) & flat(layout, cell, POLY)
    tap = flat(layout, cell, TAP)
    licon = flat(layout, cell, LICON)
    ptap = ((tap & flat(layout, cell, PSDM)) - nwell).interacting(licon)
    ntap = ((tap & flat(layout, cell, NSDM)) & nwell).interacting(licon)
    ring = ptap & flat(layout, cell, LI)

    nfets = gates.not_interacting(nwell)
    pfets = gates.interacting(nwell)
    result.transistors = gates.count()
    if result.transistors == 0:
        raise CheckError(f"cell {name} holds no transistors (diff under poly)")

    # p+ ring
    rings = [polygon for polygon in pieces(ring) if polygon.holes()]
    inside = db.Region([hole for polygon in rings for hole in holes(polygon)])
    outside = gates - inside
    if not rings:
        result.errors.append(f"{name}: no closed p+ guard ring")
    elif not outside.is_empty():
        result.errors.append(f"{name}: {outside.count()} transistors lie outside the p+ guard ring,"
                             f" the first at {where(next(outside.each()), dbu)}")

    # n-well ring where a well meets the p+ ring
    reach = ring.sized(round(WELL_REACH_UM / dbu))
    grown = ntap.sized(round(TAP_ENCLOSURE_UM / dbu))
    for well in pieces(nwell):
        well_region = db.Region(well)
        near = well_region.edges().inside(reach)
        if near.is_empty():
            continue
        for part in pieces(well_region - grown):
            part_region = db.Region(part)
            if part_region.interacting(pfets).is_empty():
                continue
            if not (part_region.edges() & near).is_empty():
                result.errors.append(f"{name}: the n-well at {where(well, dbu)} meets the p+ ring"
                                     f" with no n-tap ring between its pfets and the edge")

    # tap distance
    bucket = round(TAP_LIMIT_UM / dbu)
    ptaps = TapIndex(pieces(ptap), bucket)
    for gate in nfets.each():
        distance = ptaps.worst(gate) * dbu
        result.worst_um = max(result.worst_um, distance)
        if distance > TAP_LIMIT_UM:
            result.errors.append(f"{name}: nfet at {where(gate, dbu)} is {distance:.3f} um from a p-tap")

    for well in pieces(nwell):
        well_region = db.Region(well)
        ntaps = TapIndex(pieces(ntap & well_region), bucket)
        for gate in pfets.interacting(well_region).each():
            distance = ntaps.worst(gate) * dbu
            result.worst_um = max(result.worst_um, distance)
            if distance > TAP_LIMIT_UM:
                result.errors.append(f"{name}: pfet at {where(gate, dbu)} is {distance:.3f} um"
                                     f" from an n-tap of its own well")

    return result


def check(path, names):
    if not names:
        raise CheckError("no cell named")
    layout = read_layout(path)
    return Result([check_cell(layout, name) for name in names])


def report(result, stream=None):
    for cell in result.cells:
        print(f"{cell.name}: {cell.transistors} transistors, worst tap distance {cell.worst_um:.3f} um,"
              f" {len(cell.errors)} errors", file=stream)
        for error in cell.errors:
            print(error, file=stream)
    print(f"guard_ring_errors = {result.error_count}", file=stream)
    print(f"tap_distance_um = {result.worst_um:.3f}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring")
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    try:
        result = check(options.gds, options.cells)
    except (CheckError, RuntimeError) as error:
        print(f"guard ring check: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
