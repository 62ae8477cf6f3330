import re
from pathlib import Path

import pytest

from pipit_tcam.cells import arrays, nand_pair, nor_cell
from pipit_tcam.layout import magic
from pipit_tcam.layout.geometry import Box, Cell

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


def test_chain_edges_coincide_when_abutted():
    # the R column drawn on the right edge must be the next pair's L column exactly
    plan = nand_pair.Floorplan()
    pair = nand_pair.build(plan)

    def column(x_centre):
        shapes = [(layer, box.moved(-x_centre, 0)) for layer, box in pair.shapes
                  if layer in ("ndiff", "ndc") and box.x0 < x_centre < box.x1
                  and box.x1 - box.x0 <= 2 * nand_pair.STRIP_END]
        return sorted(shapes, key=lambda shape: (shape[0], shape[1].y0, shape[1].x0))

    left = [shape for shape in column(0) if shape[0] == "ndc"]
    right = [shape for shape in column(plan.width) if shape[0] == "ndc"]
    assert left and left == right


def test_every_layer_has_a_magic_name():
    pair = nand_pair.build()
    assert {layer for layer, _ in pair.shapes} <= set(magic.LAYER_NAMES)


def test_magic_error_is_not_a_pass(tmp_path):
    script = tmp_path / "bad.tcl"
    script.write_text("load bad -silent\nbox 0um 0um 1um 1um\npaint polycontact\nquit -noprompt\n")
    with pytest.raises(RuntimeError, match="Unrecognized"):
        magic.run_magic(str(script), str(tmp_path / "bad.log"))
