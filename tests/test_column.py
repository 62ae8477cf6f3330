from pathlib import Path

import pytest

from pipit_tcam.cells import column
from pipit_tcam.schematic import symbol_pins
from pipit_tcam.sim import column_check

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module", params=column.NAMES)
def built(request):
    return request.param, column.build(request.param)


def test_ports_follow_the_symbol(built):
    name, cell = built
    names = list(dict.fromkeys(port.name for port in cell.ports))
    assert names == list(symbol_pins(ROOT / "xschem" / f"{name}.sym"))


def test_bench_drives_exactly_the_column_ports(built):
    name, cell = built
    ports = {port.name.lower() for port in cell.ports}
    assert ports == column_check.expected_ports(column_check.KINDS[name])


def test_driven_word_lines_reach_the_bank_cells(built):
    name, cell = built
    words = [port for port in cell.ports if port.name.startswith("WL")]
    assert words
    right = max(port.box.x1 for port in cell.ports if port.name in ("SL", "SLB"))
    for port in words:
        assert port.box.x0 < column.GAP + 20000 < right <= port.box.x1 + 1000, port.name


def test_phase_crosses_to_the_replica(built):
    _, cell = built
    over = max((box for layer, box in cell.shapes if layer == "m3" and box.y0 >= cell.boundary.y1 - 1000),
               key=lambda box: box.width)
    phase = [port.box for port in cell.ports if port.name == "PHASE"]
    assert phase
    assert over.x0 <= phase[0].x1 and over.x1 >= cell.boundary.x1 - 6105
