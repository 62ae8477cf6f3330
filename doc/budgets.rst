Budgets
=======

The block's search time at ss and its search energy at tt are predicted here from the
measured parts, before the banks are tiled. Every measured figure comes from
``signoff run signoff/tcam_cells.toml`` on the extracted cells (the row and bench names
below are those of that run), and a step that has no measured part yet keeps the
architecture's estimate and says so. The prediction misses both the 5 ns row and the
20 fJ row, and the parts that must change are named at the end of each section.

Search time at ss
-----------------

The critical path runs from the rise of clk through the main bank, the bank selection
and the selected NAND bank to the last MLOUT. Both strobes follow their replicas, so the
replica delays stand in the path, not the real ones.

===============================================  ========  ==================================
step                                             ns        source
===============================================  ========  ==================================
clk to Q of the key register                     0.42      dff_clk_to_q
main search-line driver                          0.28      estimate: sl_delay, the NAND
                                                           bank's driver on its longer line
main replica match line to its sense output      0.61      main_sense_replica
replica fall to STB1 (tcam_strobe)               0.98      strobe_delay
STB1 to BEN                                      0.42      estimate: dff_clk_to_q
NAND search-line driver                          0.28      sl_delay
search lines to EVAL (G settles, precharge off)  0.60      the row benches' sequence
EVAL to the replica sense of the extra bank      1.14      replica8_delay
replica fall to STB2 (tcam_strobe)               0.98      strobe_delay
STB2 to MLOUT                                    0.42      estimate: dff_clk_to_q
total                                            6.13
===============================================  ========  ==================================

The prediction is 6.1 ns against the specification's 5 ns, where the architecture
expected 3.1 ns. The real extra-bank match itself takes 1.00 ns from EVAL to P
(real8_delay), so STB2 comes 0.14 ns after the slowest real match from the replica's
margin alone. Three parts take most of the difference:

* Each strobe takes 0.98 ns from its replica, against 0.4 ns in the budget (R29), and
  there are two in the path. Its margin delay takes 0.46 ns of that at ss (delay_ns of
  the logic bench), although both replicas are already slower than the real case by
  construction (replica6_margin and replica8_margin 1.14 to 1.18, main_sense_replica_margin
  1.02). The margin delay must go from the STB2 strobe and shrink for STB1, and the logic
  cells' drive into their extracted wiring must improve: they are 1.6 to 1.9 times slower
  extracted than in the schematic.
* The main match line takes 0.61 ns to its sense output against 0.4 ns. The 3.8 um NOR
  row leaves the sense cell room for minimum devices only.
* The chain takes 1.00 ns against 0.8 ns (R27, out of reach within the architecture).

Without the STB2 margin delay and with STB1's halved, the path is about 5.4 ns, so the
strobe and the main-bank sense must both be faster before the block can meet 5 ns. The
prediction is tracked by ``tcam_bank:spec:clk_to_match`` in signoff/pending.

Search energy at tt
-------------------

A search of one bank enables exactly one NAND bank (two when both main words match).
F is the energy that bank selection does not gate, S that of the selected bank and A
that of all three NAND banks. A bank's search is its search-line drivers (one per bit
and one for its replica), its four rows and its replica row. The row benches split each
row's energy into search lines, chain precharge and the rest; here the search-line part
is replaced by the driver column's figure, which charges the whole line across the
bank's seven pair rows.

======================================  =======  ==================================
part                                    pJ       source
======================================  =======  ==================================
search lines per bit, with driver       0.277    sl_energy (63.6 fF line)
sub-bank row without search lines       0.709    row6_energy less its line share
extra-bank row without search lines     0.799    row8_energy less its line share
sub-bank S: 13 drivers and 5 rows       7.15     13 x 0.277 + 5 x 0.709
extra-bank S: 17 drivers and 5 rows     8.70     17 x 0.277 + 5 x 0.799
A: two sub-banks and the extra bank     23.0
F: main bank, registers, timing         1.3      the architecture's bound, not measured
======================================  =======  ==================================

================================  ==========  ==============  =============
search                            energy      per stored bit  F + S / F + A
================================  ==========  ==============  =============
sub-bank                          8.45 pJ     25.8 fJ         0.35
extra bank                        10.0 pJ     30.5 fJ         0.41
both sub-banks                    15.6 pJ     47.6 fJ         0.64
every bank forced on              24.3 pJ     74.1 fJ         1
================================  ==========  ==============  =============

The 328 stored bits are the main bank's 8, the sub-banks' 192 and the extra bank's 128.
Energy per bit misses the specification's 20 fJ for every search, by 1.3 times for a
sub-bank and 1.5 times for the extra bank. The bank-selection ratio meets 0.6 for a
search of one bank and misses it, at 0.64, when both main words match.

The search lines take about half of the energy. The architecture counted about 15 fF
for each search line of 12 to 16 pairs, 0.6 pJ for a search, but every search line of a
bank crosses all of its pair rows, and each pair adds about 9 fF through the source and
drain of both columns' compare gates, so one search of the extra bank charges 16 lines
of 64 fF (R31). The search-line capacitance of the pair, or the swing or the number of
rows each line crosses, must come down by about half before 20 fJ can be met; the rows'
other energy (main match clocking and the PCHB swing, R28) is the next part. These are
tracked by ``tcam_bank:spec:search_energy`` and ``tcam_bank:spec:bank_select_ratio`` in
signoff/pending.
