import re
from pathlib import Path

import pytest

from pipit_tcam.cells import composed, logic
from pipit_tcam.cells.composed import Access, Placement
from pipit_tcam.cells.logic_names import array_port
from pipit_tcam.cells.logic_router import RoutingError
from pipit_tcam.layout import rules as r
from pipit_tcam.layout.geometry import Box
from pipit_tcam.sheets import drawings

ROOT = Path(__file__).resolve().parents[1]


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\S+)", path.read_text(), re.MULTILINE)


def sheet_instances(name):
    """(cell, instance, {pin: net}) of every subcircuit instance the schematic's generator draws."""
    sheet = drawings()[name].draw()
    cells = re.findall(r"^C \{(tcam_\w+)\.sym\} .*\{name=(\w+)\}", "\n".join(sheet.objects), re.MULTILINE)
    nets = {instance: {} for _, instance in cells}
    for _, _, net, where in sheet.points:
        instance, _, pin = where.partition(".")
        if instance in nets:
            nets[instance][pin] = net
    return sorted((cell, instance, nets[instance]) for cell, instance in cells)


@pytest.mark.parametrize("name", composed.NAMES)
def test_ports_follow_the_symbol(name):
    cell = composed.build(name)
    names = list(dict.fromkeys(port.name for port in cell.ports))
    assert names == symbol_pins(ROOT / "xschem" / f"{name}.sym")


@pytest.mark.parametrize("name", composed.NAMES)
def test_array_ports_follow_the_symbol(name):
    array = composed.build_array(name)
    names = list(dict.fromkeys(port.name for port in array.ports))
    assert names == symbol_pins(ROOT / "xschem" / f"{name}_2x2.sym")


@pytest.mark.parametrize("name", composed.NAMES)
def test_array_abuts_four_copies_and_brings_out_their_ports(name):
    unit = composed.build(name)
    array = composed.build_array(name)
    width, height = unit.boundary.width, logic.HEIGHT
    assert array.name == f"{name}_2x2"
    assert array.boundary == Box(0, 0, 2 * width, 2 * height)
    ports = {port.name: port for port in array.ports if port.use == "signal"}
    signals = [port for port in unit.ports if port.use == "signal"]
    assert len(ports) == 4 * len(signals)

    placed = {instance.name: instance for instance in array.instances}
    assert sorted(placed) == ["xr0c0", "xr0c1", "xr1c0", "xr1c1"]
    for row in (0, 1):
        for column in (0, 1):
            instance = placed[f"xr{row}c{column}"]
            assert instance.cell.name == name and not instance.flip_x
            assert (instance.x, instance.y, instance.flip_y) == (column * width, 2 * height * row, row == 1)
            for pin in signals:
                box = pin.box.flipped_y() if instance.flip_y else pin.box
                box = box.moved(instance.x, instance.y)
                port = ports[array_port(pin.name, row, column)]
                assert (port.layer, port.box) == ("m3", box)
                assert ("m3", box) in array.shapes

    # VSS below and above, VDD on the shared rail
    rails = sorted(((port.box.y0 + port.box.y1) // 2, port.name) for port in array.ports if port.use != "signal")
    assert rails == [(0, "VSS"), (height, "VDD"), (2 * height, "VSS")]
    assert all((port.layer, port.box.x0, port.box.x1) == ("m1", 0, 2 * width)
               for port in array.ports if port.use != "signal")


@pytest.mark.parametrize("name", composed.NAMES)
def test_instances_follow_the_schematic(name):
    _, placements = composed.CIRCUITS[name]
    placed = sorted((placement.cell, placement.name, dict(placement.nets, VDD="VDD", VSS="VSS"))
                    for placement in placements)
    assert placed == sheet_instances(name)
    cell = composed.build(name)
    assert [instance.name for instance in cell.instances] == [placement.name for placement in placements]


@pytest.mark.parametrize("name", composed.NAMES)
def test_one_row_abutted(name):
    cell, result = composed.draw(name)
    assert (cell.boundary.y0, cell.boundary.y1) == (0, logic.HEIGHT)
    assert cell.boundary.width % logic.X_GRID == 0
    left = 0
    for instance in cell.instances:
        width = instance.cell.boundary.width
        assert instance.x - (width if instance.flip_x else 0) == left and instance.y == 0
        left += width
    assert left == result.width


@pytest.mark.parametrize("name", composed.NAMES)
def test_columns_and_tracks_keep_their_spacing(name):
    _, result = composed.draw(name)
    xs = [column.x for column in result.columns]
    assert all(b - a >= composed.COLUMN_PITCH for a, b in zip(xs, xs[1:]))
    for column in result.columns:
        assert all(access.low <= column.x <= access.high for access in column.accesses)
    segments = list(result.segments.values())
    for segment in segments:
        assert r.M3_SPACE // 2 <= segment.left and segment.right <= result.width - r.M3_SPACE // 2
        assert (segment.right - segment.left) * composed.M3_TRACK >= r.M3_AREA
        for other in segments:
            if other is not segment and other.track == segment.track:
                assert other.right + r.M3_SPACE <= segment.left or segment.right + r.M3_SPACE <= other.left
    top = composed.m3_track_y(composed.M3_TRACKS - 1) + composed.M3_TRACK // 2
    assert top + r.M3_SPACE // 2 <= logic.HEIGHT


def test_strobe_drivers_share_their_nets():
    _, result = composed.draw("tcam_strobe")
    pins = {(access.instance, access.pin): column.net for column in result.columns for access in column.accesses}
    for index in range(3):
        assert pins[(f"xdrive{index}", "A")] == "STBB"
        assert pins[(f"xdrive{index}", "Y")] == "STB"


def test_one_net_twice_on_a_column_shares_it():
    # an inverter tied input to output reaches both its tracks from one place
    placements = [Placement("xtie", "tcam_logic_inv", dict(A="N", Y="N"))]
    cell, result = composed.compose("tied", ["N", "VDD", "VSS"], placements)
    assert len(result.columns) == 1
    column = result.columns[0]
    assert {access.pin for access in column.accesses} == {"A", "Y"}
    ys = [access.y for access in column.accesses] + [result.track_y("N")]
    pieces = [box for layer, box in cell.shapes if layer == "m2" and box.x0 < column.x < box.x1]
    assert any(box.y0 < min(ys) and max(ys) < box.y1 for box in pieces)


def access(net, low, high, preferred=None):
    middle = (low + high) // 2 if preferred is None else preferred
    return Access("x", net, net, 1200, low, high, middle, (low, high))


def test_two_nets_on_one_column_are_spread():
    columns = composed.spread_columns("spread", [access("A", 0, 2000, 1000), access("B", 0, 2000, 1000)])
    assert abs(columns[0].x - columns[1].x) >= composed.COLUMN_PITCH


def test_two_nets_without_room_for_two_columns_are_refused():
    with pytest.raises(RoutingError, match="no room"):
        composed.spread_columns("crowded", [access("A", 1000, 1100), access("B", 1000, 1200)])
