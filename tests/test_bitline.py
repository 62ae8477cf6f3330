from pathlib import Path

import pytest

from pipit_tcam.cells import bitline, nand_pair, nor_cell
from pipit_tcam.schematic import symbol_pins

ROOT = Path(__file__).resolve().parents[1]
BANK = {bitline.NAND: nand_pair.build, bitline.NOR: nor_cell.build}


@pytest.fixture(scope="module", params=[bitline.NAND, bitline.NOR])
def built(request):
    name = request.param
    return name, bitline.build(name), BANK[name]()


def lines(cell):
    return {port.name: port.box for port in cell.ports if port.layer == "m2"}


def test_ports_follow_the_symbol(built):
    name, cell, _ = built
    names = list(dict.fromkeys(port.name for port in cell.ports))
    assert names == list(symbol_pins(ROOT / "xschem" / f"{name}.sym"))


def test_cell_is_as_wide_as_the_bank_cell_with_vss_below(built):
    _, cell, bank = built
    assert cell.boundary.width == bank.boundary.width
    vss = [port.box for port in cell.ports if port.name == "VSS"]
    assert any(box.y0 < 0 < box.y1 and box.x0 == 0 and box.x1 == cell.boundary.width for box in vss)


def test_bitlines_reach_the_bottom_edge_at_the_bank_lines(built):
    name, cell, bank = built
    own, theirs = lines(cell), lines(bank)
    for net in bitline.KINDS[name].bitlines:
        assert (own[net].x0, own[net].x1, own[net].y0) == (theirs[net].x0, theirs[net].x1, 0)


def test_search_line_tracks_stay_free_of_metal_2(built):
    _, cell, bank = built
    theirs = lines(bank)
    for net in ("SL", "SLB"):
        line = theirs[net]
        for layer, box in cell.shapes:
            if layer in ("m2", "via1", "via2"):
                assert box.x1 + 140 <= line.x0 or box.x0 >= line.x1 + 140, (net, layer, box)
