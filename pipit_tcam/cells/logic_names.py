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

# arrayed cells from outside the logic set, and the pins that abutment joins in their
# arrays: along a row a pin that runs the full width, across the shared rail a pin that
# reaches the top edge
DRIVERS = {"tcam_sl_driver": ["KEY", "EN", "SL", "SLB", "VDD", "VSS"]}
JOINED = {"tcam_sl_driver": {"EN": "row", "SL": "column", "SLB": "column"}}

OUTPUTS = {"Y", "Q"}


def array_name(cell):
    return f"{cell}_2x2"


def array_port(name, row, column, joined=None):
    """The array's port for pin `name` of the cell in `row` (0 at the bottom) and
    `column` (0 on the left); the supplies are shared and keep their names, and a pin
    that `joined` says abutment joins is one port for each row or column."""
    if name in SUPPLIES:
        return name
    along = (joined or {}).get(name)
    if along == "row":
        return f"{name}_R{row}"
    if along == "column":
        return f"{name}_C{column}"
    return f"{name}_R{row}C{column}"


def array_ports(cell, rows=2, columns=2):
    """Ports of the array in order: the signal pins of each cell, row by row, then the
    supplies."""
    joined = JOINED.get(cell)
    signals = [name for name in {**ARRAYED, **DRIVERS}[cell] if name not in SUPPLIES]
    ports = [array_port(name, row, column, joined) for row in range(rows) for column in range(columns)
             for name in signals]
    return list(dict.fromkeys(ports)) + list(SUPPLIES)
