import re
from pathlib import Path

import pytest

from pipit_tcam.cells import main_match, nand_pair
from pipit_tcam.layout.geometry import Box

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cell():
    return main_match.build()


def boxes(cell, name):
    return [port.box for port in cell.ports if port.name == name]


def drawn(cell, layer, box):
    """The box lies inside the union of the cell's own shapes on the layer, checked
    along its centre line."""
    pieces = sorted((shape.x0, shape.x1) for kind, shape in cell.shapes if kind == layer
                    and shape.y0 <= box.y0 and shape.y1 >= box.y1)
    reach = box.x0
    for x0, x1 in pieces:
        if x0 <= reach:
            reach = max(reach, x1)
    return reach >= box.x1


def test_ports_follow_the_symbol(cell):
    names = list(dict.fromkeys(port.name for port in cell.ports))
    symbol = re.findall(r"^B 5 .*\{name=(\S+)", (ROOT / "xschem" / "tcam_main_match.sym").read_text(), re.MULTILINE)
    assert names == symbol == main_match.PORTS


def test_frame(cell):
    plan = nand_pair.Floorplan()
    assert cell.boundary == Box(0, 0, cell.boundary.x1, plan.height)
    assert cell.boundary.x1 % 5 == 0


def test_chain_ends_pass_through_on_metal_1(cell):
    plan = nand_pair.Floorplan()
    width = cell.boundary.x1
    for name, y in (("ML0B", plan.r_track), ("ML1B", plan.height - plan.r_track)):
        (box,) = boxes(cell, name)
        assert box == Box(0, y - 115, width, y + 115)
        assert drawn(cell, "m1", box)
        assert all(port.layer == "m1" for port in cell.ports if port.name == name)


def test_pair_pad_lands_on_the_chain_strip(cell):
    # the mirrored pair's R pad reaches into this cell on the same metal 1 row
    plan = nand_pair.Floorplan()
    pair = nand_pair.build(plan)
    (pad,) = [port.box for port in pair.ports if port.name == "ML0R"]
    (strip,) = boxes(cell, "ML0B")
    assert (pad.y0, pad.y1) == (strip.y0, strip.y1)


def test_partial_matches_enter_at_the_left_edge(cell):
    plan = nand_pair.Floorplan()
    for name, y in (("P0", main_match.P_Y), ("P1", plan.height - main_match.P_Y)):
        (box,) = boxes(cell, name)
        assert box.x0 == 0 and (box.y0, box.y1) == (y - 115, y + 115)
        assert drawn(cell, "m1", box)
    assert main_match.P_Y == 2600


def test_match_outputs_leave_at_the_right_edge_on_metal_3(cell):
    plan = nand_pair.Floorplan()
    width = cell.boundary.x1
    for name, y in (("MLOUT0", 1900), ("MLOUT1", plan.height - 1900)):
        (box,) = boxes(cell, name)
        assert box.x1 == width and (box.y0, box.y1) == (y - 150, y + 150)
        assert drawn(cell, "m3", box)


def test_metal_3_stays_in_the_output_bands(cell):
    plan = nand_pair.Floorplan()
    bands = [(y - 150 - 15, y + 150 + 15) for y in (1900, plan.height - 1900)]
    keep_out = [(plan.wl_y - 450, plan.wl_y + 450), (plan.height - plan.wl_y - 450, plan.height - plan.wl_y + 450),
                (plan.pchb_y - 450, plan.pchb_y + 450)]
    for layer, box in cell.shapes:
        if layer not in ("m3", "via2"):
            continue
        assert any(low <= box.y0 and box.y1 <= high for low, high in bands), box
        assert not any(box.y1 > low and box.y0 < high for low, high in keep_out), box


def test_right_edge_holds_only_the_interface(cell):
    # the mirrored pair draws into the last 145 nm, so only rails, the n-well, the
    # chain strips and the output bands may come within 300 nm of the edge
    plan = nand_pair.Floorplan()
    width = cell.boundary.x1
    rails = [(y - plan.rail // 2, y + plan.rail // 2) for y in (0, plan.half_height, plan.height)]
    strips = [(y - 115, y + 115) for y in (plan.r_track, plan.height - plan.r_track)]
    for layer, box in cell.shapes:
        if box.x1 <= width - 300:
            continue
        rows = {"m1": rails + strips, "m3": [(1750, 2050), (plan.height - 2050, plan.height - 1750)],
                "nwell": [(0, plan.height)]}.get(layer, [])
        assert any(low <= box.y0 and box.y1 <= high for low, high in rows), (layer, box)


def test_every_layer_has_a_magic_name(cell):
    from pipit_tcam.layout import magic
    assert {layer for layer, _ in cell.shapes} <= set(magic.LAYER_NAMES)


def test_rail_vias_meet_when_rows_stack(cell):
    # a row's top VSS rail is the next row's bottom one, and both halves reach the VDD
    # rail, so their rail vias either coincide or keep the via spacing
    plan = nand_pair.Floorplan()
    spacing = 170 + 190

    def centres(y):
        return {(box.x0 + box.x1) // 2 for layer, box in cell.shapes
                if layer == "mcon" and box.y0 < y < box.y1}

    for group in (centres(0) | centres(plan.height), centres(plan.half_height)):
        for a in group:
            for b in group:
                assert a == b or abs(a - b) >= spacing, (a, b)
