Design review
=============

The architecture was reviewed before any design work by reviewers who had no
part in it and had only the requirements and the architecture. They worked
concrete failing cases through it by reading and hand calculation, except R13
and R14, which came from a pre-layout ngspice probe of the compare chain, and
R17 to R19, which were found later by reading the architecture and the
specification with nothing simulated. R20 to R24 came from one fresh reviewer
of the rebudgeted architecture, by reading and hand calculation. R25 to R28 were
found while the chain periphery and the word rows were built and simulated,
R29 and R30 while the logic cells and the strobe were, and R31 when the budgets
were recomputed from measured parts. R32 to R35 came from the simulations of the
bit columns and from one fresh reviewer of the write and read timing, by reading
and hand calculation. R36 came from a simulation of a bit column searched with
its replica row.
Severity is high where the block or a signed-off row would fail, medium where a
check would prove less than it claims, and low where a budget or estimate is
off.

Built so far are the NAND ternary pair ``tcam_nand_pair``, the 16T NOR cell
``tcam_nor_cell`` and their 2x2 arrays, the chain periphery, one word row of a
sub-bank and of the extra bank, the logic cells, the strobe and bank-enable
cells, the search-line driver, the main-bank precharge and sense, the NAND
replica rows, the bitline cells with their replica bitline columns, the word-line
drivers and row decoder, and one bit column of each bank kind
(``tcam_nand_column``, ``tcam_nor_column``). CI signs them off with
``signoff run signoff/tcam_cells.toml``, which runs DRC (the kit's KLayout deck
and Magic's full rules), LVS and parasitic extraction, the benches of
doc/cells.rst on the extracted cells, and the planted fault
``repeater_pullup_min_cell``. Where a part is not built, the last column gives
the pending row that tracks it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Chain nodes between cells were never precharged, because every G is
       low in precharge. After a full match leaves them at 0 V, a search that
       mismatches only at the cell next to the starter shares the repeater
       input (about 3.6 fF) with two discharged nodes (about 2.5 fF each) and
       leaves it near 0.75 V, so the repeater fires and the word falsely
       matches. The first chain node was not precharged either, so the far-end
       precharge level read 0 V.
     - high
     - A precharge pMOS (gate PCHB) on node R of every cell, which makes the
       cell 19T, and a starter that precharges the first chain node.
     - Fixed in the drawn ``tcam_nand_pair`` and ``tcam_starter``; the
       repeater and the partial match precharge their own nodes too. Deck a
       of the row benches ``row6`` and ``row8`` holds, for both words, a full
       match followed by a miss only at cell A0 and at cell B0, and
       ``row6_errors`` and ``row8_errors`` are 0 at tt, ss and ff. The rows
       ``row6_precharge`` and ``row8_precharge`` hold the lowest chain-end
       level at precharge release at 0.8 VDD or more; it is 1.01 VDD at every
       corner. The block's case waits on ``tcam_bank:spec:search_errors``.
   * - R2
     - The NAND replica search line was held at 1, so the replica's compare
       nodes had settled before EVAL. At ss a real full match reaches P 1.2 ns
       after STB1 against 0.6 ns for the replica, so STB2 captured a full match
       as a miss. The extra bank's 8-cell blocks were also longer than the
       budget assumed.
     - high
     - The replica search line is driven by a copy of the bank's search-line
       driver, gated by the same BEN and equally loaded. The replica has its
       bank's own block length and sits in the row farthest from the drivers.
     - The row benches measure the slowest full match of one row at every
       corner (row_match_ns): 0.77 ns for the sub-bank row and 1.01 ns for the
       extra-bank row at ss (see R27). The replica rows of both block lengths
       are measured against the slowest real full match under the same
       sources at tt, ss and ff (``replica6_margin``, ``replica8_margin``,
       1.14 to 1.18), and tcam_sl_driver drives the extra bank's seven-pair
       line in 0.28 ns at ss (``sl_delay``). The block's slowest full match
       is tracked by ``tcam_bank:spec:search_errors`` and
       ``tcam_bank:spec:clk_to_match``.
   * - R3
     - STB1 and STB2 were level strobes. At clk fall the main replica
       precharges while STB1 stays high for about 0.4 ns, so the open latches
       capture BEN = 011 for key 31.23.129.x and both sub-banks report hits
       through their all-don't-care words.
     - high
     - STB1 and STB2 are pulses of about 0.2 ns from an edge detector, and the
       bank enables and match outputs are captured on their edges.
     - ``ben_errors`` at tt, ss and ff: the bank-enable bench drives
       tcam_bank_enable from the extracted tcam_strobe and samples BEN after
       STB1, after clk falls while the match lines and the replica precharge,
       before the next clk rise and after its clear. ``strobe_capture``,
       ``strobe_width`` and ``ben_capture_margin`` hold the pulse against the
       least width the latches capture. MLOUT across clk fall is left to the
       search bench of the block (``tcam_bank:spec:search_errors``).
   * - R4
     - The main bank was to be written from the value and mask bitlines as if
       it were a NAND bank. The 16T cell needs X = 1 for a stored 0, Y = 1 for
       a stored 1 and X = Y = 0 for don't care, so writing 100X stores 0XX1 or
       misses bit 12.
     - high
     - The main-bank write driver encodes X = not wmask and not wdata, and
       Y = not wmask and wdata. A read decodes rdata = Y and
       rmask = not X and not Y.
     - tcam_bitline_nor writes X = not WMASK and not WDATA and Y = not WMASK and
       WDATA, and reads RDATA = Y, RMASK = not X and not Y and ERROR = X and Y.
       ``column_write_read_nor`` writes 0, 1 and X into both main words of the
       extracted tcam_nor_column at tt, ss and ff and reads each back, with the
       expected levels taken from ``pipit_tcam.model.encoding``
       (``column_write_errors_nor``, ``column_read_errors_nor``). It also reads
       a word preset to X = Y = 1 and expects ERROR. tests/test_encoding.py and
       tests/test_column_check.py check the encoding and the sense decode
       against each other. The block-level write-then-search is not built
       (``tcam_bank:spec:write_read_errors_main``).
   * - R5
     - Entries were placed by first octet, but the hardware selects by the
       folded field. With a high-nibble fold, 203 and 201 both give 1100, so
       201.238.128.65 in the extra bank is hidden behind main word 1 and
       sub-bank 1 reports 203.*.*.* instead.
     - high
     - Entries are placed by matching the folded field against the main words,
       and the fold puts 201, 31 and 69 on codes no main word covers. The
       checker fails an extra-bank entry that a main word covers or an entry
       that its own key does not find, and expected results are held against a
       flat ternary search.
     - Not built yet. The pattern-set tests, including a colliding fold that
       must fail, are tracked by ``pipit:patterns:ipv4``.
   * - R6
     - The sense amplifiers fired at clk fall, the same edge that returns the
       bitline precharge. A 1 um precharge device at ss equalises a 15 fF
       bitline in about 62 ps, so an amplifier could resolve an equalised
       pair.
     - medium
     - Sense enable comes from the word-line rise through a replica-bitline
       delay inside the high phase. The bitline precharge returns only after
       the amplifiers have latched.
     - tcam_bitline_replica_nand and tcam_bitline_replica_nor time SAE from a
       replica bitline started by the word-line phase, and SAE holds until the
       next read. In the column check the precharge returns 0.5 ns after the
       phase ends, more than 1 ns after SAE has risen. ``column_write_read_nand``
       and ``column_write_read_nor`` report the bitline split and the sense
       amplifiers' own split at SAE's rise at tt, ss and ff, with rows of at
       least 100 mV (``column_split_*``, ``column_sense_split_*``). The order of
       the control edges is changed by R32.
   * - R7
     - The fault repeater_pullup_min cannot fail clock to match-out. The
       pull-up charges only about 2.5 fF, a minimum-width device adds about
       0.1 ns at ss against about 1.7 ns of slack, and the replica carries the
       same repeater.
     - high
     - The fault stays declared against clk_to_match and is listed as a miss
       with this reason. The repeater gets a delay row at ss in tcam_cells,
       set from its share of the chain budget, and a second fault,
       repeater_pullup_min_cell, is declared against that row.
     - The row ``repeater_delay`` of tcam_cells holds the repeater's input
       fall to output fall at ss, with the next half word of the extra bank as
       its load, at 0.10 ns: one fan-out-of-4 delay at ss (0.103 ns), the
       share of one gate stage, set before any fault was run. The repeater
       takes 0.073 ns. The fault ``repeater_pullup_min_cell`` runs in CI and
       fails the row at 0.128 ns. The block-level fault is not declared yet
       (``pipit:fault:repeater_pullup_min``,
       ``tcam_bank:faults:repeater_pullup_min``).
   * - R8
     - The search bench sets contents by initial conditions, but under a
       layout fault signoff reaches only nets labelled in the top cell. A fault
       run would then crash, which is no catch, or start from a random state.
     - high
     - The tiler labels every storage node in the top cell, and uic is not
       used. The bench post script counts every storage node that is not at
       its intended level after the operating point as an error.
     - Not built yet. The tiler is tracked by ``pipit:bank:nand_bank`` and
       ``pipit:bank:nor_main_bank``, and the two layout faults running to a
       verdict in CI by ``pipit:block:tcam_bank``.
   * - R9
     - dont_care_removed leaves search_errors at 0 when the patched cell never
       stores X, or is never searched with key bit 1 while the rest of its word
       matches.
     - medium
     - The patch names one cell that stores X. The coverage checker requires X
       searched with key bit 1 at every position of every bank (see also R17).
     - Not built yet (``pipit:fault:dont_care_removed``,
       ``tcam_bank:spec:search_uncovered``). The fault must fail
       search_errors.
   * - R10
     - Key, address, data and mode were captured in 56 flip-flops every cycle,
       about 2.6 pJ at tt. With S near 1.2 pJ and A near 2.9 pJ the
       bank-selection ratio becomes 0.65 to 0.70 against 0.6, and precharge
       gates toggling in all three banks add about 0.34 pJ.
     - high
     - Only the key and mode registers are clocked in a search, and a bank
       that is not evaluated keeps its precharge gate static. The fixed energy
       F is carried as a bound (1.3 pJ after R15).
     - doc/budgets.rst predicts the ratio from measured parts: 0.35 for a
       sub-bank search and 0.41 for an extra-bank search, but 0.64 when both
       main words match. The ratio is tracked by
       ``tcam_bank:spec:bank_select_ratio``.
   * - R11
     - CI was estimated at 47 minutes on 8 cores, but a direct count gives
       about 124 CPU-minutes of block simulation, about 52 minutes on 8 cores
       and over 100 on 2 cores. The views configuration would add about 120
       CPU-minutes.
     - high
     - CI is budgeted in CPU-minutes from a measured rate, faster solver
       settings are measured against the default, and the decks use fewer
       cycles. The cost of tcam_views is measured by a first run before it is
       planned.
     - CI prints the wall time and CPU time of each signoff run. The block's
       simulation rate is not measured yet (``pipit:block:tcam_bank``), nor
       is the views cost (``tcam_views:*``).
   * - R12
     - Two main-bank words fixed for the whole deck can hold only two of a
       stored 0, 1 and X at each position. At least 4 required cases then stay
       unexercised, so search_uncovered can never be met.
     - medium
     - Two write cycles rewrite the main words midway through the deck, and
       coverage counts both halves.
     - Not built yet (``pipit:patterns:ipv4``,
       ``tcam_bank:spec:search_uncovered``).
   * - R13
     - With an nMOS-only compare, G reached only 0.87 V at ss and 100 C and
       0.75 V at ss and -40 C in a pre-layout probe. A 6-cell chain then took
       6.0 ns at ss and 100 C and did not finish within 6.8 ns at ss and
       -40 C, which fails the 5 ns row.
     - high
     - G is driven by two CMOS transmission gates, which makes the cell 19T
       with the R1 precharge. The same chain took 0.39 ns and 0.32 ns in the
       probe.
     - Fixed in the drawn ``tcam_nand_pair``. The chain check on the extracted
       ``tcam_nand_pair_2x2`` finds no error at tt, ss and ff and at the
       crossings, ss at -40 C included, and its slowest two-cell fall is
       126 ps at ss. The block rows are pending
       (``tcam_bank:spec:clk_to_match``, ``pipit:study:crossings``).
   * - R14
     - In the same probe the rising G coupled into the floating chain nodes,
       which reached 2.44 V at tt when precharge was released before the
       search lines rose. Released after them, the nodes still reached 2.23 V
       at tt and 2.39 V at ff from the overlap kicks of the precharge and
       starter gates and from the repeater output, against the 1.95 V that the
       kit gives as valid drain to source for nfet_01v8.
     - medium
     - Precharge is released only after the enabled bank's search lines have
       settled, with slower precharge and EVAL edges (2.14 V at tt and 2.33 V
       at ff in the probe). The lift is to be measured on the extracted
       layout, where the nodes carry more capacitance, and reduced further.
     - Measured on the extracted rows and reduced by the edges. The row
       benches drive PCHB and EVAL with 0.3 ns edges; a netlist probe of a
       row put the highest chain node at 2.02 V at tt with 0.1 ns edges, 2.00
       V with 0.3 ns and 1.93 V with 0.5 ns, which cost 14 ps and 19 ps of
       match delay. On the extracted rows the highest chain node (row_peak_v,
       stretch rows ``row6_peak`` and ``row8_peak``) is 1.96 V at tt, 1.77 V
       at ss and 2.15 V at ff, on the starter's node, which the EVAL edge
       lifts before the starter conducts. At ff the supply of 1.98 V is itself
       above the kit's 1.95 V, so the stretch row cannot be met there. The
       2x2 chain check keeps its 20 ps EVAL step and prints 2.08 V at ff. The
       block's figure waits on the search bench (``pipit:block:tcam_bank``).
   * - R15
     - F was carried at 1.4 pJ as meeting the ratio row, but
       (F + S) / (F + A) at most 0.6 with S = 1.2 pJ and A = 2.9 pJ needs F at
       most 1.35 pJ. At 1.4 pJ the ratio is 0.605, which fails the row.
     - medium
     - F is carried at 1.3 pJ. S and A are recomputed for the 19T cell, with
       full-swing G and a precharge device on every chain node of the selected
       bank, when the bank is designed.
     - S and A are recomputed in doc/budgets.rst from the measured rows and
       driver column: S is 7.2 pJ for a sub-bank and 8.7 pJ for the extra bank,
       A 23.0 pJ, so F at 1.3 pJ no longer decides the ratio (see R31).
       Tracked by ``tcam_bank:spec:bank_select_ratio``.
   * - R16
     - The rate base of 5,120 devices and the block count of about 6,800 were
       16T figures. With the 38-device pair the arrays, replicas, main bank,
       repeaters and starters alone are 6,988 devices and the block about
       7,800, so at the assumed rate the search deck takes about 12 minutes of
       one core and the write-and-read deck about 13.
     - low
     - The device count and the CI table were recomputed, and the first
       extracted block gives the measured rate (R19 corrects the assumed
       rate).
     - CI prints the wall time and CPU time of each signoff run. The block's
       rate is not measured yet (``pipit:block:tcam_bank``).
   * - R17
     - The coverage checker could count a one-bit mismatch or don't-care case
       although its result cannot reach a compared output. When column 0 of a
       row matches and column 1 differs only at bit 7, MLOUT1 = P1 and not P0
       is 0 whether the bit-7 cell blocks its chain or wrongly conducts. In the
       main bank a false match of word 1 beside a true match of word 0 only
       enables sub-bank 1, and if no word there matches every MLOUT is still
       right.
     - medium
     - A case counts as exercised only if inverting that word's match result
       would change a compared output. ben[2:0] is among the outputs that
       search_errors compares.
     - The row benches search column 1 only with keys that column 0 misses,
       and tests/test_row_check.py checks that the decks hold every one-bit
       case of each polarity and every don't care with key bit 1 in a visible
       position. The pattern set and its checker are not built
       (``pipit:patterns:ipv4``, ``tcam_bank:spec:search_uncovered``).
   * - R18
     - The bit position of the 4-bit main-bank word in wdata, wmask, rdata and
       rmask is not defined. A user writing main word 0 to match
       key[15:12] = 1000 could write 16'h8000 or 16'h0008, and with the wrong
       reading the word stores 0000 and keys beginning 1000 go to the extra
       bank.
     - high
     - The main bank uses bits [15:12] and the sub-banks bits [11:0] of wdata,
       wmask, rdata and rmask, aligned with the key, and read bits outside a
       bank's width return 0. The bitline periphery, the write bench, the
       Verilog model and the datasheet follow this.
     - ``pipit_tcam.model.encoding`` places the main word at bits [15:12] and reads
       0 outside a bank's field, and tests/test_encoding.py checks the 16'h8000
       case. The column check takes its expected latch levels and read outputs
       from the encoding at the column's key bit (bit 15 for the main bank,
       bit 0 for the extra bank) and fails when that bit lies outside the
       bank's field or when the sense decode disagrees with the encoding
       (tests/test_column_check.py). The rdata multiplexer of the block and
       the Verilog model are not built (``pipit:block:tcam_bank``,
       ``pipit:view:verilog``).
   * - R19
     - The CI budget assumed a simulation rate 3 to 9 times faster than the
       architecture's own probe, in which 5,120 devices took 431 s for 50 ns
       with the default solver (8.6 s per ns) and 144 s with KLU (2.9 s per
       ns). For about 7,800 devices and 480 ns of search that is about 105
       minutes with the default solver and 35 with KLU before parasitics, and
       about 91 minutes for the whole of CI on 8 cores against the
       specification's 60-minute limit.
     - high
     - CI is rebudgeted at a measured rate with every configuration included.
       The search patterns are split into short parallel decks preset by
       initial conditions, and dont_care_removed runs only on the deck that
       holds its case.
     - CI prints the wall time and CPU time of each signoff run. The
       block-level rate is not measured yet (``pipit:block:tcam_bank``).
   * - R20
     - The CI table counted 16 search cycles but not the two write cycles, the
       warm-ups or the second run of each stand-in deck, and put the faults in
       the shadow of the block runs, but signoff runs fault copies only after
       every other check, at one core each. The serial path came to about 66
       minutes before tcam_views.
     - high
     - The table is rebuilt from the deck list with 3 ns warm-ups, the writes,
       both runs of each stand-in and a fault phase after the main run, and the
       write rows move to the three extracted bank cells, which no block-level
       wire crosses (about 43 minutes).
     - CI prints the wall and CPU time of each signoff run: tcam_cells now
       takes about 13 minutes of wall time and 83 CPU-minutes on 8 cores, of
       which the row benches are about 40 and the SNM samples at three corners
       about 20. The block's rate is not measured yet
       (``pipit:block:tcam_bank``); the write rows are the locked rows
       ``write_time_main``, ``_sub`` and ``_extra`` (pending).
   * - R21
     - The faults dont_care_removed and repeater_pullup_min were declared
       against search_errors and clk_to_match, so each would simulate the whole
       search at three corners, about 38 minutes more.
     - high
     - The faults name the stand-in rows search_dc_errors (tt) and
       clk_to_match_critical (ss), which the clean run also holds.
     - Not built yet (``pipit:fault:dont_care_removed``,
       ``pipit:fault:repeater_pullup_min``, ``tcam_bank:faults:*``).
   * - R22
     - tcam_views is a models configuration whose checks start ngspice
       themselves, out of reach of the memory slots, and 59 output bits give
       118 arc trials per grid point, at least 148 CPU-minutes.
     - high
     - tcam_views runs with ``signoff run -j 2``, and its cost is measured with
       a first run as soon as the block exists, before its arc list and grid
       are chosen.
     - Not built yet (``tcam_views:*``).
   * - R23
     - Presetting every storage latch presets the replicas too. A NAND replica
       cell powering up with M = 1 conducts through its don't-care device and
       fires STB2 early, and a main replica cell powering up as X never fires
       STB1, yet every deck would pass.
     - high
     - Replica contents are wired in schematic and layout, and no deck sets an
       initial condition on a replica net.
     - tcam_nand_replica ties V to VDD and M to VSS, and tcam_nor_replica ties
       X and Y high (tcam_nor_replica_idle ties them low), in schematic and
       layout, which LVS confirms. Every initial condition is written by
       ``pipit_tcam.sim.bench.initial_condition``, which refuses a replica
       net (tests/test_initial_condition.py), and the replica benches
       (``replica6_margin``, ``replica8_margin``,
       ``main_sense_replica_margin``) preset no replica net. The bank and the
       block are not built yet (``pipit:bank:nand_bank``).
   * - R24
     - A memory slot held by a lock file is never released when signoff kills
       a bench at its time-out, so one stale slot serialises the next CI's
       block runs.
     - high
     - A slot is an flock on one of two fixed files, released by the kernel
       when its holder dies; the holder's process id is written for the log.
     - Not built yet (``pipit:block:tcam_bank``).
   * - R25
     - Found while building the row benches. ngspice 45 loses a subcircuit
       port that shares its name with a parameter once the port stands 100th
       or later in the port list, and leaves the net inside unconnected
       without a message. signoff's model header defines the parameter vdd,
       and the 16-bit row has 106 ports: with VDD last, every device of the
       row saw no supply and the bench reported 202 errors.
     - high
     - The supplies lead the port list of every row, and the row bench refuses
       a port list in which a port named like a header parameter stands 100th
       or later. The bank and the block, with more ports, must do the same.
     - tests/test_row_check.py (a port just past the 99th place fails, one just
       before it passes); ``row6_errors`` and ``row8_errors``.
   * - R26
     - Found while designing the main match. With its clear in the master's
       forward NOR, a CLR that falls while STB2 is high leaves both outputs at
       1. With MLOUT inside the slave's loop, 10 fF of output wire stops the
       capture at ss. On the extracted cell a strobe of 0.2 ns does not capture
       at ss; 0.28 ns does.
     - high
     - The clear sits in the feedback gates and an output inverter drives
       MLOUT. STB2 must be at least 0.3 ns wide at ss: the edge detector's
       delay chain slows with the corner, and the row benches model it with a
       strobe 3.5 fan-out-of-4 delays wide (0.25 ns at tt, 0.36 ns at ss,
       0.18 ns at ff).
     - ``row6_errors`` and ``row8_errors`` at tt, ss and ff, whose decks c and
       d clear the outputs after a match. ``strobe_width_main_match`` holds
       the pulse of tcam_strobe into 40 fF at 0.3 ns or more at ss.
   * - R27
     - The architecture gives the chain 0.8 ns of the 5 ns search budget at ss
       for an 8-cell block with its repeater. On the extracted extra-bank row
       the slowest full match takes 1.14 ns with 0.84 um chain devices and
       1.01 ns with 1.26 um ones; the two half words alone take about 0.75 ns
       to the far chain end, and the partial match about 0.2 ns more.
     - medium
     - None that the architecture allows: three attempts are recorded in
       doc/cells.rst, and the row ``row8_match`` stays unmet with its best
       figure. The 5 ns row is the binding one, and the budget's total of
       3.1 ns rises by about 0.2 ns; the sub-bank row takes 0.77 ns.
     - ``tcam_cells:spec:row8_match`` (pending, out of reach);
       ``tcam_bank:spec:clk_to_match``.
   * - R28
     - The energy budget gave the selected NAND bank 0.6 pJ of search lines
       and 0.3 pJ of compare nodes, chains and match blocks. One extra-bank
       row takes 1.30 pJ per search at tt (0.50 pJ search lines, 0.33 pJ chain
       precharge, 0.47 pJ for PCHB, EVAL, the strobe and the match blocks), so
       a four-row bank would take about 5.2 pJ if every row costs the same,
       and the block's 20 fJ per stored bit (about 6.6 pJ for 328 bits) has
       little room left.
     - high
     - None yet. The bank's energy is measured when the bank is built, and
       the levers are the main match's clocking of every row, the PCHB swing
       and the search-line capacitance of the pair.
     - ``tcam_bank:spec:search_energy`` and
       ``tcam_bank:spec:bank_select_ratio`` (pending).

   * - R29
     - Found on the extracted strobe. The time budget gives the replica
       sense and margin 0.4 ns at ss, but tcam_strobe takes 0.98 ns from the
       fall of REP to the rise of STB there, 0.46 ns of it in the margin
       delay, and both STB1 and STB2 come from such a strobe. With the
       measured parts the search takes about 6.1 ns at ss (doc/budgets.rst).
     - high
     - None yet. The replicas are already slower than the real cases by
       construction, so the margin delay must go from STB2 and shrink for
       STB1, and the logic cells must drive their extracted wiring faster;
       with the margin delays alone changed the path is still about 5.4 ns,
       so the main-bank sense (0.61 ns against 0.4 ns) must also be faster.
     - ``strobe_delay`` (recorded at every corner);
       ``tcam_bank:spec:clk_to_match`` (pending).
   * - R30
     - Found on the extracted bank enable. With its output NOR on the loop
       node X and 0.42 um nMOS in the input stage, the latch captured only
       from a 0.23 ns strobe at ss, and the strobe at ff was 1.53 times that.
     - high
     - Q is buffered from the loop's NOR output by two inverters and the input
       stage's nMOS are 0.84 um wide: the least capture width at ss is
       0.11 ns. The pulse cell's slow inverters were then shortened so that
       the strobe at tt is 0.38 ns.
     - ``strobe_capture`` at ss, ``strobe_width`` and
       ``ben_capture_margin`` at tt, ss and ff.

   * - R31
     - Found while recomputing the budgets from measured parts. The energy
       budget gave the selected NAND bank's search lines 0.6 pJ, counting one
       line of about 15 fF for each of 12 to 16 pairs. Every search line of a
       bank crosses all seven pair rows of its column (four rows, the replica
       and two dummies), 63.6 fF in all, and one of each bit's two lines
       toggles in every search: 0.277 pJ per bit with its driver, 4.7 pJ for
       an extra-bank search. The prediction is 25.8 fJ per stored bit for a
       sub-bank search and 30.5 fJ for an extra-bank search, against 20 fJ.
     - high
     - None yet. The search-line capacitance of the pair (the compare gates'
       source and drain on both columns), the swing or the rows each line
       crosses must come down by about half, then the rows' other energy
       (R28).
     - ``sl_energy`` at tt; ``tcam_bank:spec:search_energy`` (pending).
   * - R32
     - Found in the first simulations of the main-bank column. The sense
       amplifiers hold the last read on their own nodes while SAE is high. When
       SAE dropped at the start of the phase, after the precharge was off, a
       low node shared its charge with the four-row main-bank bitline, the high
       bitline fell to about 0.8 V and the read returned the stale data. A
       fresh review then found the fix of the first attempt (reset at the clock
       edge, release 0.8 ns later) failing at ss and -40 C, where SAE fell only
       0.16 ns before the release, and too tight for a bank, whose SAE carries
       16 bitline cells and whose RD comes from a flip-flop.
     - high
     - RD rises at the clock edge and resets SAE while BLPB still holds the
       bitlines high, so the amplifier nodes charge with them. SAE follows the
       latch's reset side through an inverter and a six-finger driver. A NOR2
       of R and QB was tried for a faster fall, and its series pull-up let SAE
       rise so slowly under a bank's load that the amplifiers resolved 15 mV at
       ss and -40 C. The column check releases BLPB and PHASE 1.5 ns after the
       edge, which also lets the row and column selects settle (R35), loads SAE
       with the rest of the bank's bitline cells, starts every amplifier opposite to its first read
       and reports how long SAE has been low at the release
       (``column_reset_margin_*``, at least 0.2 ns) and the amplifiers' own
       split (``column_sense_split_*``). In tcam_bitline_nor, SYB carries the
       RDATA inverter and SY no matching dummy, and that imbalance is inside
       what the sense split measures. A release interlocked on SAE low and a
       reset of the amplifier nodes inside the bitline cell were proposed and
       are not built. The block's timing generator must keep RD at least 1.5 ns
       ahead of BLPB and PHASE.
     - ``column_write_read_nand`` and ``column_write_read_nor`` at tt, ss and
       ff, and at the crossings (doc/cells.rst). The bank rows
       ``tcam_bank:spec:write_read_errors_*`` (pending).
   * - R33
     - Found by the same review and while the replica was drawn. A replica word
       line driven by RD fired the replica before the real word line rose, and
       once gated on the latch's reset it still set SAE about 0.5 ns after the
       real bitline had fully discharged, because the gates after the replica
       bitline, not the bitline, set its delay. The replica's fourfold speed
       then gains nothing, and the read time is about 2 ns from the clock edge
       at ss.
     - low
     - The replica word line is PHASE and QB. SAE is still latched about 2 ns
       before the phase ends, so R6 stays met. The read time must go into the
       Liberty view and the datasheet.
     - ``column_sense_*`` records the word line to SAE time at every corner.
   * - R34
     - Found by the same review. The latch reset is not interlocked. An RD that
       glitches at the start of a write after a read resets the latch, the
       replica fires in the write and the amplifiers latch the write bitlines.
       An RD that stays high over two reads or falls after BLPB resets the latch
       while RBL recovers, and the read is lost in the precharge. In the block,
       RD and PHASE reaching an unselected bank would reset its amplifiers too,
       and R18's zeros outside a bank's field need an rdata multiplexer on a
       registered copy of the last read bank.
     - medium
     - RD must come from a flip-flop cleared at the end of the phase and be
       gated by the bank select, and the block needs the multiplexer. Both
       belong to the timing generator and the block, which are not built.
     - ``pipit:block:tcam_bank`` and ``tcam_bank:spec:write_read_errors_*``
       (pending), with a write after a read and reads of each bank in turn.
   * - R35
     - Found by the same review. The row and column selects must settle before
       PHASE, or the previous word line pulses while WE drives the new data,
       and a write takes only about 0.2 ns at ss.
     - medium
     - The column decks now change the address between a read and a write and
       check every other word after every cycle. In the column the address
       changes at the clock edge and PHASE follows 1.5 ns later. At 1.0 ns a
       change of column raised the word line 0.5 ns late at ss and -40 C. The
       block must register the selects or keep the same margin.
     - ``column_write_errors_*``; the bank rows (pending).
   * - R36
     - The replica pair of tcam_nand_column is on the column's SL and SLB, so
       its chain conducts only when the key bit is 1. A NAND bank tiled from
       this column never fires STB2 for a key with a 0 bit and reports no
       match. An extracted simulation at tt, whose decks are not committed,
       showed the replica chain staying at 0.99 VDD with KEY at 0. The
       column's schematic joins xreplica to SL and SLB. tcam_sl_column holds
       plain pairs in all seven places, the replica row's place among them, on
       the same SL and SLB.
     - high
     - None yet. The replica row needs its own search line, driven by a copy
       of the search-line driver with the key bit at 1, and no drawn cell has
       one. doc/cells.rst states this under tcam_nand_column, tcam_sl_column
       and tcam_nand_replica.
     - ``tcam_bank:spec:search_errors`` (pending).

