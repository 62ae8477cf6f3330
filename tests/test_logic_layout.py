import re
from pathlib import Path

import pytest

from pipit_tcam.cells import logic, logic_router
from pipit_tcam.cells.logic_names import PORTS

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


def test_access_points_sit_on_their_tracks():
    for name in logic.NAMES:
        _, route = logic.draw(name)
        for port in PORTS[name]:
            if port in ("VDD", "VSS"):
                continue
            segment = route.segments[port]
            x, y = route.access(port)
            assert segment.left + logic_router.TRACK_END <= x <= segment.right - logic_router.TRACK_END
            assert y == route.track_y(port)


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
