from pathlib import Path

import pytest

from pipit_tcam.cells import bitline, bitline_replica
from pipit_tcam.schematic import symbol_pins

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module", params=[bitline_replica.NAND, bitline_replica.NOR])
def built(request):
    name = request.param
    bank = bitline_replica.BANKS[name]
    return name, bitline_replica.build(name), bitline.build(bank.bitline), bank


def test_ports_follow_the_symbol(built):
    name, cell, _, _ = built
    names = list(dict.fromkeys(port.name for port in cell.ports))
    assert names == list(symbol_pins(ROOT / "xschem" / f"{name}.sym"))


def test_top_part_is_the_bitline_cell_height(built):
    _, cell, reference, bank = built
    base = bank.rows * bank.halves * bitline_replica.HALF
    assert cell.boundary.height == base + reference.boundary.height


def test_strips_and_rails_meet_the_bitline_cell(built):
    _, cell, reference, bank = built
    base = bank.rows * bank.halves * bitline_replica.HALF
    own = {(port.name, port.layer, port.box.y0, port.box.y1) for port in cell.ports if port.box.x0 == 0}
    for port in reference.ports:
        if port.layer in ("m1", "m3"):
            assert (port.name, port.layer, port.box.y0 + base, port.box.y1 + base) in own, port.name


def test_read_enable_is_on_the_top_edge(built):
    _, cell, _, _ = built
    read = [port for port in cell.ports if port.name == "RD"]
    assert read and all(port.layer == "m2" and port.box.y1 == cell.boundary.y1 for port in read)


def test_diffusion_and_li_clear_the_left_edge(built):
    _, cell, _, _ = built
    for layer, box in cell.shapes:
        if layer in ("ndiff", "pdiff", "ptap", "ntap", "li", "ndc", "pdc", "psc", "nsc", "pc", "poly"):
            assert box.x0 >= bitline_replica.LEFT, (layer, box)
