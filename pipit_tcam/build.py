import argparse
import os
import sys
from functools import partial

from .cells import (arrays, bitline, bitline_replica, column, composed, logic, main_match, nand_pair, nand_replica,
                    nor_cell, nor_sense, partial_match, precharge, repeater, row, row_decoder, sl_driver, starter,
                    wl_driver)
from .layout import magic
from .layout.geometry import Cell


def write_cell(top: Cell, build_dir):
    mag_dir = os.path.abspath(os.path.join(build_dir, "mag"))
    gds_dir = os.path.abspath(os.path.join(build_dir, "gds"))
    tcl_dir = os.path.abspath(os.path.join(build_dir, "tcl"))
    for folder in (mag_dir, gds_dir, tcl_dir):
        os.makedirs(folder, exist_ok=True)
    # magic's load would read a stale view and paint over it
    for cell in top.subcells() + [top]:
        stale = os.path.join(mag_dir, f"{cell.name}.mag")
        if os.path.exists(stale):
            os.remove(stale)
    script = os.path.join(tcl_dir, f"{top.name}.tcl")
    with open(script, "w") as handle:
        handle.write(magic.library_script(top, mag_dir, os.path.join(gds_dir, f"{top.name}.gds")))
    magic.run_magic(script, os.path.join(tcl_dir, f"{top.name}.log"))
    for cell in top.subcells() + [top]:
        if not os.path.isfile(os.path.join(mag_dir, f"{cell.name}.mag")):
            raise RuntimeError(f"magic wrote no {cell.name}.mag")
    return script


CELLS = {
    "tcam_nand_pair": nand_pair.build,
    "tcam_nand_pair_2x2": arrays.nand_pair_array,
    "tcam_nor_cell": nor_cell.build,
    "tcam_nor_cell_2x2": nor_cell.build_array,
    "tcam_nor_replica": nor_cell.build_replica,
    "tcam_nor_replica_idle": nor_cell.build_replica_idle,
    "tcam_precharge": precharge.build,
    "tcam_precharge_replica": lambda: precharge.build(load=True),
    "tcam_nor_sense": nor_sense.build,
    "tcam_starter": starter.build,
    "tcam_repeater": repeater.build,
    "tcam_partial_match": partial_match.build,
    "tcam_main_match": main_match.build,
    "tcam_nand_row6": lambda: row.build(6),
    "tcam_nand_row8": lambda: row.build(8),
    "tcam_sl_driver": sl_driver.build,
    "tcam_sl_driver_2x2": sl_driver.build_array,
    "tcam_sl_column": sl_driver.build_column,
    "tcam_nand_replica": nand_replica.build,
    "tcam_nand_replica_row6": lambda: row.build(6, replica=True),
    "tcam_nand_replica_row8": lambda: row.build(8, replica=True),
    "tcam_bitline_nand": bitline.build_nand,
    "tcam_bitline_nor": bitline.build_nor,
    "tcam_bitline_nand_x2": bitline.build_nand_array,
    "tcam_bitline_nor_x2": bitline.build_nor_array,
    "tcam_row_decoder": row_decoder.build,
    "tcam_wl_driver_x4": row_decoder.build_column,
    "tcam_bitline_replica_nand": bitline_replica.build_nand,
    "tcam_bitline_replica_nor": bitline_replica.build_nor,
    "tcam_bitline_nand_rx": partial(bitline_replica.build_abutted, bitline_replica.NAND),
    "tcam_bitline_nor_rx": partial(bitline_replica.build_abutted, bitline_replica.NOR),
    "tcam_nand_column": column.build_nand,
    "tcam_nor_column": column.build_nor,
}
CELLS.update({name: partial(wl_driver.build, name) for name in wl_driver.NAMES})
CELLS.update({name: partial(logic.build, name) for name in logic.NAMES})
CELLS.update({f"{name}_2x2": partial(logic.build_array, name) for name in logic.NAMES})
CELLS.update({name: partial(composed.build, name) for name in composed.NAMES})
CELLS.update({f"{name}_2x2": partial(composed.build_array, name) for name in composed.NAMES})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pipit_tcam.build")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}")
        cell = CELLS[name]()
        write_cell(cell, args.build)
        print(f"{name}: {cell.area_um2():.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
