Cells
=====

tcam_nand_pair
--------------

The pair holds column 0 and column 1 of one bit position in one row of a NAND bank.
Each column is a 19-transistor ternary cell: a value cell (V, VB) and a mask cell (M, MB)
in two 6T latches, a compare node G driven by two CMOS transmission gates, a match device
(gate G) and a don't-care device (gate M) in parallel between the chain nodes L and R,
and a pMOS precharge device (gate PCHB) on R. G is high only when the search bit equals V,
and it swings to the full supply. The chain conducts when G or M is high.

======  ===  ===  ===========
stored  V    M    conducts
======  ===  ===  ===========
0       0    0    when SL = 0
1       1    0    when SL = 1
X       0    1    always
======  ===  ===  ===========

Both search lines are low during precharge and idle, so every G is low. Both search lines
high is a global mask of the bit. Each column has its own word line, so a write touches
one word only, and both columns share the bitlines and search lines.

Ports
~~~~~

===========  =====  ===================================================================
port         layer  function
===========  =====  ===================================================================
WL0, WL1     met3   word line of column 0 and of column 1
PCHB         met3   chain precharge of the row, active low
SL, SLB      met2   search line pair of the bit
BLV, BLVB    met2   value bitline pair, shared by both columns
BLM, BLMB    met2   mask bitline pair, shared by both columns
ML0L, ML0R   met1   chain of column 0, entering on the left and leaving on the right
ML1L, ML1R   met1   chain of column 1
VDD          met1   rail along the middle of the pair
VSS          met1   rails along the bottom and top edges, joined by the array
===========  =====  ===================================================================

Devices
~~~~~~~

All devices have L = 0.15 um. The widths below hold for each column.

=====================  =========  ======  ====================================
device                 type       W (um)  connection
=====================  =========  ======  ====================================
latch pull-down (x4)   nfet_01v8  0.64    value and mask latches
latch pull-up (x4)     pfet_01v8  0.42    value and mask latches
access (x4)            nfet_01v8  0.42    gate WL0 or WL1
compare (x2)           nfet_01v8  0.42    SL to G (gate V), SLB to G (gate VB)
compare (x2)           pfet_01v8  0.42    SL to G (gate VB), SLB to G (gate V)
match                  nfet_01v8  1.26    L to R, gate G
don't care             nfet_01v8  1.26    L to R, gate M
precharge              pfet_01v8  0.42    VDD to R, gate PCHB
=====================  =========  ======  ====================================

The latch has a cell ratio of 1.5 (pull-down 0.64 um against access 0.42 um). The kit's
mismatch model gives about 56 mV of threshold sigma for a 0.42 um by 0.15 um device, and
the read SNM row is judged on the least of 40 mismatch samples, so the pull-down was
widened from the minimum to keep the least sample well above the limit. The pull-up and
access devices stay at the minimum width, which keeps the write easy for the access
device. The chain devices are three times the minimum width because the chain delay sets
the search time. They were first drawn at 0.84 um, and the extra-bank row took 1.14 ns
from EVAL to P at ss (see tcam_nand_row8). At 1.26 um the same path takes 1.01 ns: the
wider devices conduct 1.5 times better but add diffusion capacitance to every chain node.

Layout
~~~~~~

The pair is drawn by ``pipit_tcam.cells.nand_pair``. Column 0 fills the lower half and column 1
is its mirror image in the upper half, so both pMOS rows share one n-well along the middle
of the pair, with one well tap. Each half has, from left to right: the chain devices, the
mask latch, the transmission gates and the value latch. The latches cross-couple in local
interconnect between their nMOS and pMOS strips. The access gates of a column are joined
by a poly word line under the nMOS strips, which is strapped to WL0 or WL1 in met3 once
per pair. Bitlines and search lines run vertically in met2, and the chain node R crosses
the pair in met1. The chain strip reaches below the latch rows, from 0.38 um to 1.64 um,
and its two L contact columns are joined in met1 under the R column. The substrate taps
sit in the VSS rail under the mask latch's supply column.

Pairs abut left to right at a pitch of 7.94 um and bottom to top at 7.60 um. The R
contact column of a pair lies on its right edge in the same diffusion as the L contact
column of the next pair, so a chain passes from pair to pair in shared diffusion. The
VSS rails of the top and bottom edges are shared with the rows above and below, each
carrying a substrate tap.

Figures
~~~~~~~

The figures below come from ``signoff run signoff/tcam_cells.toml`` as run by CI, except
where a row names a ``signoff sim`` run.

===================================  ===========  ============================================
figure                               value        run
===================================  ===========  ============================================
tiling pitch area                    60.34 um2    7.94 um by 7.60 um, from the generator
area (bounding box of all layers)    69.20 um2    tcam_nand_pair.area_um2, stretch row 80 um2
wiring capacitance                   27.4 fF      tcam_nand_pair.wiring_fF
read SNM, least of 40 samples at tt  279.2 mV     read_snm_nand, row limit 90 mV
read SNM, tt, ss, ff                 see below    read_snm_nand_corners and _mismatch_corners
===================================  ===========  ============================================

The bounding box is larger than the tiling pitch because the implants of the chain
diffusion and of the rail taps reach past the cell edges, where the next cell's own
implants cover them.

Read SNM
~~~~~~~~

The bench ``benches/snm_nand.sp`` runs on the extracted pair with both word lines on and
every bitline at VDD. It forces each storage node in turn through a switch resistor and
sweeps it from 0 to VDD in 5 mV steps, so that the two sweeps of a latch give its
butterfly. ``pipit_tcam.sim.snm`` takes the side of the largest square in each lobe, and the
bench prints ``read_snm_mv`` as the least over both lobes of all four latches.

======================================  ========  ========================================================
corner                                  read SNM  run
======================================  ========  ========================================================
tt, 1.80 V, 27 C, least of 40 samples   279.2 mV  signoff run signoff/tcam_cells.toml
ss, 1.62 V, 100 C, least of 40 samples  279.1 mV  signoff run signoff/tcam_cells.toml
ff, 1.98 V, -40 C, least of 40 samples  278.1 mV  signoff run signoff/tcam_cells.toml
ss, 1.62 V, 100 C                       368.1 mV  signoff run signoff/tcam_cells.toml
ff, 1.98 V, -40 C                       366.0 mV  signoff run signoff/tcam_cells.toml
ss, 1.62 V, -40 C                       381.4 mV  signoff sim ... --corner ss --at temp=-40
ff, 1.62 V, 100 C                       299.6 mV  signoff sim ... --corner ff --at temp=100 --at vdd=1.62
sf, 1.80 V, 27 C                        294.4 mV  signoff sim signoff/study/crossings.toml ... --corner sf
fs, 1.80 V, 27 C                        430.3 mV  signoff sim signoff/study/crossings.toml ... --corner fs
======================================  ========  ========================================================

The last four rows are the crossings that the operating range allows, run once by hand
and not in CI, before the chain devices were widened; the latches did not change.

tcam_nand_pair_2x2
------------------

Four pairs, two bit positions wide and two rows high, placed by the same abutment that a
bank uses. Its schematic (``xschem/tcam_nand_pair_2x2.sch``) chains bit 0 into bit 1 in
each row, with the middle chain nodes (ML0_R0_MID and so on) internal. Port names carry
the row (``_R0``, ``_R1``) or the bit position (``_B0``, ``_B1``). Its figures are
tcam_nand_pair_2x2.area_um2 (258.8 um2) and tcam_nand_pair_2x2.wiring_fF (107.3 fF) in
the same sign-off run.

Chain check
~~~~~~~~~~~

The bench ``benches/chain_nand.py`` (``pipit_tcam.sim.chain_check``) runs on the extracted
2x2 at tt, ss and ff. Each row gives two chains of two cells, one for each column. The
bench adds to the left end of every chain what the starter cell will give it: a starter
nfet (W = 0.84 um, gate EVAL) and a precharge pfet (W = 0.42 um, gate PCHB). Each search
cycle lasts 6 ns. The search lines switch at 1.0 ns with 0.1 ns edges, PCHB releases the
precharge at 1.5 ns, EVAL rises at 1.7 ns as a 20 ps step and the far ends are sampled at
4.9 ns. A far end below VDD/2 reads as a match.

=============  =======  ========  ========  ========
chain          word     key 01    key 11    key 00
=============  =======  ========  ========  ========
row 0, col 0   01       match     miss b0   miss b1
row 0, col 1   11       miss b0   match     miss
row 1, col 0   00       miss b1   miss      match
row 1, col 1   X1       match     match     miss b1
=============  =======  ========  ========  ========

Words and keys are written bit 0 first. The set holds a one-bit mismatch of each polarity
at both bit positions (stored 0 searched 1, and stored 1 searched 0) and a stored don't care
searched with 0 and with 1. ``chain_errors`` counts far ends on the wrong side of VDD/2,
and matches whose far end is low without having fallen after EVAL.

The fall time of chain (row 0, column 0) in the first cycle is compared with a hand
estimate at tt. The switching resistance of a chain device is the mean of V/I while its
drain falls from VDD to VDD/2, with its gate at VDD, from a DC sweep of the kit's nfet at
the extracted W and L. Each chain node's capacitance is the charge that a source delivers
while it ramps the node from VDD to VDD/2, with every chain device off. The Elmore sum
of the starter and the two match devices gives the time constant, and the node falls to
VDD/2 in ln(2 V0 / VDD) time constants, where V0 is its level when the starter fires.

======================================  =========  =========  =========
figure (signoff run of tcam_cells)      tt         ss         ff
======================================  =========  =========  =========
chain_errors                            0          0          0
slowest far-end fall                    77.3 ps    127.4 ps   49.5 ps
switching resistance, bench starter     3590 ohm   5302 ohm   2577 ohm
switching resistance, chain device      2322 ohm   3362 ohm   1713 ohm
node capacitance, left end              2.75 fF    2.95 fF    2.54 fF
node capacitance, middle                5.79 fF    6.10 fF    5.47 fF
node capacitance, far end               3.62 fF    3.75 fF    3.50 fF
Elmore estimate of chain (0, 0)         54.9 ps
simulated over estimate                 1.41
highest chain-node voltage, pairs       1.897 V    1.710 V    2.080 V
highest voltage of the starter node     1.963 V    1.768 V    2.158 V
======================================  =========  =========  =========

The estimate takes each device's resistance with its source grounded. The device next to
the far end discharges through a middle node that has not yet fallen, so it conducts with
less gate drive and with body effect, which the estimate does not see. The row holds the
ratio within a factor of 1.5 either way at tt.

The highest chain-node voltage is the precharge level plus the lift that the precharge
release leaves on a floating node. PCHB keeps rising after the precharge pMOS has turned
off, and the rest of its swing couples through the pMOS gate-drain overlap into the chain
node. The lift is about 0.10 V on the pairs' nodes at tt and at ff. The first node of the
chain is lifted further, by the EVAL step through the starter's gate-drain overlap before
the starter conducts. The search lines switch while the precharge is still on, so their
kick through the compare node does not remain on the chain. The kit gives nfet_01v8 for
drain-source voltages up to 1.95 V, and at ff the pairs' nodes reach 2.08 V, from a 1.98 V
supply that is itself above that bound. The stretch row chain_nand_peak prints it against
1.95 V in every run. This bench keeps its 20 ps EVAL step, which the Elmore comparison
assumes; the row bench drives the slower edges of the bank's drivers (design review R14).

