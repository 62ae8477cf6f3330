from pathlib import Path

from pipit_tcam.cells import nand_pair, wl_driver
from pipit_tcam.schematic import symbol_pins

ROOT = Path(__file__).resolve().parents[1]


def test_ports_follow_the_symbol():
    names = list(dict.fromkeys(port.name for port in wl_driver.build().ports))
    assert names == list(symbol_pins(ROOT / "xschem" / f"{wl_driver.NAME}.sym"))


def test_driver_is_as_high_as_the_pair_row():
    assert wl_driver.build().boundary.height == nand_pair.Floorplan().height


def test_word_lines_reach_the_right_edge_at_the_pair_heights():
    cell = wl_driver.build()
    pair = {port.name: port.box for port in nand_pair.build().ports}
    for name in ("WL0", "WL1"):
        box = next(port.box for port in cell.ports if port.name == name)
        assert port_layer(cell, name) == "m3"
        assert (box.y0, box.y1) == (pair[name].y0, pair[name].y1)
        assert box.x1 == cell.boundary.x1


def test_shared_inputs_run_the_full_height():
    cell = wl_driver.build()
    for name in ("COL0", "COL1", "PHASE"):
        box = next(port.box for port in cell.ports if port.name == name)
        assert (box.y0, box.y1) == (0, cell.boundary.height)


def port_layer(cell, name):
    return next(port.layer for port in cell.ports if port.name == name)
