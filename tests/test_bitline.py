from pathlib import Path

import pytest

from pipit_tcam.cells import bitline, nand_pair, nor_cell
from pipit_tcam.layout.geometry import Box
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


@pytest.mark.parametrize("name", [bitline.NAND, bitline.NOR])
def test_array_ports_follow_the_symbol(name):
    cell = bitline.build_array(name)
    names = list(dict.fromkeys(port.name for port in cell.ports))
    assert names == list(symbol_pins(ROOT / "xschem" / f"{bitline.array_name(name)}.sym"))


@pytest.mark.parametrize("name", [bitline.NAND, bitline.NOR])
def test_array_abuts_two_cells_unmirrored(name):
    unit, cell = bitline.build(name), bitline.build_array(name)
    width = unit.boundary.width
    assert cell.boundary == Box(0, 0, 2 * width, unit.boundary.height)
    assert [(item.x, item.y, item.flip_x, item.flip_y) for item in cell.instances] == \
        [(0, 0, False, False), (width, 0, False, False)]
    own = {port.name: port.box for port in unit.ports}
    ports = {port.name: port.box for port in cell.ports}
    for net in bitline.KINDS[name].bitlines:
        for bit in range(2):
            assert ports[f"{net}_B{bit}"] == own[net].moved(bit * width, 0)


# the replica bitline cell reads these heights from the ports, so a change here moves its strips too
STRIPS = {bitline.NAND: {"WE": (1805, 2135), "BLPB": (3345, 3675), "SAE": (12875, 13205)},
          bitline.NOR: {"WE": (2165, 2495), "BLPB": (3705, 4035), "SAE": (12850, 13180)}}


def strips(cell):
    return {port.name: port.box for port in cell.ports if port.layer == "m3"}


def test_strips_run_the_full_width_at_fixed_heights(built):
    name, cell, _ = built
    found = strips(cell)
    assert set(found) == set(bitline.SHARED)
    for net, (low, high) in STRIPS[name].items():
        assert (found[net].x0, found[net].x1) == (0, cell.boundary.width)
        assert (found[net].y0, found[net].y1) == (low, high)


@pytest.mark.parametrize("name", [bitline.NAND, bitline.NOR])
def test_array_strips_are_the_cell_strips_across_both_bits(name):
    unit, cell = bitline.build(name), bitline.build_array(name)
    own, joined = strips(unit), strips(cell)
    assert set(joined) == set(bitline.SHARED)
    for net, box in own.items():
        assert joined[net] == Box(0, box.y0, cell.boundary.width, box.y1)