The bench's own starter is one 0.84 um device, so widening the chain devices from 0.84 um
to 1.26 um left this two-cell fall slightly slower (76.5 ps before at tt): the starter
dominates a two-cell chain, and the wider devices add capacitance. The longer chains of
the rows are faster (see tcam_nand_row8).

tcam_nor_cell
-------------

The cell is the 16-transistor NOR ternary cell of "A Power Efficient Improved NOR-Type
TCAM Design using OR-Type Match-Line Segment" (Section II-B). It holds X and Y in two 6T
latches and has two pull-down stacks on the match line ML. The MSL stack is a device with
gate SL on ML in series with a device with gate X to VSS, and the MSLB stack is a device
with gate SLB on ML in series with a device with gate Y to VSS. The search-line device of
each stack sits on ML. ML is precharged high outside the cell, and a conducting stack is a
mismatch.

======  ===  ===  =============================
stored  X    Y    discharges ML
======  ===  ===  =============================
0       1    0    when SL = 1
1       0    1    when SLB = 1
X       0    0    never
======  ===  ===  =============================

Both search lines are low during precharge and idle, so no stack conducts. Both search
lines low during evaluation is a global mask of the bit.

Ports
~~~~~

===========  =====  ===================================================
port         layer  function
===========  =====  ===================================================
WL           met3   word line of both latches
SL, SLB      met2   search line pair of the bit
BLX, BLXB    met2   bitline pair of the X latch (BLX to X, BLXB to XB)
BLY, BLYB    met2   bitline pair of the Y latch (BLY to Y, BLYB to YB)
ML           met3   match line, shared along the word
VDD          met1   rail along the top edge
VSS          met1   rail along the bottom edge
===========  =====  ===================================================

Devices
~~~~~~~

All devices have L = 0.15 um.

=====================  =========  ======  ==========================================
device                 type       W (um)  connection
=====================  =========  ======  ==========================================
latch pull-down (x4)   nfet_01v8  0.64    X and Y latches
latch pull-up (x4)     pfet_01v8  0.42    X and Y latches
access (x4)            nfet_01v8  0.42    gate WL
search (x2)            nfet_01v8  0.42    ML to NSL (gate SL), ML to NSLB (gate SLB)
storage (x2)           nfet_01v8  0.42    NSL to VSS (gate X), NSLB to VSS (gate Y)
=====================  =========  ======  ==========================================

The latches are sized as in the NAND pair, for the same read margin.

Layout
~~~~~~

The cell is drawn by ``pipit_tcam.cells.nor_cell`` with the latch of the NAND pair. From left to
right it holds the X latch, one nMOS strip with both stacks and the Y latch. The strip reads
VSS, X, SL, ML, SLB, Y, VSS, with no contact between the devices of a stack and one ML
contact shared by both stacks. The X latch is placed with X on its right and the Y latch
with Y on its left, so both storage nodes reach their stack gates in local interconnect.
The word-line poly runs under both latches and the strip, and it is strapped to WL in met3
once per cell. ML is a met3 track above WL. A substrate tap sits in the VSS rail and a well
tap in the VDD rail.

Cells abut left to right at a pitch of 7.24 um, with ML, WL and the rails continuous.
Rows abut at 3.80 um with every other row mirrored, so neighbouring rows share a rail and
the n-wells of two rows merge along their shared VDD rail.

Figures
~~~~~~~

The figures come from ``signoff run signoff/tcam_cells.toml`` as run by CI.

===================================  ===========  ============================================
figure                               value        run
===================================  ===========  ============================================
tiling pitch area                    27.51 um2    7.24 um by 3.80 um, from the generator
area (bounding box of all layers)    31.97 um2    tcam_nor_cell.area_um2, stretch row 40 um2
wiring capacitance                   11.2 fF      tcam_nor_cell.wiring_fF
read SNM, least of 40 samples at tt  261.7 mV     read_snm_nor, row limit 90 mV
read SNM at tt, ss and ff            365.9 mV     read_snm_nor_corners, least at ff
===================================  ===========  ============================================

The bench ``benches/snm_nor.sp`` works as the pair's, on the X latch (forcing X, then XB)
and on the Y latch (forcing Y, then YB).

tcam_nor_cell_2x2
-----------------

Two words of two bits. The cells abut left to right along ML and WL, and row 1 is mirrored
so that the two rows share the VDD rail. Port names carry the row (``_R0``, ``_R1``) or the
bit position (``_B0``, ``_B1``). Its area figure is 118.2 um2.

Match-line check
~~~~~~~~~~~~~~~~

The bench ``benches/match_nor.py`` (``pipit_tcam.sim.match_check``) runs on the extracted 2x2
at tt, ss and ff. The bench precharges each match line through its own pfet (W = 0.42 um,
gate PCHB), as the main-bank precharge cell will. Each cycle lasts 4 ns. PCHB releases the
match lines at 1.0 ns, the search lines switch at 1.2 ns as a 20 ps step and the match lines
are sampled at 3.5 ns. A match line above VDD/2 reads as a match.

=========  =======  ========  =========  =========
row        word     key 01    key 11     key 00
=========  =======  ========  =========  =========
0          01       match     miss b0    miss b1
1          X1       match     match      miss b1
=========  =======  ========  =========  =========

Row 0 loses its match line to a stored 0 searched with 1 and to a stored 1 searched with
0. Row 1 keeps its match line through its don't care with either key bit.

The discharge of row 0 in the second cycle is compared with the 0.69 RC estimate of "A
Power Efficient Improved NOR-Type TCAM Design using OR-Type Match-Line Segment" (Section
III-B) at tt. R is the sum of the switching resistances of the two stack devices, each
from a DC sweep of the kit's nfet at the extracted W and L, and C is the match-line
capacitance, measured as for the chain nodes with both search lines of every bit low. As
for the chain, the line falls to VDD/2 in ln(2 V0 / VDD) time constants from its level V0
when the search lines switch.

======================================  =========  =========  =========
figure (signoff run of tcam_cells)      tt         ss         ff
======================================  =========  =========  =========
ml_errors                               0          0          0
slowest one-bit mismatch discharge      47.8 ps    82.5 ps    31.2 ps
stack resistance (two devices)          15332 ohm  24948 ohm  10358 ohm
match-line capacitance                  3.85 fF    3.94 fF    3.78 fF
0.69 RC estimate                        46.3 ps
simulated over estimate                 1.03
======================================  =========  =========  =========

tcam_precharge
--------------

The precharge and sense of one main-bank word, placed at the right end of its row of
tcam_nor_cell. A pMOS with gate PREB charges ML while PREB is low, following the
conventional precharge of "A Power Efficient Improved NOR-Type TCAM Design using OR-Type
Match-Line Segment" (Section III). A sense inverter drives MLB and an output inverter
drives MLS, so MLS is a full-swing copy of ML (high for a match) that the bank enable
latches. A weak pMOS keeper with gate MLB holds a matching line high against the
leakage of the stacks once PREB is released, and lets go as soon as a conducting stack
pulls ML through the sense inverter's threshold.

======  =====  ===========================================================
port    layer  function
======  =====  ===========================================================
PREB    met2   precharge, active low; runs the full height from row to row
ML      met3   match line, at the height of the NOR cell's ML
MLS     met3   sense output, high for a match; leaves on the right edge
VDD     met1   rail along the top edge
VSS     met1   rail along the bottom edge
======  =====  ===========================================================

=============  =========  ======  ======  ===================================
device         type       W (um)  L (um)  connection
=============  =========  ======  ======  ===================================
precharge      pfet_01v8  0.84    0.15    VDD to ML, gate PREB
keeper         pfet_01v8  0.42    0.45    VDD to ML, gate MLB
sense          pfet_01v8  0.84    0.15    inverter from ML to MLB
sense          nfet_01v8  0.42    0.15
output         pfet_01v8  0.84    0.15    inverter from MLB to MLS
output         nfet_01v8  0.42    0.15
=============  =========  ======  ======  ===================================

The cell is drawn by ``pipit_tcam.cells.precharge`` with the stick router of the logic
cells, on the NOR cell's 3.8 um height and rails, and is 3.96 um wide. Its n-well starts
at the NOR cell's well edge, so the two wells join. The 3.8 um row leaves three metal 1
tracks, which is why the devices are no wider: a 1.26 um sense pMOS or a 0.84 um output
nMOS does not route.

tcam_precharge_replica
~~~~~~~~~~~~~~~~~~~~~~

The same cell with one more device, an nMOS of 0.42 um by 0.45 um with its gate on ML
and both terminals on VSS. It loads the replica's match line, so that the replica row
senses after the slowest one-bit mismatch of a real word (see the sense check below).
Its frame, width and ports are those of tcam_precharge.

tcam_nor_replica, tcam_nor_replica_idle
---------------------------------------

The replica row of the main bank is built from two variants of tcam_nor_cell, drawn by
the same generator with the same frame and ports. In tcam_nor_replica both X and Y are
strapped to VDD in local interconnect, so one stack conducts in every search whatever
the key. In tcam_nor_replica_idle both are strapped to VSS, a wired don't care. Neither
depends on how its latches power up, and the replica row's word line stays low.

tcam_nor_sense
--------------

One main-bank word and the replica row, as the bank places them: four tcam_nor_cell and
a tcam_precharge on the bottom row, and above it, mirrored onto the shared VDD rail,
tcam_nor_replica at bit 0, tcam_nor_replica_idle at bits 1 to 3 and a
tcam_precharge_replica. The replica's mismatch sits at bit 0, farthest from its sense.
Both rows share PREB and the search lines and bitlines of each bit (``_B0`` to ``_B3``).
The replica row's ports carry ``_REPLICA``, and its instances are named ``xreplica``.
The cell is 32.92 um by 7.60 um.

Sense check
~~~~~~~~~~~

The bench ``benches/main_sense.py`` (``pipit_tcam.sim.main_sense_check``) runs on the
extracted cell. Each deck presets the word's latches only. Each cycle lasts 4 ns: PREB
rises at 1.0 ns, the search lines rise at 1.2 ns with 100 ps edges, and fall at 3.0 ns,
and PREB falls at 3.2 ns. Each MLS drives 5 fF. The decks store 0110, 1001 and X10X (bit
0 first) and search a full match, every one-bit mismatch of the first two words (each
bit position with each polarity) and both values of the don't-care bits.

==================  =====================================================================
figure              definition
==================  =====================================================================
sense_errors        a match whose MLS falls below VDD/2 during the evaluation, a mismatch
                    whose MLS is above VDD/2 at 2.9 ns, or a replica MLS that does not fall
precharge_ns        PREB fall to a discharged match line at 90% of VDD, slowest
sense_mismatch_ns   search-line rise to MLS fall, both at VDD/2, slowest one-bit mismatch
sense_replica_ns    the same for the replica row, fastest over every search
replica_margin      sense_replica_ns over sense_mismatch_ns
==================  =====================================================================

The replica is taken at its fastest so that the margin holds for every key.

