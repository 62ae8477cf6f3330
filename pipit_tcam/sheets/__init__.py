"""Schematics of the primitives, drawn into xschem/ by ``python3 -m pipit_tcam.sheets``."""

import functools
import importlib
from types import SimpleNamespace

from ..cells.logic_names import ARRAYED, DRIVERS, array_name
from ..cells.wl_driver import NAMES as WL_DRIVERS

# cell name: module that draws it, or (module, keyword arguments of its draw and symbol);
# a module has draw() returning a Sheet and, where the symbol is drawn too, symbol(folder)
MODULES = {
    "tcam_nand_pair": "nand_pair",
    "tcam_nand_pair_2x2": "nand_pair_2x2",
    "tcam_nor_cell": "nor_cell",
    "tcam_nor_replica": ("nor_replica", {"stored": "VDD"}),
    "tcam_nor_replica_idle": ("nor_replica", {"stored": "VSS"}),
    "tcam_precharge": "precharge",
    "tcam_precharge_replica": ("precharge", {"load": True}),
    "tcam_nor_sense": "nor_sense",
    "tcam_starter": "starter",
    "tcam_repeater": "repeater",
    "tcam_partial_match": "partial_match",
    "tcam_main_match": "main_match",
    "tcam_nand_row6": ("row", {"block": 6}),
    "tcam_nand_row8": ("row", {"block": 8}),
    "tcam_nand_replica": "nand_replica",
    "tcam_nand_replica_row6": ("row", {"block": 6, "replica": True}),
    "tcam_nand_replica_row8": ("row", {"block": 8, "replica": True}),
    "tcam_logic_inv": "logic_inv",
    "tcam_logic_nand2": "logic_nand2",
    "tcam_logic_nor2": "logic_nor2",
    "tcam_logic_latch": "logic_latch",
    "tcam_logic_dff": "logic_dff",
    "tcam_logic_delay": "logic_delay",
    "tcam_logic_pulse": "logic_pulse",
    "tcam_strobe": "strobe",
    "tcam_bank_enable": "bank_enable",
    "tcam_sl_driver": "sl_driver",
    "tcam_sl_column": "sl_column",
    "tcam_bitline_nand": ("bitline", {"name": "tcam_bitline_nand"}),
    "tcam_bitline_nor": ("bitline", {"name": "tcam_bitline_nor"}),
    "tcam_bitline_nand_x2": ("bitline_array", {"name": "tcam_bitline_nand"}),
    "tcam_bitline_nor_x2": ("bitline_array", {"name": "tcam_bitline_nor"}),
    "tcam_row_decoder": "row_decoder",
    "tcam_wl_driver_x4": "wl_driver_x4",
    "tcam_bitline_replica_nand": ("bitline_replica", {"name": "tcam_bitline_replica_nand"}),
    "tcam_bitline_replica_nor": ("bitline_replica", {"name": "tcam_bitline_replica_nor"}),
    "tcam_bitline_nand_rx": ("bitline_rx", {"name": "tcam_bitline_nand"}),
    "tcam_bitline_nor_rx": ("bitline_rx", {"name": "tcam_bitline_nor"}),
    "tcam_nand_column": ("column", {"name": "tcam_nand_column"}),
    "tcam_nor_column": ("column", {"name": "tcam_nor_column"}),
}
MODULES.update({name: ("wl_driver", {"name": name}) for name in WL_DRIVERS})
MODULES.update({array_name(cell): ("logic_array", {"cell": cell}) for cell in {**ARRAYED, **DRIVERS}})


def drawings():
    found = {}
    for cell, entry in MODULES.items():
        name, options = (entry, {}) if isinstance(entry, str) else entry
        module = importlib.import_module(f"{__name__}.{name}")
        drawing = SimpleNamespace(draw=functools.partial(module.draw, **options))
        if hasattr(module, "symbol"):
            drawing.symbol = functools.partial(module.symbol, **options)
        found[cell] = drawing
    return found
