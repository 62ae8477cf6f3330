from pathlib import Path

from ..cells.nand_replica import NAME
from . import nand_pair

SYMBOLS = Path(__file__).resolve().parents[2] / "xschem"


def draw():
    return nand_pair.draw(NAME, tied=True, generator="pipit_tcam/sheets/nand_replica.py")


def symbol(folder):
    text = (SYMBOLS / f"{nand_pair.NAME}.sym").read_text()
    path = Path(folder) / f"{NAME}.sym"
    path.write_text(text.replace(f"T {{{nand_pair.NAME}}}", f"T {{{NAME}}}"))
    return path