======================================  =========  =========  =========
figure (signoff run of tcam_cells)      tt         ss         ff
======================================  =========  =========  =========
sense_errors                            0          0          0
precharge_ns                            0.272      0.354      0.219
sense_mismatch_ns                       0.359      0.602      0.237
sense_replica_ns                        0.365      0.611      0.242
replica_margin                          1.018      1.016      1.021
======================================  =========  =========  =========

Without its load device the replica row matches the word's slowest one-bit mismatch to
within a few picoseconds, because ML is a metal 3 line and the position of the
mismatching cell hardly matters. The load gives a margin near 2% at every corner, about
6 ps at tt and 10 ps at ss, which delays the strobe by no more than that. At ss the
one-bit mismatch takes 0.60 ns against the 0.4 ns that the time budget allows the main
match line.

tcam_starter
------------

The starter begins the chain of each column of a half word. An nMOS with gate EVAL pulls
the first chain node low when the bank evaluates, and a pMOS with gate PCHB precharges
that node, so the first node is restored in every precharge like every other chain node.
Starter A sits at the left end of a row and starter B, the same cell mirrored, at its
right end.

======  =====  ============================================================
port    layer  function
======  =====  ============================================================
EVAL    met2   evaluate, high while the bank searches; runs the full height
PCHB    met3   chain precharge, active low
ML0     met1   first chain node of column 0, on the edge that meets pair 0
ML1     met1   first chain node of column 1
VDD     met1   rail along the middle
VSS     met1   rails along the bottom and top edges
======  =====  ============================================================

=========  =========  ==========  ============================
device     type       W (um)      connection
=========  =========  ==========  ============================
MEVAL0, 1  nfet_01v8  1.68        ML to VSS, gate EVAL
MPCH0, 1   pfet_01v8  0.42        VDD to ML, gate PCHB
=========  =========  ==========  ============================

All devices have L = 0.15 um. The EVAL device is drawn as two 0.84 um fingers on the
chain's own diffusion: its drain column is the L contact column of the pair it abuts,
drawn exactly as the pair draws it. It is twice as wide as a chain device, because it
drives the whole half word, and a wider starter barely speeds the chain, whose own
devices dominate its delay. The cell is 1.245 um wide.

tcam_repeater
-------------

The repeater sits in the middle of every half word, between cells n/2 - 1 and n/2. Its
input node is the last chain node of the first half and its output node the first chain
node of the second half. Both nodes have their own precharge pMOS. An inverter turns the
falling input into a rising gate node G, which turns on the pull-down nMOS of the output
node, so the second half starts discharging as soon as the first half has matched. The
inverter pMOS (MPU) is the repeater pull-up. A mismatch in the first half leaves the
input precharged, and the output node and the rest of the chain stay high at no cost.

========  =====  ===========================================
port      layer  function
========  =====  ===========================================
PCHB      met3   chain precharge, active low
ML0L      met1   input node of column 0, on the left edge
ML0R      met1   output node of column 0, on the right edge
ML1L      met1   input node of column 1
ML1R      met1   output node of column 1
VDD, VSS  met1   rails
========  =====  ===========================================

======  =========  ======  ==============================
device  type       W (um)  connection
======  =========  ======  ==============================
MPI     pfet_01v8  0.42    VDD to MLL, gate PCHB
MPO     pfet_01v8  0.42    VDD to MLR, gate PCHB
MPU     pfet_01v8  1.26    VDD to G, gate MLL (pull-up)
MPN     nfet_01v8  0.42    G to VSS, gate MLL
MPD     nfet_01v8  1.68    MLR to VSS, gate G (pull-down)
======  =========  ======  ==============================

All devices have L = 0.15 um, and each column has one of each. The pull-down is drawn as
two 0.84 um fingers whose drain column is the L column of the next pair, as in the
starter, and the pull-up as two 0.63 um fingers. The cell is 2.735 um wide.

Sizing
~~~~~~

The pull-up and pull-down were sized at ss, where the chain budget is set, with a probe
run while sizing and not kept: an extra-bank word of extracted pairs (then with 0.84 um
chain devices) and the starter, repeater and partial match as netlists. The repeater delay
is the time from the input's fall through VDD/2 to the output's.

==================  ==================  ==============
pull-up W (um)      pull-down W (um)    delay at ss
==================  ==================  ==============
0.42                1.68                130 ps
0.84                1.68                87 ps
1.26                1.26                69 ps
1.26                1.68                73 ps
1.26                2.52                83 ps
1.68                1.68                67 ps
==================  ==================  ==============

A wider pull-down loads G more than it speeds the output, because the output node is
shared with the next pair's chain and its own capacitance is small. A pull-up wider than
1.26 um gains only a few picoseconds and adds its gate to the input node, which is a chain
node and slows the half word before it. The inverter's nMOS stays at the minimum width,
which puts its switching level high, so the repeater starts on the early part of the
input's fall.

Delay row
~~~~~~~~~

The bench ``benches/repeater.sp`` drives the extracted repeater as the row does. Its input
falls through a pair whose own input is pulled low by a step, and its output drives four
matching pairs and a partial match, the second half word of the extra bank. It prints the
slower column's delay as ``repeater_delay_ns``.

The limit of the row ``repeater_delay`` was set before any fault was run, from the
repeater's share of the chain budget. The chain budget of 0.8 ns at ss covers two half
words, which are RC ladders, and two single gate stages, the repeater and the partial
match. A single gate stage is given the delay of one fan-out-of-4 inverter at ss, the
usual unit of one stage of logic, which the row bench measures as ``row_fo4_ns`` with the
kit's devices (pfet 0.84 um over nfet 0.42 um). It is 0.1033 ns at ss, so the limit is
0.10 ns. The sizing probe above includes the minimum-width pull-up, but the limit comes
from the fan-out-of-4 delay, not from that probe. The fault ``repeater_pullup_min_cell``
(tests/faults) shrinks the pull-up to 0.42 um in the generator and the schematic.

==========================================  ==========  ==========  ==========
figure                                      tt          ss          ff
==========================================  ==========  ==========  ==========
repeater_delay_ns, repeater bench           0.0486      0.0732      0.0327
repeater delay inside the extra-bank row    0.0655      0.0981      0.0434
fan-out-of-4 delay (row_fo4_ns)             0.0703      0.1033      0.0522
==========================================  ==========  ==========  ==========

The figures are in ns and come from ``signoff run signoff/tcam_cells.toml``. In the same
run the fault copy with the 0.42 um pull-up failed the row: its delay was 0.128 ns at ss
against the limit of 0.10 ns.

Inside the row the repeater's input falls at the end of a half word, more slowly than in
the bench, and the delay is longer. At ss it is 0.0981 ns in the extra-bank row,
just inside the limit that the bench holds.

tcam_partial_match
------------------

The partial match joins the two half words of a word. For each column it takes the
chain ends of block A (left edge) and block B (right edge, carried through the main
match), and P is their NOR, so P rises only when both halves matched. Each chain end
has its own precharge pMOS and a weak keeper: an inverter of the chain end drives a
long pMOS that holds a mismatched end high for as long as the bank stays in evaluation,
and lets go once the chain pulls the end below the inverter's switching level.

==========  =====  ==========================================================
port        layer  function
==========  =====  ==========================================================
PCHB        met3   chain precharge, active low
ML0A, ML1A  met1   chain ends of block A, on the left edge
ML0B, ML1B  met1   chain ends of block B, on the right edge at the R track
P0, P1      met1   partial match of column 0 and column 1, on the right edge
VDD, VSS    met1   rails
==========  =====  ==========================================================

=============  =========  ============  =============================================
device         type       W/L (um)      connection
=============  =========  ============  =============================================
MPA, MPB       pfet_01v8  0.42/0.15     VDD to the chain end, gate PCHB
MKPA, MKNA     inverter   0.42, 0.42    chain end A to KA (and B to KB)
MKA, MKB       pfet_01v8  0.42/1.0      VDD to the chain end, gate KA or KB (keeper)
MOPA, MOPB     pfet_01v8  1.68/0.15     in series from VDD to P, gates ML A and ML B
MONA, MONB     nfet_01v8  0.42/0.15     P to VSS, gates ML A and ML B
=============  =========  ============  =============================================

Every row of the table holds for each column. The series pMOS are wide and the nMOS
narrow, which raises the NOR's switching level, so P starts to rise on the early part of
the slow fall at the end of a chain. The cell is 6.89 um wide.

tcam_main_match
---------------

The main match captures P0 and P1 on the rising edge of the bank strobe STB2 and holds
MLOUT0 = P0 and MLOUT1 = P1 and not P0 until the next strobe, so column 0 has priority
and MLOUT1 cannot glitch when P1 resolves before P0. CLR, asserted high, clears both
outputs at once in either phase of STB2; a bank that is not enabled in a cycle is cleared
instead of strobed.

===========  =====  ===================================================================
port         layer  function
===========  =====  ===================================================================
P0, P1       met1   partial matches, on the left edge
STB2         met2   bank strobe, a pulse; runs the full height
CLR          met2   clear, active high; runs the full height
ML0B, ML1B   met1   chain ends of block B, carried from the right edge to the left edge
MLOUT0, 1    met3   match outputs, on the right edge; the row carries them to its end
VDD, VSS     met1   rails
===========  =====  ===================================================================

Each output has a positive-edge flip-flop of transmission gates. The master's data gate
is open while STB2 is low, and its loop is an inverter and a NOR with CLR in the
feedback path. The slave takes the master's output while STB2 is high, its loop is a NOR
with CLR and an inverter, and an output inverter drives MLOUT from the loop, so the load
on MLOUT does not slow the loop. Column 1's data is P1 and not P0, made by an inverter
and a NOR ahead of its flip-flop. Two inverters drawn as two fingers each (1.68 um over
0.84 um) make CKB and CK from STB2. The cell has 54 devices and is 10.825 um wide.

The master's clear sits in its feedback gate rather than in its forward path, because a
clear in the master's forward NOR left the master holding 1 when CLR fell while STB2 was
high, and both outputs then rose. The slave must settle while STB2 is high. In a
simulation of the extracted cell alone with 20 fF on MLOUT, made while the cell was
designed and not part of CI, a strobe of 0.28 ns captured at ss and 0.25 ns did not; at
tt 0.175 ns captured and at ff 0.15 ns. The timing generator must therefore give STB2 at
least 0.3 ns at ss, which an edge detector whose delay chain slows with the corner does.
The row bench models this with a strobe 3.5 fan-out-of-4 delays wide.

tcam_nand_row6, tcam_nand_row8
------------------------------

A row holds two words of one NAND bank, column 0 and column 1, each split into block A
and block B of n cells, with n = 6 in a sub-bank (12-bit words) and n = 8 in the extra
bank (16-bit words). Both rows are made by one generator (``pipit_tcam.cells.row``) from
the block length, and their schematics by one drawing (``pipit_tcam.sheets.row``), which
shares no code with the generator. From left to right a row reads:

    starter A | A0 .. A(n/2 - 1) | repeater | A(n/2) .. A(n - 1) | partial match | main match | B(n - 1) .. B(n/2) | repeater | B(n/2 - 1) .. B0 | starter B

