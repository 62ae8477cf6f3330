# pipit-tcam

pipit-tcam is a library of ternary CAM layout primitives for the SKY130 1.8 V devices
(sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8), and one hybrid NOR/NAND TCAM block
built from them. Each primitive has an xschem symbol and schematic and a Python generator
that writes Magic Tcl, so that later chips can tile the cells instead of redrawing them.

The block follows "A 0.7-fJ/Bit/Search 2.2-ns Search Time Hybrid-Type TCAM Architecture"
(Sections II and III). Its NOR main bank and the match-line estimates follow "A Power
Efficient Improved NOR-Type TCAM Design using OR-Type Match-Line Segment" (Sections II-B
and III).

## Status

| part | state |
|---|---|
| tcam_nand_pair, tcam_nand_pair_2x2 | drawn; DRC, LVS, extraction, read SNM and chain check in CI |
| tcam_nor_cell, tcam_nor_cell_2x2 | drawn; DRC, LVS, extraction, read SNM and match-line check in CI |
| tcam_starter, tcam_repeater, tcam_partial_match, tcam_main_match | drawn; DRC, LVS and extraction alone and in the rows; repeater delay bench in CI |
| tcam_nand_row6, tcam_nand_row8 | one row of a sub-bank and of the extra bank; DRC, LVS, extraction and the search bench in CI |
| tcam_logic_inv, _nand2, _nor2, _latch, _dff, _delay, _pulse and their 2x2 arrays | drawn on one row height; DRC, LVS, extraction and the logic bench in CI |
| tcam_strobe, tcam_bank_enable and their 2x2 arrays | composed from the logic cells; DRC, LVS, extraction, the strobe and bank-enable benches in CI |
| tcam_sl_driver, tcam_sl_driver_2x2, tcam_sl_column | search-line driver, its abutment array and its seven-pair line; DRC, LVS, extraction and the driver bench in CI |
| tcam_precharge, tcam_precharge_replica, tcam_nor_replica, tcam_nor_replica_idle, tcam_nor_sense | main-bank precharge and sense with its replica row; DRC, LVS, extraction and the sense bench in CI |
| tcam_nand_replica, tcam_nand_replica_row6, tcam_nand_replica_row8 | NAND replica pair and rows; DRC, LVS, extraction and the replica bench in CI |
| tcam_bitline_nand, tcam_bitline_nor and their two-bit arrays | bitline precharge, write drivers with each bank's encoding and latch sense amplifiers; DRC, LVS and extraction in CI |
| tcam_bitline_replica_nand, tcam_bitline_replica_nor, tcam_bitline_nand_rx, tcam_bitline_nor_rx | replica bitline column timing the sense enable, alone and beside a bitline cell; DRC, LVS and extraction in CI |
| tcam_wl_driver and its row variants, tcam_row_decoder, tcam_wl_driver_x4 | word-line drivers and the row decoder of a bank column; DRC, LVS and extraction in CI |
| tcam_nand_column, tcam_nor_column | one bit column of each bank kind; DRC, LVS, extraction and the write-and-read bench in CI |
| tcam_tap, tcam_dummy, tcam_guard_ring, the banks and the block | not built; each is a row of signoff/pending |

signoff/pending lists every row, cell, view and fault of the specification that is not met
or not built yet. CI prints it on every run.

## Build and test

A fresh machine needs the SKY130A PDK under `$PDK_ROOT`, Magic 8.3, netgen, ngspice 45,
xschem 3.4, Python 3.11 and the sign-off command `signoff`. Then, from the project's root:

    make
    make test

`make` installs the Python packages pinned in pyproject.toml and builds every layout
(build/mag, build/gds) and every schematic netlist (build/xschem). `make test` runs the
project's own tests with pytest.

## Sign-off

`signoff` is a required tool, installed on the machine and not part of this project. The
configurations are in signoff/, and each includes its limits file, copied unchanged from
the specification's locked limits:

    signoff run signoff/tcam_cells.toml

The last line of its output decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, and nothing on that list
is signed off. CI (`bash .ci/run`) builds from source, runs the tests and the sign-off,
and prints the pending list and the time of each sign-off run.

## Layout

| path | contents |
|---|---|
| pipit_tcam/layout/ | geometry, drawing helpers, Magic writer and layout rules |
| pipit_tcam/cells/ | primitive generators and their abutment arrays |
| pipit_tcam/sim/ | ngspice runner, waveforms, bench plumbing and the checks (SNM, chain, match line, row search, logic, strobe, bank enable, search-line driver, main-bank sense, NAND replica, column write and read) |
| pipit_tcam/model/ | bank encodings, hand estimates and the key-bit placement of a row |
| pipit_tcam/check/ | the guard-ring and tap check, run on a GDS with KLayout (doc/guard_ring.rst) |
| pipit_tcam/schematic.py, pipit_tcam/sheets/ | xschem writer and the drawings of the schematics in xschem/ (`python3 -m pipit_tcam.sheets`) |
| pipit_tcam/build.py | writes every layout (`python3 -m pipit_tcam.build`) |
| xschem/ | symbols and schematics; every schematic but tcam_nor_cell_2x2 is written by pipit_tcam.sheets and says so on the sheet |
| benches/ | ngspice decks, their post scripts and the check commands |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | pytest, with inputs in tests/cases and planted faults in tests/faults |
| doc/ | cell reference (cells.rst), time and energy budgets (budgets.rst), design review (design_review.rst) and the guard-ring and tap check (guard_ring.rst) |
