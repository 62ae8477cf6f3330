from pathlib import Path

import pytest

from pipit_tcam.cells import row
from pipit_tcam.model.rows import bit_of_cell, cell_of_bit, row_name
from pipit_tcam.schematic import symbol_pins
from pipit_tcam.sheets import row as sheet

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("block", (6, 8))
def test_every_key_bit_has_one_cell(block):
    cells = [cell_of_bit(block, bit) for bit in range(2 * block)]
    assert len(set(cells)) == 2 * block
    assert cells[0] == ("a", 0) and cells[block] == ("b", 0)
    assert all(bit_of_cell(block, *cell) == bit for bit, cell in enumerate(cells))


def test_bits_and_rows_outside_the_word_fail():
    with pytest.raises(ValueError):
        cell_of_bit(6, 12)
    with pytest.raises(ValueError):
        bit_of_cell(8, "c", 0)
    with pytest.raises(ValueError):
        row_name(7)


@pytest.mark.parametrize("block", (6, 8))
def test_floorplan_reads_as_the_architecture(block):
    names = [(name, mirrored) for name, _, mirrored in row.floorplan(block)]
    half = block // 2
    block_a = [("xsa", False)] + [(f"xa{k}", False) for k in range(half)] + [("xra", False)]
    block_a += [(f"xa{k}", False) for k in range(half, block)]
    block_b = [(f"xb{k}", True) for k in reversed(range(half, block))] + [("xrb", True)]
    block_b += [(f"xb{k}", True) for k in reversed(range(half))] + [("xsb", True)]
    assert names == block_a + [("xpm", False), ("xmm", False)] + block_b


@pytest.mark.parametrize("block", (6, 8))
def test_layout_ports_are_the_schematic_ports(block):
    layout = {port.name for port in row.build(block).ports}
    assert layout == set(symbol_pins(ROOT / "xschem" / f"{row_name(block)}.sym"))
    assert sheet.ports(block)[:2] == ["VDD", "VSS"]


@pytest.mark.parametrize("block", (6, 8))
def test_schematic_chain_names_follow_the_bench(block):
    from pipit_tcam.sim.row_check import chain_nodes
    for column in (0, 1):
        for side in "ab":
            assert [net.lower() for net in sheet.chain(block, column, side)] == chain_nodes(block, column)[side]