Found sound
-----------

The reviewers found the logic functions sound (G high only when the key bit
equals V, the NOR stack encoding, the repeater polarity, P as the NOR of the
chain ends, and MLOUT1 = P1 and not P0). They also found no fault with clock
duty cycles of 30% and 70%, a stopped clock, the 5 ns budget after R2 (3.3 ns
at ss by their count), the 20 fJ budget, the 3 ns write at ss and the 40 um2
area stretch. Read SNM could not be judged before device sizes existed. The
kit's mismatch model gives a threshold sigma of about 56 mV for a 0.42 um by
0.15 um nfet, so the 40-sample row needed cell ratio margin. In
``signoff run signoff/tcam_cells.toml`` the least of 40 samples at tt is
277.5 mV for the NAND pair and 261.7 mV for the NOR cell, against the
specification's 90 mV.

Open cases
----------

R14 stays open: the starter's node reaches 1.96 V at tt and 2.15 V at ff in the
rows, and the ff supply of 1.98 V is itself above the kit's 1.95 V. R27 stays
open as a row that is out of reach within the architecture, and R28, R29 and
R31 until the strobe, the main-bank sense and the search-line energy are
changed as doc/budgets.rst says. The fault repeater_pullup_min is expected to survive
against clk_to_match (R7) and will be kept as a listed miss once it is declared
with the block. Every other row waits on parts that are not built yet.