Block B, its repeater and starter B are mirrored left to right, so every block's chain
runs from its starter towards the middle of the row. Key bit k is held in cell A(k) for
k < n and in cell B(k - n) for k >= n, so cell 0 of each block is the one next to its
starter. The row is 120.955 um (row6) and 152.715 um (row8) long and 7.60 um
high.

==================  =====  ================================================================
port                layer  function
==================  =====  ================================================================
VDD, VSS            met1   rails
WL0, WL1            met3   word lines of column 0 and column 1, the whole row
PCHB                met3   chain precharge, active low, the whole row
EVAL                met2   evaluate, one piece in each starter, joined by the bank
STB2, CLR           met2   strobe and clear of the main match
MLOUT0, MLOUT1      met3   match outputs, from the main match to the right end
SL_Bk, SLB_Bk       met2   search lines of key bit k
BLV_Bk .. BLMB_Bk   met2   value and mask bitlines of key bit k
==================  =====  ================================================================

The supplies lead the port list. ngspice 45 drops a subcircuit port that shares its name
with a parameter once the port stands 100th or later, and leaves the net inside
unconnected without a message; signoff's model header defines the parameter vdd, and
the 16-bit row has 106 ports. The row bench refuses a port list that would meet this.

Search check
~~~~~~~~~~~~

The bench ``benches/row_nand.py`` (``pipit_tcam.sim.row_check``) runs on the extracted row
at tt, ss and ff, with ``--block 6`` or ``--block 8``. It drives PCHB, EVAL, the search
lines, STB2 and CLR from sources in the order the timing generator will, with the word
lines low and the bitlines at VDD. Stored contents are set by initial conditions on both
nodes of every storage latch, and the outputs drive 10 fF each.

=================  ==========  ================================================
event              time (ns)   edge
=================  ==========  ================================================
search lines on    0.1         0.1 ns
precharge off      0.4         0.3 ns (PCHB rises)
EVAL on            0.7         0.3 ns
STB2 pulse         2.3         0.05 ns, 3.5 fan-out-of-4 delays wide
EVAL off           2.85        0.3 ns, with the search lines
precharge on       3.05        0.3 ns
next search        3.5
=================  ==========  ================================================

The precharge and EVAL edges are slow because the bank's drivers load every row, and a
fast edge kicks the floating chain nodes further above the supply (design review R14).
The bench first measures the fan-out-of-4 delay of the corner and sets the strobe width
from it. Each output is sampled 0.1 ns before the next search starts and again 0.1 ns
before the next strobe, so that it must hold across the next precharge and evaluation.

The searches come in four decks, each with its own stored words (written bit 0 first):

====  ==========================  ==========================  ===========================================
deck  column 0                    column 1                    searches
====  ==========================  ==========================  ===========================================
a     0101...                     1010...                     both full matches, each followed by a miss
                                                              at cell A0 and at cell B0, and a one-bit
                                                              miss at every other bit of each word
b     1010...                     0101...                     both full matches and a one-bit miss at
                                                              every bit of each word
c     X at every bit              1 at every bit              all ones (both match, column 0 wins), a
                                                              clear, all zeros, a clear
d     0 at every bit              X at every bit              all ones (column 1 matches through its
                                                              don't cares), a clear, all zeros
====  ==========================  ==========================  ===========================================

Decks a and b together hold a one-bit mismatch of each polarity at every bit position of
both words. Column 1 is searched only with keys that column 0 misses, so its result is
visible at MLOUT1 (design review R17). A full match followed by a miss at the cell next to
the starter is R1's case for both blocks of both words. The row has 61 (row6)
and 77 (row8) searches and clears in all.

The bench prints:

=========================  ====================================================================
figure                     meaning
=========================  ====================================================================
row_errors                 outputs on the wrong side of VDD/2 at either sample, full matches
                           whose P did not rise before the strobe, and storage nodes on the
                           wrong side of VDD/2 at the end of a deck
row_match_ns               slowest EVAL 50% to P 50% over every full match
row_repeater_ns            slowest repeater input 50% to output 50% over every full match
row_precharge_ratio        lowest chain-end level when PCHB rises, over VDD
row_peak_v                 highest voltage of any chain node after the warm-up
row_energy_fj              mean energy of a search of deck a, split into the search lines,
                           the chain precharge and the rest (_search_lines, _chain_precharge,
                           _rest); also per stored bit of the row (row_energy_bit_fj)
row_fo4_ns                 fan-out-of-4 delay of the corner
row_elmore_ns, _ratio      at tt, the hand estimate and row_match_ns over it
row_energy_line_ratio      at tt, search-line energy over its hand calculation
=========================  ====================================================================

A source's energy is the charge it pushes out of its plus terminal times VDD, which is
what a CMOS driver would draw from its supply. The supply's energy in the window from
PCHB rising to PCHB falling is counted as the rest, and from PCHB falling to its next
rise as chain precharge.

Figures
~~~~~~~

The figures come from ``signoff run signoff/tcam_cells.toml``.

=================================  ===========  ===========  ===========
figure                             tt           ss           ff
=================================  ===========  ===========  ===========
row6 row_errors                    0            0            0
row8 row_errors                    0            0            0
row6 row_match_ns                  0.496        0.771        0.326
row8 row_match_ns                  0.636        1.010        0.415
row6 row_precharge_ratio           1.013        1.014        1.011
row8 row_precharge_ratio           1.013        1.014        1.011
row6 row_peak_v                    1.964        1.768        2.148
row8 row_peak_v                    1.961        1.768        2.153
row6 row_energy_fj                 1088         895          1291
row8 row_energy_fj                 1301         1072         1551
=================================  ===========  ===========  ===========

Energy of one search at tt, in fJ:

============  =============  ===============  ======  =======  ==============
row           search lines   chain precharge  rest    total    per stored bit
============  =============  ===============  ======  =======  ==============
row6          379            286              423     1088     45.3
row8          502            330              468     1301     40.7
============  =============  ===============  ======  =======  ==============

The row ``row8_match`` holds the extra-bank row's slowest full match against the chain's
0.8 ns share of the search budget at ss, and it is not met: the best figure is 1.010 ns.
The two half words alone take about 0.75 ns at ss from EVAL to the far chain end (0.752 ns
in a probe of the extracted cells made while the chain devices were widened, not kept), so
the budget cannot be met by the periphery. These attempts were made, each on the extracted row
at ss unless stated:

=========================================================  ==========================  ===============
attempt                                                    run                         row_match_ns
=========================================================  ==========================  ===============
chain devices 0.84 um, partial-match NOR pMOS 1.68 um      signoff sim of row8 at ss   1.14 ns
chain devices 1.26 um (tcam_nand_pair above)               signoff run of tcam_cells   1.010 ns
inverted chain ends into a NAND and an inverter in place   netlist probe of the        0.95 ns against
of the NOR, on the 1.26 um extracted pairs                 partial match, not kept     0.96 ns (NOR)
=========================================================  ==========================  ===============

The sub-bank row, with 6-cell blocks, takes 0.771 ns at ss.

Hand check
~~~~~~~~~~

At tt the bench compares row_match_ns with an Elmore estimate of block A of column 0,
from EVAL through the repeater to P, as the chain check does for the 2x2. The estimate
is the sum of four stages: the starter and the first half word as one RC ladder, the
repeater's pull-up charging G, the repeater's pull-down and the second half word, and
the partial match's series pMOS charging P. Each device's resistance is its switching
resistance from a DC sweep of the kit's device at the extracted W and L (a pMOS over its
source-drain voltage from VDD to VDD/2). Each chain node's capacitance is the charge a
source delivers while it ramps the node from VDD to VDD/2 with every chain device off.
G and P are driven by gates, which cannot be ramped against their drivers, so their
capacitance is read from the imaginary part of the node admittance at 1 GHz with the node
held at VDD/2. A chain stage falls from the level its far node holds when EVAL fires, which
the precharge release lifts above the supply; a gate stage rises from the other rail.

The search-line energy is compared with its hand calculation, the capacitance of one
search line times VDD squared for each bit, because exactly one line of each bit rises in
every search of deck a and every rising line carries one compare node. The line's
capacitance is the charge a source delivers while it ramps search line 0 from 0 to VDD
with EVAL high, so that the match device the line turns on is inverted as in a search.

============================================  ================  ================
figure at tt                                  row6              row8
============================================  ================  ================
Elmore estimate of block A                    0.331 ns          0.445 ns
row_match_ns over the estimate                1.502             1.431
chain end capacitance (ramp)                  18.31 fF          18.31 fF
inner chain node capacitance (ramp)           5.81 to 6.43 fF   5.80 to 6.43 fF
G and P capacitance (admittance)              3.73 and 9.43 fF  3.73 and 9.43 fF
search line capacitance                       8.20 fF           8.20 fF
search-line energy over its hand calculation  1.189             1.182
============================================  ================  ================

The estimate falls short because each stage is driven by the slow tail of the one before,
which a step input does not have, and the chain end carries the partial match's gates,
whose drains swing while it falls. For the sub-bank row it falls short by 1.502, just past
the factor of 1.5 that the row ``row6_elmore`` allows, and that row is listed as unmet in
signoff/pending. The first run of the bench took every stage from VDD and gave 1.544; the
lifted start level, which the 2x2 chain check already uses, was added after that run. The measured search-line energy is above the hand
calculation because the match devices also charge their inversion layer through the
search line when the chain discharges under them.

tcam_sl_driver
--------------

The driver sits below a bank column and drives the search-line pair of one bit:
SL = KEY and EN, SLB = (not KEY) and EN, so both lines are low while EN is low. An
inverter makes KB from KEY, two NAND gates with EN next to their outputs make SLN and SLBN,
and two inverters drive the lines. The same cell, with KEY tied high, drives the replica
search line of a NAND bank.

========  =====  ==================================================================
port      layer  function
========  =====  ==================================================================
KEY       met2   key bit, from the bottom edge; set before EN rises
EN        met3   bank enable, across the whole width, shared by a bank's drivers
SL, SLB   met2   search lines, at the pair's own x, reaching the top edge
VDD       met1   rail along the bottom edge
VSS       met1   rail along the top edge, shared with the pair above
========  =====  ==================================================================

================  =========  ======  ============================================
device            type       W (um)  connection
================  =========  ======  ============================================
output pull-up    pfet_01v8  2.52    VDD to SL, gate SLN (SLB, gate SLBN)
output pull-down  nfet_01v8  1.68    SL to VSS, gate SLN (SLB, gate SLBN)
NAND enable       pfet_01v8  1.26    VDD to SLN, gate EN
NAND key          pfet_01v8  0.84    VDD to SLN, gate KEY (KB for SLBN)
NAND stack        nfet_01v8  0.84    SLN to N1, gate EN; N1 to VSS, gate KEY
key inverter      pfet_01v8  0.84    VDD to KB, gate KEY
key inverter      nfet_01v8  0.42    KB to VSS, gate KEY
================  =========  ======  ============================================

The output devices are drawn as two fingers each, because one logic row holds at most
1.26 um of pMOS and 0.84 um of nMOS in a finger. The cell is one logic row, 7.94 um by
5.15 um, turned upside down so that VSS lies on the top edge where the pair's own VSS
rail lies. Its substrate taps sit under the pair's taps, and no VSS contact column ends
under the word-line contact of the pair above. Metal 2 stays clear of the four bitlines
over the whole height, so the bitlines can pass through.

