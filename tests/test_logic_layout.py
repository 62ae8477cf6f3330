import re
from pathlib import Path

import pytest

from pipit_tcam.cells import logic, logic_router
from pipit_tcam.cells.logic_names import PORTS
from pipit_tcam.layout import rules as r
from pipit_tcam.layout.geometry import Box

ROOT = Path(__file__).resolve().parents[1]


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\S+)", path.read_text(), re.MULTILINE)


def port_names(cell):
    return list(dict.fromkeys(port.name for port in cell.ports))


@pytest.mark.parametrize("name", logic.NAMES)
def test_ports_follow_the_symbol(name):
    assert port_names(logic.build(name)) == symbol_pins(ROOT / "xschem" / f"{name}.sym")


@pytest.mark.parametrize("name", logic.NAMES)
def test_array_ports_follow_the_symbol(name):
    names = port_names(logic.build_array(name))
    assert sorted(names) == sorted(symbol_pins(ROOT / "xschem" / f"{name}_2x2.sym"))


def test_one_row_height_and_width_grid():
    for name in logic.NAMES:
        cell = logic.build(name)
        assert (cell.boundary.y0, cell.boundary.y1) == (0, logic.HEIGHT)
        assert cell.boundary.x0 == 0 and cell.boundary.width % logic.X_GRID == 0


def gap(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


@pytest.mark.parametrize("name", logic.NAMES)
def test_a_via_lands_on_every_access_point(name):
    cell, route = logic.draw(name)
    for port in PORTS[name]:
        if port in ("VDD", "VSS"):
            continue
        x, y = route.access(port)
        pad = Box(x - logic_router.VIA_LENGTH // 2, y - r.VIA1 // 2, x + logic_router.VIA_LENGTH // 2, y + r.VIA1 // 2)
        own = logic.track_box(route, route.segments[port])
        assert own.x0 <= pad.x0 and pad.x1 <= own.x1
        others = [logic.track_box(route, segment) for segment in route.segments.values() if segment.net != port]
        others += [logic.rail_box(logic.FRAME, route.width, supply) for supply in ("VDD", "VSS")]
        assert min(gap(pad, other) for other in others) >= r.M1_SPACE


def test_crossed_clocks_without_a_second_track_are_refused():
    # two clocked inverters with their clocks swapped: each needs its n-gate net below its p-gate net
    nmos = "VSS  D:420  ~N1  E:420  Y  F:420  ~N2  D:420  VSS"
    pmos = "VDD  D:840  ~P1  F:840  Y  E:840  ~P2  D:840  VDD"
    with pytest.raises(logic_router.RoutingError, match="cycle"):
        logic_router.route("crossed", nmos, pmos, ["D", "E", "F", "Y", "VDD", "VSS"], logic.FRAME, logic.X_GRID)


def test_too_many_nets_for_the_row_are_refused():
    frame = logic_router.Frame(3000)
    with pytest.raises(logic_router.RoutingError):
        logic.route("tcam_logic_dff", frame)
