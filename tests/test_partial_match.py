from pathlib import Path

import pytest

from pipit_tcam.cells import nand_pair, partial_match
from pipit_tcam.layout.geometry import Box
from pipit_tcam.schematic import symbol_pins

ROOT = Path(__file__).resolve().parents[1]

PLAN = partial_match.Floorplan()
PAIR = nand_pair.Floorplan()

# a pair's R column, pad and poly reach this far into the cell on its left
CLEARANCE = 300


@pytest.fixture(scope="module")
def cell():
    return partial_match.build(PLAN)


def ports(cell, name):
    return [port for port in cell.ports if port.name == name]


def covered(cell, layer, box):
    return any(shape.x0 <= box.x0 and shape.x1 >= box.x1 and shape.y0 <= box.y0 and shape.y1 >= box.y1
               for kind, shape in cell.shapes if kind == layer)


def test_ports_follow_the_symbol(cell):
    names = list(dict.fromkeys(port.name for port in cell.ports))
    assert names == list(symbol_pins(ROOT / "xschem" / "tcam_partial_match.sym"))
    assert names == partial_match.PORTS


def test_frame(cell):
    assert cell.boundary == Box(0, 0, PLAN.width, PAIR.height)
    assert covered(cell, "nwell", Box(0, 2335, PLAN.width, 5265))
    assert covered(cell, "m3", Box(0, PAIR.pchb_y - 150, PLAN.width, PAIR.pchb_y + 150))


@pytest.mark.parametrize("name, centre", [("ML0B", PAIR.r_track), ("ML1B", PAIR.height - PAIR.r_track),
                                          ("P0", 2600), ("P1", PAIR.height - 2600)])
def test_right_edge_strips(cell, name, centre):
    (port,) = ports(cell, name)
    box = port.box
    assert port.layer == "m1"
    assert (box.y0, box.y1) == (centre - 115, centre + 115)
    assert box.x1 == PLAN.width
    assert covered(cell, "m1", box)


@pytest.mark.parametrize("name, column", [("ML0A", 0), ("ML1A", 1)])
def test_chain_end_meets_the_pair_pad(cell, name, column):
    (port,) = ports(cell, name)
    centre = PAIR.r_track if column == 0 else PAIR.height - PAIR.r_track
    assert port.layer == "m1"
    assert port.box.x0 == 0
    assert (port.box.y0 + port.box.y1) // 2 == centre
    # the half of the pair's R pad that pokes into this cell lands on the strip
    pair_pad = [p.box for p in nand_pair.build(PAIR).ports if p.name == f"ML{column}R"][0]
    inside = pair_pad.moved(-PAIR.width, 0)
    assert covered(cell, "m1", Box(0, inside.y0, inside.x1, inside.y1))


def test_left_edge_holds_only_rails_tracks_and_pads(cell):
    rails = {y for y in (0, PAIR.half_height, PAIR.height)}
    pads = [port.box for name in ("ML0A", "ML1A") for port in ports(cell, name)]
    for layer, box in cell.shapes:
        if box.x0 >= CLEARANCE:
            continue
        assert layer in ("m1", "m3", "nwell"), (layer, box)
        if layer == "m1":
            rail = (box.y0 + box.y1) // 2 in rails and box.height == PAIR.rail
            pad = any(box.y0 == p.y0 and box.y1 == p.y1 for p in pads)
            assert rail or pad, box
        if layer == "m3":
            assert (box.y0, box.y1) == (PAIR.pchb_y - 150, PAIR.pchb_y + 150), box


def test_metal3_only_on_the_precharge_track(cell):
    for layer, box in cell.shapes:
        if layer == "m3":
            assert box.y0 >= PAIR.pchb_y - 165 and box.y1 <= PAIR.pchb_y + 165, box
