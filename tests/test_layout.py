import re
from pathlib import Path

import pytest

from pipit_tcam.cells import arrays, chain_edge, nand_pair, nor_cell, repeater, starter
from pipit_tcam.layout import magic
from pipit_tcam.layout.geometry import Box, Cell
from pipit_tcam.sheets import nand_pair as pair_sheet

ROOT = Path(__file__).resolve().parents[1]


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\S+)", path.read_text(), re.MULTILINE)


def test_box_rejects_inverted_and_off_grid():
    with pytest.raises(ValueError):
        Box(10, 0, 0, 10)
    cell = Cell("scratch")
    with pytest.raises(ValueError):
        cell.rect("m1", 0, 0, 142, 140)
    with pytest.raises(ValueError):
        cell.rect("m1", 0, 0, 0, 140)


def test_flip_about_axis():
    assert Box(0, 100, 50, 300).flipped_y(1000) == Box(0, 1700, 50, 1900)


def test_pair_ports_follow_the_symbol():
    pair = nand_pair.build()
    names = list(dict.fromkeys(port.name for port in pair.ports))
    assert names == symbol_pins(ROOT / "xschem" / "tcam_nand_pair.sym")


def test_array_ports_follow_the_symbol():
    array = arrays.nand_pair_array()
    names = list(dict.fromkeys(port.name for port in array.ports))
    assert sorted(names) == sorted(symbol_pins(ROOT / "xschem" / "tcam_nand_pair_2x2.sym"))


def test_nor_ports_follow_the_symbols():
    names = list(dict.fromkeys(port.name for port in nor_cell.build().ports))
    assert names == symbol_pins(ROOT / "xschem" / "tcam_nor_cell.sym")
    names = list(dict.fromkeys(port.name for port in nor_cell.build_array().ports))
    assert names == symbol_pins(ROOT / "xschem" / "tcam_nor_cell_2x2.sym")


def edge_column(cell, x_centre):
    """Contacts of the chain column centred on x_centre, and the column's diffusion."""
    contacts = sorted((box.moved(-x_centre, 0) for layer, box in cell.shapes
                       if layer == "ndc" and box.x0 < x_centre < box.x1), key=lambda box: box.y0)
    diffusion = [box.moved(-x_centre, 0) for layer, box in cell.shapes if layer == "ndiff"
                 and box.x0 <= x_centre - nand_pair.STRIP_END and x_centre + nand_pair.STRIP_END <= box.x1]
    return contacts, diffusion


def test_chain_edges_coincide_when_abutted():
    # the R column drawn on the right edge must be the next pair's L column exactly
    plan = nand_pair.Floorplan()
    pair = nand_pair.build(plan)
    left, _ = edge_column(pair, 0)
    right, _ = edge_column(pair, plan.width)
    assert left and left == right


@pytest.mark.parametrize("module", [starter, repeater], ids=["starter", "repeater"])
def test_periphery_edge_column_is_the_pair_l_column(module):
    plan = nand_pair.Floorplan()
    left, _ = edge_column(nand_pair.build(plan), 0)
    cell = module.build(plan)
    contacts, diffusion = edge_column(cell, cell.boundary.width)
    assert contacts == left
    lower = [(box.y0 + box.y1) // 2 for box in contacts if box.y1 < plan.half_height]
    assert lower == list(plan.chain_contacts)
    assert any(box.y0 <= plan.chain_bottom and plan.chain_top <= box.y1 for box in diffusion)


def test_chain_strip_spans_the_chain_rows():
    plan = nand_pair.Floorplan()
    strips = [box for layer, box in nand_pair.build(plan).shapes if layer == "ndiff"
              and box.x0 == -nand_pair.STRIP_END and box.y1 < plan.half_height]
    assert len(strips) == 1
    assert (strips[0].y0, strips[0].y1) == (plan.chain_bottom, plan.chain_top)
    assert strips[0].height == nand_pair.CHAIN == 1260
    assert plan.r_track == plan.chain_contacts[-1] == plan.chain_top - nand_pair.STRIP_END


def test_chain_strip_is_the_schematic_width():
    sheet = pair_sheet.draw()
    widths = {re.search(r"\{name=(\S+)\n", item).group(1): re.search(r"^W=(\S+)$", item, re.MULTILINE).group(1)
              for item in sheet.objects if re.search(r"\{name=M(MAT|DC)\d\n", item)}
    assert sorted(widths) == ["MDC0", "MDC1", "MMAT0", "MMAT1"]
    assert {round(float(width) * 1000) for width in widths.values()} == {nand_pair.CHAIN}


@pytest.mark.parametrize("module", [starter, repeater], ids=["starter", "repeater"])
def test_pull_down_fingers_stay_at_the_top_of_the_strip(module):
    plan = nand_pair.Floorplan()
    cell = module.build(plan)
    x = chain_edge.pull_down_columns(plan, cell.boundary.width)
    fingers = [box for layer, box in cell.shapes if layer == "ndiff" and box.y1 < plan.half_height
               and box.x0 < x["gate_a"] and x["gate_b"] < box.x1]
    assert [(box.y0, box.y1) for box in fingers] == [(plan.chain_top - chain_edge.FINGER, plan.chain_top)]


def test_every_layer_has_a_magic_name():
    pair = nand_pair.build()
    assert {layer for layer, _ in pair.shapes} <= set(magic.LAYER_NAMES)


def test_magic_error_is_not_a_pass(tmp_path):
    script = tmp_path / "bad.tcl"
    script.write_text("load bad -silent\nbox 0um 0um 1um 1um\npaint polycontact\nquit -noprompt\n")
    with pytest.raises(RuntimeError, match="Unrecognized"):
        magic.run_magic(str(script), str(tmp_path / "bad.log"))
