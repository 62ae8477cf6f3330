from pathlib import Path

import pytest

from pipit_tcam.cells import nand_pair, sl_driver
from pipit_tcam.schematic import symbol_pins

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("build, name", [(sl_driver.build, sl_driver.NAME),
                                         (sl_driver.build_column, sl_driver.COLUMN)])
def test_ports_follow_the_symbol(build, name):
    names = list(dict.fromkeys(port.name for port in build().ports))
    assert names == list(symbol_pins(ROOT / "xschem" / f"{name}.sym"))


def test_column_ports_are_the_schematic_ports():
    assert list(symbol_pins(ROOT / "xschem" / "tcam_sl_column.sym")) == sl_driver.column_ports()


def test_driver_is_as_wide_as_the_pair_with_vss_on_top():
    cell = sl_driver.build()
    assert cell.boundary.width == nand_pair.Floorplan().width
    top = cell.boundary.y1
    vss = [port.box for port in cell.ports if port.name == "VSS"]
    assert vss and all(box.y0 < top < box.y1 and box.x0 == 0 and box.x1 == cell.boundary.width for box in vss)


def test_search_lines_reach_the_top_edge_at_the_pair_lines():
    cell = sl_driver.build()
    lines = {port.name: port.box for port in nand_pair.build().ports if port.layer == "m2"}
    for name in ("SL", "SLB"):
        box = next(port.box for port in cell.ports if port.name == name)
        assert (box.x0, box.x1) == (lines[name].x0, lines[name].x1)
        assert box.y1 == cell.boundary.y1


def test_bitline_tracks_stay_free_of_metal_2():
    cell = sl_driver.build()
    lines = {port.name: port.box for port in nand_pair.build().ports if port.layer == "m2"}
    for name in ("BLV", "BLVB", "BLM", "BLMB"):
        line = lines[name]
        for layer, box in cell.shapes:
            if layer in ("m2", "via1", "via2"):
                assert box.x1 + 140 <= line.x0 or box.x0 >= line.x1 + 140, (name, layer, box)