The output stage was sized at ss against the driver's 0.4 ns share of the search budget
for the longest search line, that of the extra bank (seven pairs). A wider pull-up gains
little, because the NAND stage that drives it then sets the delay, and it adds its gate
and drain to the energy of every search.

tcam_sl_driver_2x2 holds two drivers side by side at the pair pitch, as a bank places
them, and a second row mirrored about the shared VSS rail. It checks the abutment only:
the mirrored rows join SL and SLB at that edge, so each column's two drivers share one
SL and one SLB (ports ``SL_C0`` and so on), and EN runs across each row (``EN_R0``,
``EN_R1``). A bank never places a driver above another.

tcam_sl_column
~~~~~~~~~~~~~~

The driver with seven pairs stacked above it by abutment, as a bank column of the extra
bank places them (four rows, the replica row and a dummy row at each end; the pair in the
replica row's place is on the key's line here, as in tcam_nand_column, which a bank must
not keep). Its ports are the driver's, the four bitlines, and the word lines, PCHB and
chain nodes of each row (``_R0`` to ``_R6``).

Search-line check
~~~~~~~~~~~~~~~~~

The bench ``benches/sl_driver.py`` (``pipit_tcam.sim.sl_driver_check``) runs on the
extracted column at tt, ss and ff. The word lines are low, PCHB is high and the bitlines
are at VDD. Every chain node is held at VSS, so that each match device under a rising
compare node is inverted and the lines carry their heaviest load. The pairs store a mix
of 0, 1 and X in which SL reaches nine compare nodes and SLB five. KEY is set 0.4 ns
before EN rises, EN stays high for 1.3 ns, and each key value is searched once.

==================  ====================================================================
figure              meaning
==================  ====================================================================
sl_errors           lines on the wrong side of VDD/2 before EN falls and before the next
                    search, and storage nodes on the wrong side at the end
sl_delay_ns         slowest of the line rises after EN rises and the line falls after EN
                    falls, each from 50% to 50% (also sl_rise_ns and sl_fall_ns)
sl_energy_fj        energy of one search of one bit, from VDD and the KEY and EN sources
sl_hand_ratio       at tt, the rise of SL over its hand estimate
==================  ====================================================================

The hand estimate adds two stages of 0.69 R C, the NAND's two series nfets pulling SLN
down and the output pfets charging SL. Each R is the switching resistance of the kit's
device at the extracted size. Each C is weighed with a ramp in a copy of the column in
which the devices that drive the node are held off through their gates.

=====================  ==========  ==========  ==========
figure                 tt          ss          ff
=====================  ==========  ==========  ==========
sl_errors              0           0           0
sl_rise_ns             0.2131      0.2843      0.1733
sl_fall_ns             0.1562      0.2130      0.1228
sl_delay_ns            0.2131      0.2843      0.1733
sl_energy_fj           277.2       228.2       330.6
SL capacitance         63.59 fF
SLN capacitance        8.54 fF
hand estimate          0.1822 ns
sl_hand_ratio          1.170
=====================  ==========  ==========  ==========

The figures come from the signoff run of tcam_cells. The load of SL, 63.6 fF,
draws 206 fJ at tt when it charges once, and the rest of the energy goes into SLN, the
driver's own drains and the input gates.

tcam_nand_replica
-----------------

The replica pair is tcam_nand_pair with V tied to VDD and M tied to VSS in both columns,
in the schematic and in the layout, so its chain conducts whenever SL is high, as a full
match with no don't care, whatever its latches hold at power-up. The latches agree with
the ties (VB is low and MB high), so nothing fights, and the replica row keeps its word
lines low. With V high the compare node follows SL, so the replica row needs its own
search line, driven by a copy of the search-line driver with the key bit at 1, with SLB
low. No drawn cell gives it one yet (see tcam_nand_column).

The cell is drawn by the pair's generator with ``tied=True``. In each column an li strap
runs from the value latch's storage contact on the pMOS row into the VDD rail, and one
from the mask latch's storage contact on the nMOS row into the VSS rail, each with an mcon
on the rail. Nothing else changes, so the replica has the pair's frame, ports and
abutment, 7.94 um by 7.60 um.

tcam_nand_replica_row6, tcam_nand_replica_row8
----------------------------------------------

