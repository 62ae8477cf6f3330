from pathlib import Path

import pytest

from pipit_tcam.sheets import drawings

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", sorted(drawings()))
def test_committed_schematic_is_the_drawing(cell, tmp_path):
    module = drawings()[cell]
    module.draw().write(tmp_path)
    suffixes = [".sch"]
    if hasattr(module, "symbol"):
        module.symbol(tmp_path)
        suffixes.append(".sym")
    for suffix in suffixes:
        committed = ROOT / "xschem" / f"{cell}{suffix}"
        assert committed.read_text() == (tmp_path / f"{cell}{suffix}").read_text(), \
            f"xschem/{cell}{suffix} is stale: run python3 -m pipit_tcam.sheets {cell}"
