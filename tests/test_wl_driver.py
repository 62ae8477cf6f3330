from itertools import product
from pathlib import Path

import pytest

from pipit_tcam.cells import nand_pair, nor_cell, row_decoder, wl_driver
from pipit_tcam.schematic import symbol_pins

ROOT = Path(__file__).resolve().parents[1]
ROW_VARIANTS = [f"{wl_driver.NAME}_r{row}" for row in range(wl_driver.ROWS)]


def port_box(cell, name):
    return next(port.box for port in cell.ports if port.name == name)


def port_layer(cell, name):
    return next(port.layer for port in cell.ports if port.name == name)


def symbol_names(name):
    return list(symbol_pins(ROOT / "xschem" / f"{name}.sym"))


@pytest.mark.parametrize("name", wl_driver.NAMES)
def test_ports_follow_the_symbol(name):
    names = list(dict.fromkeys(port.name for port in wl_driver.build(name).ports))
    assert names == symbol_names(name)


@pytest.mark.parametrize("name", wl_driver.NAMES)
def test_driver_is_as_high_as_the_pair_row(name):
    assert wl_driver.build(name).boundary.height == nand_pair.Floorplan().height


@pytest.mark.parametrize("name", [wl_driver.NAME] + ROW_VARIANTS)
def test_word_lines_reach_the_right_edge_at_the_pair_heights(name):
    cell = wl_driver.build(name)
    pair = {port.name: port.box for port in nand_pair.build().ports}
    for word in ("WL0", "WL1"):
        box = port_box(cell, word)
        assert port_layer(cell, word) == "m3"
        assert (box.y0, box.y1) == (pair[word].y0, pair[word].y1)
        assert box.x1 == cell.boundary.x1


def test_nor_word_lines_sit_at_the_mirrored_cell_heights():
    cell = wl_driver.build(f"{wl_driver.NAME}_nor")
    word = port_box(nor_cell.build(), "WL")
    height = cell.boundary.height
    assert (port_box(cell, "WL0").y0, port_box(cell, "WL0").y1) == (word.y0, word.y1)
    assert (port_box(cell, "WL1").y0, port_box(cell, "WL1").y1) == (height - word.y1, height - word.y0)
    assert port_box(cell, "WL1").x1 == cell.boundary.x1


@pytest.mark.parametrize("name", wl_driver.NAMES)
def test_shared_inputs_run_the_full_height(name):
    cell = wl_driver.build(name)
    shared = [port for port in wl_driver.variant(name).inputs if port != "ROW"]
    for port in shared:
        box = port_box(cell, port)
        assert (box.y0, box.y1) == (0, cell.boundary.height)


def row_line_vias(cell, design):
    """The via 1 cuts on each ROW line, by line name."""
    found = {}
    for layer, box in cell.flatten():
        if layer != "via1":
            continue
        for row in range(wl_driver.ROWS):
            x = wl_driver.line_x(design, f"ROW{row}")
            if box.x0 < x < box.x1:
                found.setdefault(row, []).append(box)
    return found


@pytest.mark.parametrize("row", range(wl_driver.ROWS))
def test_row_gates_join_only_their_own_track(row):
    name = ROW_VARIANTS[row]
    vias = row_line_vias(wl_driver.build(name), wl_driver.variant(name))
    assert list(vias) == [row]
    assert len(vias[row]) == 2


def test_each_row_line_reaches_only_its_own_driver_in_the_column():
    column = row_decoder.build_column()
    bottom = row_decoder.build().boundary.height
    vias = row_line_vias(column, row_decoder.COLUMN)
    assert sorted(vias) == list(range(wl_driver.ROWS))
    for row, boxes in vias.items():
        low, high = bottom + row * wl_driver.HEIGHT, bottom + (row + 1) * wl_driver.HEIGHT
        assert all(low < box.y0 and box.y1 < high for box in boxes)


def test_decoder_lines_leave_the_top_edge_under_the_driver_lines():
    decoder = row_decoder.build()
    for line in row_decoder.LINES:
        box = port_box(decoder, line)
        assert port_layer(decoder, line) == "m2"
        assert box.y1 == decoder.boundary.y1
        assert (box.x0 + box.x1) // 2 == wl_driver.line_x(row_decoder.COLUMN, line)
    assert port_box(decoder, "VSS").y1 > decoder.boundary.y1


@pytest.mark.parametrize("name, build", [(row_decoder.NAME, row_decoder.build),
                                         (row_decoder.COLUMN_NAME, row_decoder.build_column)])
def test_decoder_ports_follow_the_symbol(name, build):
    assert list(dict.fromkeys(port.name for port in build().ports)) == symbol_names(name)


GATES = {"tcam_logic_inv": lambda a: not a, "tcam_logic_nand2": lambda a, b: not (a and b),
         "tcam_logic_nor2": lambda a, b: not (a or b)}


@pytest.mark.parametrize("a0, a1, a2, select", list(product((0, 1), repeat=4)))
def test_decoder_gates_select_one_row_and_column(a0, a1, a2, select):
    levels = {"A0": a0, "A1": a1, "A2": a2, "SEL": select}
    waiting = list(row_decoder.PLACEMENTS)
    while waiting:
        ready = [item for item in waiting if all(net in levels for pin, net in item.nets.items() if pin != "Y")]
        assert ready, "the decoder's gates form a loop"
        for item in ready:
            inputs = [levels[item.nets[pin]] for pin in ("A", "B") if pin in item.nets]
            levels[item.nets["Y"]] = int(GATES[item.cell](*inputs))
            waiting.remove(item)
    for row in range(wl_driver.ROWS):
        assert levels[f"ROW{row}"] == int(select and 2 * a1 + a0 == row)
    assert (levels["COL0"], levels["COL1"]) == (1 - a2, a2)
