"""Placement of the key bits in a NAND word row.

A word of 2n bits is split into block A and block B of n cells each.  Key bit k lies in
cell A(k) for k < n and in cell B(k - n) above it, and cell 0 of each block is the one
next to its starter.
"""

BLOCKS = (6, 8)


def cell_of_bit(block, bit):
    if block not in BLOCKS:
        raise ValueError(f"no row with {block} cells in a block")
    if not 0 <= bit < 2 * block:
        raise ValueError(f"bit {bit} is outside a {2 * block}-bit word")
    return ("a", bit) if bit < block else ("b", bit - block)


def bit_of_cell(block, side, index):
    if block not in BLOCKS or side not in ("a", "b") or not 0 <= index < block:
        raise ValueError(f"no cell {side}{index} in a row of {block}-cell blocks")
    return index if side == "a" else block + index


def row_name(block):
    if block not in BLOCKS:
        raise ValueError(f"no row with {block} cells in a block")
    return f"tcam_nand_row{block}"


def replica_row_name(block):
    return row_name(block).replace("nand_row", "nand_replica_row")
