"""Port names of the logic cells, of the cells composed from them and of their 2x2
arrays, shared by the schematics and the layouts so that both label the array in the
same way."""

SUPPLIES = ("VDD", "VSS")

PORTS = {
    "tcam_logic_inv": ["A", "Y", "VDD", "VSS"],
    "tcam_logic_nand2": ["A", "B", "Y", "VDD", "VSS"],
    "tcam_logic_nor2": ["A", "B", "Y", "VDD", "VSS"],
    "tcam_logic_latch": ["D", "G", "CLR", "Q", "VDD", "VSS"],
    "tcam_logic_dff": ["D", "CK", "R", "Q", "VDD", "VSS"],
    "tcam_logic_delay": ["A", "Y", "VDD", "VSS"],
    "tcam_logic_pulse": ["A", "Y", "VDD", "VSS"],
}

COMPOSED = {
    "tcam_strobe": ["REP", "STB", "VDD", "VSS"],
    "tcam_bank_enable": ["ML0", "ML1", "STB1", "CLK", "BEN0", "BEN1", "BEN2", "VDD", "VSS"],
}

# every cell with a 2x2 array
ARRAYED = {**PORTS, **COMPOSED}

OUTPUTS = {"Y", "Q"}


def array_name(cell):
    return f"{cell}_2x2"


def array_port(name, row, column):
    """The array's port for pin `name` of the cell in `row` (0 at the bottom) and
    `column` (0 on the left); the supplies are shared and keep their names."""
    if name in SUPPLIES:
        return name
    return f"{name}_R{row}C{column}"


def array_ports(cell, rows=2, columns=2):
    """Ports of the array in order: the signal pins of each cell, row by row, then the
    supplies."""
    signals = [name for name in ARRAYED[cell] if name not in SUPPLIES]
    return [array_port(name, row, column) for row in range(rows) for column in range(columns)
            for name in signals] + list(SUPPLIES)
