from pathlib import Path

from pipit_tcam.cells import sl_driver
from pipit_tcam.cells.logic_names import array_ports
from pipit_tcam.schematic import symbol_pins

ROOT = Path(__file__).resolve().parents[1]


def test_array_ports_follow_the_symbol():
    names = list(dict.fromkeys(port.name for port in sl_driver.build_array().ports))
    assert names == list(symbol_pins(ROOT / "xschem" / f"{sl_driver.ARRAY}.sym"))
    assert names == array_ports(sl_driver.NAME)


def test_rows_share_vss_and_drivers_sit_at_the_pair_pitch():
    cell = sl_driver.build_array()
    assert cell.boundary.width == 2 * sl_driver.WIDTH
    assert cell.boundary.height == 2 * sl_driver.HEIGHT
    vss = [port.box for port in cell.ports if port.name == "VSS"]
    assert len(vss) == 1 and vss[0].y0 < sl_driver.HEIGHT < vss[0].y1


def test_enable_runs_the_full_row():
    cell = sl_driver.build_array()
    for row in (0, 1):
        box = next(port.box for port in cell.ports if port.name == f"EN_R{row}")
        assert (box.x0, box.x1) == (0, cell.boundary.width)
