import re
from pathlib import Path

import pytest

from pipit_tcam.cells import nand_pair, repeater, starter
from pipit_tcam.schematic import symbol_pins
from pipit_tcam.sheets import repeater as repeater_sheet

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("module", [starter, repeater], ids=["starter", "repeater"])
def test_ports_follow_the_symbol(module):
    names = list(dict.fromkeys(port.name for port in module.build().ports))
    assert names == list(symbol_pins(ROOT / "xschem" / f"{module.NAME}.sym"))
    assert names == module.PORTS


def test_pull_up_width_is_the_schematic_width():
    sheet = repeater_sheet.draw()
    widths = [re.search(r"^W=(\S+)$", item, re.MULTILINE).group(1) for item in sheet.objects
              if re.search(r"\{name=MPU0\n", item)]
    assert len(widths) == 1
    assert round(float(widths[0]) * 1000) == repeater.PULL_UP


@pytest.mark.parametrize("pull_up", [420, 840, 1260])
def test_pull_up_fingers_stay_at_or_above_the_minimum_width(monkeypatch, pull_up):
    monkeypatch.setattr(repeater, "PULL_UP", pull_up)
    x = repeater.columns()
    assert x["finger"] * x["fingers"] == pull_up
    assert x["finger"] >= repeater.PRECHARGE
    assert repeater.build().boundary.width == x["width"]


def chain_contacts(cell, x_centre):
    return sorted((box.y0, box.y1) for layer, box in cell.shapes
                  if layer == "ndc" and box.x0 < x_centre < box.x1)


@pytest.mark.parametrize("module", [starter, repeater], ids=["starter", "repeater"])
def test_right_edge_is_the_pair_chain_column(module):
    pair = nand_pair.build()
    cell = module.build()
    assert chain_contacts(cell, cell.boundary.width) == chain_contacts(pair, 0)


def test_repeater_input_meets_the_pair_pad():
    plan = nand_pair.Floorplan()
    pair = nand_pair.build(plan)

    def pads(cell, x_centre):
        return [box for layer, box in cell.shapes if layer == "m1" and box.x0 < x_centre < box.x1
                and box.y0 <= plan.r_track <= box.y1 and box.height < plan.rail]

    width = pair.boundary.width
    right = [box.moved(-width, 0) for box in pads(pair, width)]
    left = pads(repeater.build(plan), 0)
    assert right and left
    assert any(a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1 for a in right for b in left)
