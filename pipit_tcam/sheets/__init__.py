"""Schematics of the primitives, drawn into xschem/ by ``python3 -m pipit_tcam.sheets``."""

import importlib

# cell name: module that draws it, with draw() returning a Sheet and, where the symbol
# is drawn too, symbol(folder)
MODULES = {"tcam_main_match": "main_match"}


def drawings():
    return {cell: importlib.import_module(f"{__name__}.{module}") for cell, module in MODULES.items()}