The replica rows are the rows of the sub-bank and of the extra bank with tcam_nand_replica
in place of every pair, made by the row generator and the row drawing with
``replica=True``. Starters, repeaters, partial match and main match are the row's own, so
the replica chain carries the same loads as a real one. The replica rows also bring out
P0 and P1 (met1, on the partial match's output pads), which drive the NAND whose falling
edge the strobe senses. The rows have the widths of the real rows (120.955 um and 152.715 um).

Replica check
~~~~~~~~~~~~~

The deck ``benches/replica_nand.sp`` is written by ``benches/replica_nand_deck.py`` from
``pipit_tcam.sim.replica_check``, and a test holds the committed deck to its output. For
each block length it holds three real rows and the replica row, all driven by the same
EVAL, PCHB and search-line sources with the row bench's timing, over two search cycles.
Each real row stores one word in both columns (all ones, all zeros, alternating) and is
searched with it, a full match with no don't care; its storage is preset with initial
conditions, and the replica's never. The replica's P0 and P1 drive a tcam_logic_nand2,
which drives tcam_strobe, as in the timing generator.

=================  ===========================================================================
figure             meaning
=================  ===========================================================================
replicaN_ns        EVAL 50% rise to the 50% fall of the NAND of the replica's P0 and P1, the
                   faster of the two cycles
realN_ns           EVAL 50% rise to the later of P0 and P1 rising, the slowest real row and
                   cycle
replicaN_margin    replicaN_ns over realN_ns, at least 1.0 at every corner
=================  ===========================================================================

A replica that is the real row itself would put the comparison on numerical noise. In
the bank the replica sits in the farthest row, which makes it slower, but a row bench
cannot show that, so the replica is measured after the NAND that the strobe uses, one
gate stage later than P.

=================  ========  ========  ========
figure             tt        ss        ff
=================  ========  ========  ========
replica6_ns        0.5770    0.8989    0.3786
real6_ns           0.4922    0.7644    0.3235
replica6_margin    1.172     1.176     1.170
replica8_ns        0.7188    1.1419    0.4679
real8_ns           0.6316    1.0026    0.4118
replica8_margin    1.138     1.139     1.136
=================  ========  ========  ========

The figures come from the signoff run of tcam_cells on the extracted cells. The slowest
real row stores all zeros at every corner, and the first cycle is the slower one.

Logic cells
-----------

The control logic, decoders and registers of the block are built from seven cells of the
project's own, drawn on one row height of 5.15 um with VSS on the bottom edge and VDD on
the top edge. Cells abut left to right in any order, and a second row mirrored about a
rail shares that rail and its well. Every device has the minimum length unless the table
says otherwise, and every pMOS body is VDD and every nMOS body VSS.

================  ===================  =================================================
cell              ports                function
================  ===================  =================================================
tcam_logic_inv    A, Y                 Y = not A
tcam_logic_nand2  A, B, Y              Y = not (A and B)
tcam_logic_nor2   A, B, Y              Y = not (A or B)
tcam_logic_latch  D, G, CLR, Q         transparent while G = 1; cleared while CLR = 1 and G = 0
tcam_logic_dff    D, CK, R, Q          captures D on the rising edge of CK; Q = 0 while R = 1
tcam_logic_delay  A, Y                 Y = A, delayed
tcam_logic_pulse  A, Y                 a pulse on Y after every rising edge of A
================  ===================  =================================================

The inverter is 0.84 um over 0.42 um. The NAND has two 0.84 um pMOS in parallel and two
0.84 um nMOS in series, and the NOR two 1.26 um pMOS in series and two 0.42 um nMOS in
parallel, with input A next to the output in both.

The latch and the flip-flop are built from clocked inverters (two 0.84 um pMOS over two
0.42 um nMOS in series, with the clocks on the devices next to the output). In the latch
an input clocked inverter, open while G = 1, drives node X, and the loop is a NOR of X and
CLR (node S) with a feedback clocked inverter from S back to X, open while G = 0. Two
inverters from S drive Q, so the load on Q does not slow the loop, and CLR reaches Q
through S in either phase of G. An internal inverter makes GB. The input clocked
inverter's nMOS are 0.84 um wide, because the least strobe the latch captures is set by
the fall of X through them. The latch has 18 devices.

The flip-flop is a master open while CK = 0 (input clocked inverter to node A, a NOR of A
and R to node B, feedback from B to A) and a slave open while CK = 1 (clocked inverter
from B to node C, a NOR of C and R to node E, feedback from E to C), with Q an inverter of
C and CKB an inverter of CK. With R = 1 both NORs give 0 and C settles at 1 in either
phase of CK, so Q = 0. It has 28 devices.

The delay cell is four inverters, the first and third with 0.30 um long devices. The
pulse cell is three inverters with 0.30 um long devices from A to D3, a NAND of A and D3
and an output inverter, so Y is high from the rise of A until the delayed, inverted copy
D3 falls. The 0.30 um length sets the strobe width (see tcam_strobe).

Each cell is drawn by ``pipit_tcam.cells.logic`` from a stick diagram: the nMOS row and
the pMOS row on common columns, diffusion slots and gate slots alternating. Local
interconnect runs only vertically, from a diffusion contact to its rail or to a
horizontal metal 1 track of its net, and every gate contact sits on its net's track.
Tracks are assigned by left-edge channel routing with vertical constraints
(``pipit_tcam.cells.logic_router``), which refuses a cell whose constraints cannot be met.
Where the crossed clocks of two clocked inverters would form a cycle, the clock takes a
second track, joined to the first through a column that contacts the same net in both
rows. The flip-flop needs the most tracks and sets the row height. Widths are multiples
of 0.36 um, the pitch on which every cell places its tap contacts and rail contacts, so
that the contacts of abutted cells coincide.

======================  ===========  ==========
cell                    width (um)   devices
======================  ===========  ==========
tcam_logic_inv          1.44         2
tcam_logic_nand2        2.16         4
tcam_logic_nor2         2.16         4
tcam_logic_latch        7.20         18
tcam_logic_dff          10.44        28
tcam_logic_delay        3.60         8
tcam_logic_pulse        5.76         12
======================  ===========  ==========

Each cell and a 2x2 array of it (``tcam_logic_inv_2x2`` and so on, the upper row mirrored
about VDD) are in tcam_cells. The array brings every pin of every instance out as a
port named by ``pipit_tcam.cells.logic_names.array_port`` (``A_R0C1`` is pin A of the
cell in row 0, column 1), which the schematic and the layout share.

tcam_strobe
-----------

The strobe turns the falling edge of a replica signal into a positive pulse, so that the
bank enables (STB1) and the match outputs (STB2) are captured on an edge and never
through a level: a latch open for a level strobe would still be open while the replica
precharges and would take the precharged values (design review R3). The block uses two,
STB1 from the main-bank replica and STB2 from each NAND bank's replica chain.

========  =====  ==============================================================
port      layer  function
========  =====  ==============================================================
REP       met3   replica signal; a pulse follows its falling edge
STB       met3   strobe pulse
VDD, VSS  met1   rails
========  =====  ==============================================================

It is built only from logic cells, left to right: the replica sense (an inverter, REP to
RS), the margin delay (tcam_logic_delay, RS to MD), the pulse generator
(tcam_logic_pulse, MD to PY), an inverter (PY to STBB) and three inverters in parallel
(STBB to STB) that drive the strobe line. The pulse lasts while the rising edge of MD runs
through the pulse cell's three slow inverters, so the width slows with the corner as the
capture latches do. The cells abut on one row, 16.56 um wide, and their nets run in
vertical metal 2 and horizontal metal 3 above them (``pipit_tcam.cells.composed``).
tcam_strobe_2x2, four copies with the upper row mirrored about VDD and every pin of
every copy a port named as in the logic cells' arrays, is in tcam_cells beside it.

tcam_bank_enable
----------------

The bank enable captures the main-bank match lines on STB1: BEN0 and BEN1 are the
matches of main words 0 and 1, and BEN2 is set when neither matches, which enables the
extra bank. A clear pulse at every rising edge of CLK resets all three, so a bank that
was enabled in one cycle is disabled at the start of the next.

==============  =====  ========================================================
port            layer  function
==============  =====  ========================================================
ML0, ML1        met3   main-bank match lines, high for a match when STB1 fires
STB1            met3   strobe from the main-bank replica
CLK             met3   clock; its rising edge clears the enables
BEN0 .. BEN2    met3   bank enables of sub-bank 0, sub-bank 1 and the extra bank
VDD, VSS        met1   rails
==============  =====  ========================================================

From left to right: the clear pulse generator (tcam_logic_pulse, CLK to CLR), the latch of
BEN0, the NOR of ML0 and ML1 (NONE), and the latches of BEN1 and BEN2, each a
tcam_logic_latch with G = STB1 and CLR = CLR. The latches are open only for the STB1
pulse, so the match lines may precharge high at the fall of CLK while the enables hold.
The cell is 29.52 um wide, and tcam_bank_enable_2x2 is its abutment array.
Logic and strobe benches
------------------------

Logic bench
~~~~~~~~~~~

``benches/logic.sp`` places every logic cell once, and ``benches/logic_post.py`` judges
the runs. A sampled output counts as an error unless it lies at least 10% of VDD beyond
VDD/2 on the expected side. The bench applies every input combination of the inverter,
NAND and NOR, both edges of the delay and of the pulse cell (a pulse after the rise of A
and none after its fall), and for the latch a sequence that is transparent for both
values, holds both values while D toggles with G low, and clears while G is low and stays
cleared after CLR falls. The flip-flop must capture both values on the rising edge,
ignore D while CK is high and at the falling edge, and reset with CK at either level.

Setup and hold are found on a fixed grid of D edges from 0.4 ns before to 0.4 ns after
the rising CK edge, in 10 ps steps, for both data values. The setup time is the least
offset from which the new value is captured at every later point of the grid, and the
hold time is found the same way for the old value. A grid whose first point passes or
whose last point fails has not bracketed its answer, and the bench then fails.

strobe and bank-enable benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/strobe.py`` drives REP of the extracted tcam_strobe with a 0.1 ns falling edge
and loads STB with 40 fF, the STB2 inputs of the four main-match cells of a bank and the
strobe line. It prints the width of STB at 50% and its delay from the fall of REP.

``benches/bank_enable.sp`` drives tcam_bank_enable from the extracted tcam_strobe over
five cycles of 10 ns with CLK high for 3 ns. REP falls 0.5 ns after each CLK rise, as the
main replica's match line does, and a mismatching match line falls 0.4 ns after the rise,
before the replica. The four cycles take (ML0, ML1) = 11, 10, 01, 00, for which BEN2..0
must read 011, 001, 010 and 100. BEN is sampled after STB1, after CLK falls once the
match lines and REP have precharged high (where a level strobe would still be open),
before the next CLK rise and after the next clear. In the same deck, two more copies of
tcam_bank_enable are cleared and then strobed by an ideal STB1 pulse (30 ps edges), one
with both match lines high and one with both low, so that every latch must capture a 1.
The pulse width steps from 0.02 ns to 0.30 ns in 10 ps, and the least capture width is
the least width from which every wider pulse captures.

The strobe must be wide enough for the latches at the slowest corner, whatever the
corner of the strobe itself. This is held by two rows with one bound between them: the
least capture width at ss must be at most 0.12 ns (``strobe_capture``), and the strobe
at least 0.18 ns, 1.5 times that bound, at every corner (``strobe_width``). The strobe
must also be at least 0.3 ns at ss for the main match (``strobe_width_main_match``), and
the STB1 pulse of the bank-enable bench at least 1.5 times the capture width at its own
corner (``ben_capture_margin``).

Figures
~~~~~~~

From the signoff run of tcam_cells on the extracted cells:

================================  ==========  ==========  ==========
figure                            tt          ss          ff
================================  ==========  ==========  ==========
logic_errors                      0           0           0
dff_clk_to_q_ns                   0.280       0.419       0.199
dff_setup_ns                      0.18        0.25        0.14
dff_hold_ns                       -0.07       -0.14       -0.04
delay_ns (tcam_logic_delay)       0.311       0.456       0.214
pulse_ns (tcam_logic_pulse)       0.373       0.560       0.251
strobe_width_ns                   0.382       0.585       0.251
strobe_delay_ns                   0.671       0.976       0.495
ben_errors                        0           0           0
capture_width_ns                  0.07        0.11        0.05
capture_margin                    5.61        5.32        5.36
================================  ==========  ==========  ==========

The strobe at ff is 2.3 times the least capture width at ss. Extraction slows every
logic cell by 1.6 to 1.9 times against its schematic, mostly through the wiring of the
tall row and the long metal 1 tracks. The strobe's delay from the replica edge, 0.98 ns
at ss, is well over the 0.4 ns that the time budget gives the replica sense and margin,
and the margin delay alone takes 0.46 ns there. The 5 ns row keeps about 1.1 ns of slack
at ss after this and the chain's 0.2 ns (R27); the budget is recomputed from measured
parts with the search-line driver and the replicas.

Two design changes came from the first extracted runs. With the latch's output NOR on X
and 0.42 um nMOS in its input stage, X took about 0.2 ns to fall at ss and the latches
captured only from 0.23 ns, so the strobe at ff kept just 1.53 times that. Buffering Q
from S and widening the input nMOS to 0.84 um brought the capture width to 0.11 ns at
ss, and the pulse cell's slow inverters were then shortened from 0.45 um to 0.35 um,
which brought the strobe at tt from 0.53 ns to 0.38 ns.

Hand check
~~~~~~~~~~

At tt the strobe bench compares its simulated delay with a sum over the nine stages from
REP to STB. Each stage takes 0.69 R C, where R is the switching resistance of the
devices that make its edge (series devices add, parallel ones divide) and C its output
node weighed on the extracted cell with every device on that node held off, plus the
40 fF on STB. This step-input sum is 0.365 ns and falls short of the simulated 0.671 ns
by 1.84 times, because every stage's input ramp is slower than the stage itself. Each
stage therefore also gets the input-slope term of the alpha-power law (Sakurai and
Newton, "Alpha-power law MOSFET model and its applications to CMOS inverter delay and
other formulas", IEEE Journal of Solid-State Circuits, 1990), with the threshold and alpha of the switching device read
from a gate sweep at the corner and each input taken as the single-pole edge of the stage
before. The estimate is then 0.636 ns, and the simulated delay over it is 1.055
(``strobe_hand``, within 0.667 to 1.5).

Corner crossings
----------------

Every bench of tcam_cells was run once by hand, outside CI, at the crossings that the
operating range allows: ss at 1.62 V and -40 C, ff at 1.62 V and 100 C, and sf and fs at
1.80 V and 27 C. The commands are listed in ``signoff/study/crossings.toml``, and none of
these runs has mismatch.

============================  =========  =================  ========  ========
figure                        ss, -40 C  ff, 1.62 V, 100 C  sf        fs
============================  =========  =================  ========  ========
read SNM, NAND pair           381.4 mV   299.6 mV           294.4 mV  430.3 mV
read SNM, NOR cell            381.4 mV   299.6 mV           294.4 mV  430.3 mV
chain_errors                  0          0                  0         0
slowest chain fall            104.0 ps   82.2 ps            66.4 ps   88.4 ps
chain Elmore ratio            1.51       1.44               1.37      1.40
highest chain-node voltage    1.709 V    1.717 V            1.903 V   1.904 V
ml_errors                     0          0                  0         0
slowest match-line discharge  65.7 ps    48.1 ps            39.8 ps   59.0 ps
match-line estimate ratio     1.04       1.08               1.03      1.05
============================  =========  =================  ========  ========

Every cell works at every crossing. The chain's Elmore ratio, which the row holds only at
tt, is 1.51 at ss and -40 C, just past the factor of 1.5, for the reason given under the
chain check. These runs were made before the chain devices were widened to 1.26 um.

The repeater bench and the sub-bank row's search bench, the shortest bench of each new
block, were run the same way after the widening (``--out`` folders of their own, not in CI):

============================  =========  =================  ========  ========
figure                        ss, -40 C  ff, 1.62 V, 100 C  sf        fs
============================  =========  =================  ========  ========
repeater_delay_ns             0.0817     0.0460             0.0508    0.0477
row6 row_errors               0          0                  0         0
row6 row_match_ns             0.738      0.516              0.479     0.524
row6 row_repeater_ns          0.105      0.056              0.067     0.058
row6 row_precharge_ratio      1.015      1.012              1.014     1.011
row6 row_peak_v               1.782 V    1.766 V            1.961 V   1.956 V
row6 row_fo4_ns               0.1039     0.0690             0.0707    0.0730
============================  =========  =================  ========  ========

The row works at every crossing. The repeater is slowest at ss and -40 C, where the bench
figure stays under its 0.10 ns limit and the repeater inside the row takes 0.105 ns,
because its input falls more slowly there.

The logic, strobe and bank-enable benches were run the same way on the extracted cells
(``--out`` folders of their own, not in CI):

============================  =========  =================  ========  ========
figure                        ss, -40 C  ff, 1.62 V, 100 C  sf        fs
============================  =========  =================  ========  ========
logic_errors                  0          0                  0         0
dff_clk_to_q_ns               0.466      0.264              0.278     0.291
dff_setup_ns                  0.30       0.17               0.20      0.17
dff_hold_ns                   -0.11      -0.07              -0.06     -0.09
strobe_width_ns               0.570      0.406              0.378     0.392
strobe_delay_ns               1.031      0.659              0.697     0.664
ben_errors                    0          0                  0         0
capture_width_ns              0.09       0.08               0.07      0.08
capture_margin                6.67       5.16               5.73      4.89
============================  =========  =================  ========  ========

Every cell works at every crossing. The strobe at each crossing is at least 3.4 times the
least capture width at ss (0.11 ns), and its delay is longest at ss and -40 C.

The search-line driver, main-bank sense and replica benches were run the same way:

============================  =========  =================  ========  ========
figure                        ss, -40 C  ff, 1.62 V, 100 C  sf        fs
============================  =========  =================  ========  ========
sl_errors                     0          0                  0         0
sl_delay_ns                   0.299      0.219              0.229     0.203
sense_errors                  0          0                  0         0
sense_mismatch_ns             0.560      0.339              0.323     0.411
replica_margin (main bank)    1.021      1.018              1.023     1.016
replica6_margin               1.172      1.184              1.165     1.179
replica8_margin               1.137      1.147              1.133     1.142
============================  =========  =================  ========  ========

Every cell works at every crossing, the driver stays under its 0.4 ns, and both replicas
stay slower than the real cases.

tcam_bitline_nand and tcam_bitline_nor
--------------------------------------

The bitline cell sits on top of a bank column and holds the precharge, the write driver
and the two sense amplifiers of one bit. tcam_bitline_nand serves a NAND pair column and
is exactly 7.94 um wide. tcam_bitline_nor serves a main-bank column and is exactly
7.24 um wide. Its bottom edge is the VSS rail that the top cell of the column shares, and
its bitlines run full height in met2 at the x ranges of the bank cell's own bitlines. The
search-line tracks of the pair stay free of met2.

While BLPB is low, a pMOS from VDD and an equaliser across each pair hold the bitlines
high. While WE is high, one nMOS stack per bitline (WE next to the bitline, the data gate
next to VSS) pulls low the bitline of each pair that must be 0. The write encoding of each
kind is given below.

==================  ==========================================  ==========================================
cell                value pair                                  mask pair
==================  ==========================================  ==========================================
tcam_bitline_nand   V = WDATA and not WMASK on BLV, BLVB        M = WMASK on BLM, BLMB
tcam_bitline_nor    Y = WDATA and not WMASK on BLY, BLYB        X = not WMASK and not WDATA on BLX, BLXB
==================  ==========================================  ==========================================

Each sense amplifier is a latch of two cross-coupled inverters with a footer of its own on
each side, fed from its bitline pair through two pMOS pass devices. SAE high turns the
pass devices off and the footers on, so the latch resolves with the bitlines cut off and
holds while SAE stays high. A read decodes RDATA = V and RMASK = M in the NAND cell. In
the NOR cell it decodes RDATA = Y, RMASK = not X and not Y, and ERROR = X and Y.
RMASK and ERROR are NOR gates fed straight from the latch nodes, which are all high
before SAE rises, so they stay low until the latch resolves. In the NAND cell a dummy gate
load on the other node of each latch matches the output inverter.

Ports
~~~~~

==========================  =====  ========================================================
port                        layer  function
==========================  =====  ========================================================
BLPB                        met3   bitline precharge and equalise, active low
WE                          met3   write enable
SAE                         met3   sense enable, latches on the rise
WDATA, WMASK                met2   write data and mask, from the top edge
RDATA, RMASK                met2   read data and mask, to the top edge
ERROR                       met2   X = Y = 1 read from a main-bank cell (NOR cell only)
BLV, BLVB, BLM, BLMB        met2   bitlines of the NAND pair column
BLX, BLXB, BLY, BLYB        met2   bitlines of the main-bank column
VDD, VSS                    met1   rails between the rows, VSS on the bottom and top edges
==========================  =====  ========================================================

Devices
~~~~~~~

All devices have L = 0.15 um.

===========================  =========  ==============
device                       type       W (um)
===========================  =========  ==============
precharge and equaliser      pfet_01v8  0.84
write stack (two in series)  nfet_01v8  0.84
sense pass and pull-up       pfet_01v8  0.84
sense pull-down and footer   nfet_01v8  0.84
inverters                    both       0.84 p, 0.42 n
NOR2 gates                   both       1.26 p, 0.42 n
NAND2 gates                  both       0.84
===========================  =========  ==============

Layout
~~~~~~

Both cells are drawn by ``pipit_tcam.cells.bitline`` from four rows of the logic cells'
stick generator, stacked with every other row mirrored so that neighbouring rows share a
rail. The rows are, from the bottom: the write stacks under the precharge devices, the
write logic, and one sense amplifier in each of the two top rows. Each row is shifted so
that its bitline tracks reach the bitlines, and nets between rows run on met2 columns
chosen clear of the bitlines and the search-line tracks. The NAND cell's bottom row lands
its supply columns on the pair's top rail, where its taps coincide with the pair's. The
NOR cell raises its first row by 0.36 um, because the main-bank cell's edge contacts leave
no room for supply columns on the shared rail. Its tap strip and li rail then reach down
to the edge, short of the main-bank cell's word-line contact.

==================  ====================  ===================  ==========================
cell                tiling pitch          area (bounding box)  figure
==================  ====================  ===================  ==========================
tcam_bitline_nand   7.94 um by 20.60 um   173.3 um2            tcam_bitline_nand.area_um2
tcam_bitline_nor    7.24 um by 20.96 um   160.9 um2            tcam_bitline_nor.area_um2
==================  ====================  ===================  ==========================

The met3 strips run the full width of both cells at fixed heights. The replica bitline
cell places its own strips at these heights by reading the ports of the bitline cell, and
a test holds them in place.

=====  =========================  =========================
strip  tcam_bitline_nand (um)     tcam_bitline_nor (um)
=====  =========================  =========================
WE     1.805 to 2.135             2.165 to 2.495
BLPB   3.345 to 3.675             3.705 to 4.035
SAE    12.875 to 13.205           12.850 to 13.180
=====  =========================  =========================

Two-bit arrays
~~~~~~~~~~~~~~

tcam_bitline_nand_x2 and tcam_bitline_nor_x2 abut two bitline cells as a bank places them,
bit 0 on the left and bit 1 on its right, neither mirrored. BLPB, WE, SAE and the supply
rails run on across both cells and are shared. Every other port belongs to one bit and
carries the bit as a suffix (WDATA_B0, RDATA_B1, BLV_B0). The schematic places two
instances of the cell's symbol.

=====================  ====================  ===================  =============================
cell                   tiling pitch          area (bounding box)  figure
=====================  ====================  ===================  =============================
tcam_bitline_nand_x2   15.88 um by 20.60 um  341.3 um2            tcam_bitline_nand_x2.area_um2
tcam_bitline_nor_x2    14.48 um by 20.96 um  316.4 um2            tcam_bitline_nor_x2.area_um2
=====================  ====================  ===================  =============================

tcam_bitline_replica_nand and tcam_bitline_replica_nor
------------------------------------------------------

The replica column times the sense enable of a bank. It stands to the right of the bank's
last bit column, with its row part beside the bank rows and its top part abutting the last
bitline cell. tcam_bitline_replica_nand serves a NAND bank of six pair rows (rows 0 to 3,
the replica row and the dummy row). tcam_bitline_replica_nor serves the main bank of four
main-bank rows. Both are drawn by one generator with the bank kind and its row count as
parameters, and both are 6.105 um wide.

The replica bitline RBL runs in met2 over the full height of the column, as long as a real
bitline. Every bank row but the farthest carries the access-sized junctions that a real
bitline sees in that row (two per pair row, one per main-bank row) as nMOS with the gate on
VSS. The farthest row, row 0, holds four replica read stacks, each an access-sized nMOS
with gate RWL in series with a pull-down-sized nMOS with gate VDD, so RBL falls about four
times faster than a real bitline. A pMOS on BLPB precharges RBL like a real bitline.

RD rises at the clock edge of a read cycle and resets the set-reset latch that holds the
sense enable (R = RD and not S). SAE follows the latch's reset side Q through an inverter
and a six-finger driver, which carries the sense amplifiers of a whole bank, so it drops
a few gate delays after RD, while BLPB still holds the bitlines high. The sense nodes then charge with the bitlines through the open pass
devices, and the read starts from a known state. Once the precharge is off, PHASE turns
RWL on through a NAND2 with the latch's set side QB and a two-finger inverter, so RWL
never rises before the latch has been reset. As RBL falls, a skewed inverter (S) sets
the latch, SAE rises and RWL turns off again. The latch holds SAE high after RD falls and
through the precharge, so the sense outputs hold until the next read resets it. In a
write cycle RD stays low, QB stays low and RWL stays off.

The order of the inputs in a read cycle is therefore RD, then BLPB and PHASE together,
and BLPB returns low only after PHASE and RD have fallen. The column check runs exactly
this order (see the bit columns below).

Ports
~~~~~

=====  =====  ==============================================================
port   layer  function
=====  =====  ==============================================================
RD     met2   read cycle, high from the clock edge to the end of the phase, top edge
PHASE  met2   word-line phase, top edge
BLPB   met3   bitline precharge, active low, at the bitline cell's height
WE     met3   write enable, passing through at the bitline cell's height
SAE    met3   sense enable to the bitline cells on its left
VDD    met1   rails at the bank's and the bitline cell's rail heights
VSS    met1   rails at the bank's and the bitline cell's rail heights
=====  =====  ==============================================================

RBL and RWL are internal and keep their names in the extracted netlist, so benches can
probe them.

Devices
~~~~~~~

All devices have L = 0.15 um.

==============================  =========  =================
device                          type       W (um)
==============================  =========  =================
replica access (x4)             nfet_01v8  0.42, gate RWL
replica pull-down (x4)          nfet_01v8  0.64, gate VDD
bitline load                    nfet_01v8  0.42, gate VSS
RBL precharge                   pfet_01v8  0.84
RBL detector (skewed inverter)  both       1.26 p, 0.42 n
RWL NAND2                       both       0.84
RWL driver (x2)                 both       1.26 p, 0.84 n
reset NOR2 and latch NOR2       both       1.26 p, 0.42 or 0.84 n
SAE predriver and driver (x6)   both       1.26 p, 0.84 n
==============================  =========  =================

Layout
~~~~~~

The top part is four rows of the logic stick generator, routed by the bitline cell's own
router with RBL and RWL on fixed met2 lines. Its height and rail heights are those of the
bitline cell, and the BLPB, WE and SAE strips lie at the heights read from the bitline
cell's ports, so the strips join on abutment. The row part continues the bank's met1
rails at every 3.8 um, with a substrate tap on each VSS rail. Diffusion, poly and local
interconnect keep 0.5 um from the left edge, so the column may be placed one grid away
from the pair column. tcam_bitline_nand_rx and tcam_bitline_nor_rx hold one bitline cell
with the replica to its right, as the bank places them, and are checked like the cells.

==========================  ====================
cell                        tiling pitch
==========================  ====================
tcam_bitline_replica_nand   6.105 um by 66.20 um
tcam_bitline_replica_nor    6.105 um by 36.16 um
==========================  ====================

tcam_wl_driver
--------------

The word-line driver of a NAND bank sits at the left end of a row and drives the row's
two word lines, WL0 for column 0 and WL1 for column 1. Each half first forms a static
select S = ROW and COLk in a minimum NAND2 and inverter. The word line is then NAND2 of
PHASE and S followed by an inverter, so PHASE, which arrives last, meets two devices in
series. The lower half drives WL0 and the upper half, mirrored about the middle VDD rail,
drives WL1, both on met3 at the pair's word-line heights and reaching the right edge.
The cell is 7.6 um high like a pair row, with VSS on both edges.

=========================  ====================  ==============================================
cell                       size                  use
=========================  ====================  ==============================================
tcam_wl_driver             26.445 um by 7.6 um   one row, ROW a local met2 pin
tcam_wl_driver_r0 .. _r3   27.825 um by 7.6 um   row k of a bank column, ROW0 .. ROW3 passing
tcam_wl_driver_nor         17.805 um by 7.6 um   two main-bank rows, ROW a local met2 pin
tcam_wl_driver_nor_r0      19.185 um by 7.6 um   the main bank's two rows over the decoder
=========================  ====================  ==============================================

The row variants carry four met2 tracks, ROW0 to ROW3, through the cell, and variant k
joins its ROW gates to track k through one via, so a bank column is a plain stack of
drivers over the decoder. PHASE, COL0 and COL1 run the full height in met2. The NOR
variants drive two main-bank rows, which mirror in pairs, so WL0 lies at 0.39 to 0.69 um
and WL1 at 6.91 to 7.21 um. WL0 drives main word 0 and WL1 main word 1.

The NAND driver has ten PHASE stacks of 0.42 um and an output inverter of fourteen
fingers (0.42 um n, 1.2 um p). It was sized on the extracted extra-bank row. The column
check below measures it on the bit column with the rest of that row as a load
(``word_line_ns``).

tcam_row_decoder and tcam_wl_driver_x4
--------------------------------------

The decoder of a NAND bank's rows and columns is one logic row of logic cells under the
driver column, mirrored so that its VSS rail is shared with row 0's driver. ROWk is NOR2
of NAND2(SEL, A1 or its complement) and NAND2(SEL, A0 or its complement), so only the
selected bank raises a row line. COL0 is the complement of A2 and COL1 is A2 again. The
row and column lines leave the top edge on met2 at the drivers' track positions, and
PHASE passes straight through. tcam_wl_driver_x4 stacks the drivers of rows 0 to 3 on the
decoder, as a bank column uses them, and is checked like the cells. The main bank uses
the same decoder under tcam_wl_driver_nor_r0 with A0 = A1 = 0, so its word k is column k.

=========  =====  ==================================================
port       layer  function
=========  =====  ==================================================
A0, A1     met3   row address
A2         met3   column address
SEL        met3   bank selected
PHASE      met2   write or read phase, passing to the drivers
WLc_Rr     met3   word line of column c in row r (tcam_wl_driver_x4)
=========  =====  ==================================================

tcam_nand_column and tcam_nor_column
------------------------------------

A bit column holds one bit of a bank as the bank tiler will place it: the decoder and the
word-line drivers on the left, the bank cells of the longest column of that bank kind,
the bitline cell on top and the replica bitline column on the right. The NAND column has
rows 0 to 3 of pairs, the replica row (tcam_nand_replica) and a dummy row, a pair with
its word lines tied to VSS. The replica pair shares the column's SL and SLB with the real
pairs, so its chain conducts only when the column's key bit is 1. A NAND bank tiled from
this column fails every search whose key holds a 0 bit, because its replica row never
fires STB2. The replica row's own search line is not drawn yet. The main-bank column has
words 0 and 1, the replica row (tcam_nor_replica) and a dummy row of tcam_nor_cell,
mirrored in pairs. Row 0 is the farthest from the bitline cell. The first-row dummy cells
of the arrays are not in the columns yet; they come with tcam_dummy, and the replica
bitline then gains one row.

The driver column stands 0.5 um left of the bank cells, because the pairs' chain
diffusion reaches past their left edge. The word lines, the rails and the n-wells bridge
the gap. The replica and dummy rows' word lines are tied to VSS beside the gap, over the
empty driver places. PHASE climbs from the drivers past the empty places and crosses over
the bitline cell on met3 to the replica's word-line gate. The chain ends, PCHB and the
main-bank match lines are ports of each row, as in tcam_sl_column.

===================================  =====  ==================================================
port                                 layer  function
===================================  =====  ==================================================
A0, A1, A2, SEL                      met3   address and bank select, to the decoder
PHASE                                met2   word-line phase of a write or read
RD                                   met2   read cycle, from the clock edge to the phase end
WE, BLPB                             met3   write enable and bitline precharge (active low)
WDATA, WMASK                         met2   write data and mask of the column's key bit
SAE                                  met3   sense enable from the replica, for observation
RDATA, RMASK, ERROR                  met2   read outputs (ERROR on the main bank only)
WLc_Rr, WL_Rr                        met3   word lines of the driven rows
SL, SLB                              met2   search lines, low in a write or read
BLV .. BLMB, BLX .. BLYB             met2   bitlines at the sense amplifiers
PCHB_Rr, ML0L_Rr .. ML1R_Rr, ML_Rr   met1   chain ends (PCHB and ML_Rr on met3) of each row
VDD, VSS                             met1   rails
===================================  =====  ==================================================

Write-and-read check
~~~~~~~~~~~~~~~~~~~~

``benches/column_write_read.py`` (``pipit_tcam.sim.column_check``) drives the extracted
column with the control order of the block's timing generator and checks every cycle.
Each cycle is 5.5 ns long.

=============  ========  ==================================================================
event          time      note
=============  ========  ==================================================================
clock edge     0         address, data and RD change; RD resets SAE, BLPB still low
phase          1.5 ns    BLPB rises, PHASE (and WE in a write) rises for 3 ns
phase end      4.5 ns    PHASE, WE and RD fall
precharge      5.0 ns    BLPB falls, after the word line is off
sample         5.4 ns    latches and read outputs are sampled
=============  ========  ==================================================================

Each deck takes one target word through write 0, read, a read of the other word of its
row (the other main word in the main bank), write 1, two reads, write X, read and a last
write and read. Every latch of the word flips both ways, 0, 1 and X are each written over
other contents, the address changes between a read and a write, and a read follows a
read. The targets are column 0 and column 1 of the farthest
row (row 0) and of the nearest row (row 3) in the NAND column, and both words in the
main-bank column. In the main bank, word 1 starts in X = Y = 1 and is read first, so the
error flag is read once high and otherwise low. Every other word of the column is preset
to 0, 1 or X and must keep it, and the sense amplifiers start holding the opposite of the
deck's first read. The word lines carry the rest of the bank row as a capacitor (85 fF
for 15 pairs of the extra bank, 18 fF for three main-bank cells), taken from the
extracted wiring of one cell and four access gates. SAE carries the rest of the bank's
bitline cells in the same way (195 fF for 15 cells of the extra bank, 40 fF for three
main-bank cells).

Expected latch levels and read outputs come from ``pipit_tcam.model.encoding`` at the
column's key bit (bit 0 of the extra bank, bit 15 of the main bank), and the check fails
if the sense decode of a symbol differs from the encoding or if the key bit lies outside
the bank's field (design review R18).

======================  ============================================================================
figure                  meaning
======================  ============================================================================
write_errors            latch nodes more than 10% of VDD off their rail at the end of any cycle
read_errors             RDATA, RMASK or ERROR wrong at the end of a read or of the write after it,
                        and reads in which the word line or SAE did not rise
write_time_ns           word line at 50% to the crossing of the flipped latch's two nodes, slowest
bitline_split_mv        least split of either bitline pair at SAE's rise
sense_split_mv          least difference of either amplifier's two nodes at SAE's rise
reset_margin_ns         least time from SAE's fall (or the clock edge, if SAE was low) to
                        BLPB's rise, both at 50%
sense_enable_ns         word line at 50% to SAE at 50%, slowest read
word_line_ns            PHASE at 50% to the word line at 90%, slowest cycle
write_hand_ratio        the hand check below, at tt only
======================  ============================================================================

The hand check compares the write of the first target's first flipped latch at tt with
the Elmore delay of its write path. The storage node discharges through the access
device into the bitline, which the write stack (WE device over data device) pulls to
ground, so t = 0.69 (R_access C_node + R_stack (C_node + C_bitline)), with the word line
and WE taken as one step. The resistances are the kit devices' switching resistances at
their drawn sizes, and the capacitances are ramped on the extracted column with the
column idle and the precharge off (bitline) and with the node's own latch and access
devices held off (storage node). The step model ignores both the bitline's head start,
because WE rises with PHASE and the word line follows through the driver, and the word
line's own rise, and the two roughly cancel.

Figures
~~~~~~~

From ``signoff run signoff/tcam_cells.toml`` on the extracted columns (tt, ss and ff):

====================  =====================  =====================  =========================
figure                tcam_nand_column       tcam_nor_column        row
====================  =====================  =====================  =========================
write_errors          0 / 0 / 0              0 / 0 / 0              at most 0
read_errors           0 / 0 / 0              0 / 0 / 0              at most 0
write_time_ns         0.130 / 0.234 / 0.081  0.087 / 0.157 / 0.056  at most 3
bitline_split_mv      1741 / 1543 / 1918     1803 / 1611 / 1991     at least 100
sense_split_mv        804 / 717 / 984        863 / 775 / 1011       at least 100
reset_margin_ns       0.968 / 0.700 / 1.109  1.047 / 0.833 / 1.169  at least 0.2
sense_enable_ns       0.696 / 0.999 / 0.524  0.549 / 0.796 / 0.405  recorded
word_line_ns          0.187 / 0.277 / 0.143  0.146 / 0.216 / 0.110  recorded
write_hand_ratio      0.901 (tt)             0.893 (tt)             0.667 to 1.5
====================  =====================  =====================  =========================

Every write finishes within a tenth of the 3 ns word-line pulse, and the slowest is
0.234 ns at ss. SAE rises late enough that the bitlines have nearly split fully, so the
read time (about 3 ns from the clock edge to SAE at ss) is set by the 1.5 ns wait and by
the replica's logic rather than by the bitline (design review R33).

The hand check at tt takes these inputs from the same run:

==========================  ======================  ======================
input                       NAND column             main-bank column
==========================  ======================  ======================
bitline capacitance         20.05 fF                11.51 fF
storage-node capacitance    4.33 fF                 3.84 fF
access device, 0.42 um      7666 ohm                7666 ohm
write stack, two 0.84 um    2 x 3590 ohm            2 x 3590 ohm
estimate                    0.144 ns                0.096 ns
simulated                   0.130 ns (V, row 0)     0.087 ns (Y, word 0)
==========================  ======================  ======================

Crossings
~~~~~~~~~

Both column benches were run once by hand at the crossings, with the commands of
``signoff/study/crossings.toml`` and ``--out`` folders of their own, not in CI:

====================  =========  =================  ========  ========
figure                ss, -40 C  ff, 1.62 V, 100 C  sf        fs
====================  =========  =================  ========  ========
NAND write_errors     0          0                  0         0
NAND read_errors      0          0                  0         0
NAND write_time_ns    0.160      0.145              0.103     0.172
NAND sense_split_mv   507        827                762       864
NAND reset_margin_ns  0.590      0.968              0.979     0.944
NOR write_errors      0          0                  0         0
NOR read_errors       0          0                  0         0
NOR write_time_ns     0.111      0.098              0.070     0.116
NOR sense_split_mv    601        858                799       926
NOR reset_margin_ns   0.810      1.051              1.056     1.026
====================  =========  =================  ========  ========

Both columns work at every crossing. The reset margin is least at ss and -40 C, where the
reset of SAE is slowest. With the earlier SAE drivers and waits of 0.8 ns and 1.0 ns, the
main-bank column failed its first reads there, and then the NAND column failed 24 reads
with 15 mV on the sense nodes (design review R32).
