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

=====================  =========  ======  ===================================
device                 type       W (um)  connection
=====================  =========  ======  ===================================
latch pull-down (x4)   nfet_01v8  0.64    value and mask latches
latch pull-up (x4)     pfet_01v8  0.42    value and mask latches
access (x4)            nfet_01v8  0.42    gate WL0 or WL1
compare (x2)           nfet_01v8  0.42    SL to G (gate V), SLB to G (gate VB)
compare (x2)           pfet_01v8  0.42    SL to G (gate VB), SLB to G (gate V)
match                  nfet_01v8  0.84    L to R, gate G
don't care             nfet_01v8  0.84    L to R, gate M
precharge              pfet_01v8  0.42    VDD to R, gate PCHB
=====================  =========  ======  ===================================

The latch has a cell ratio of 1.5 (pull-down 0.64 um against access 0.42 um). The kit's
mismatch model gives about 56 mV of threshold sigma for a 0.42 um by 0.15 um device, and
the read SNM row is judged on the least of 40 mismatch samples, so the pull-down was
widened from the minimum to keep the least sample well above the limit. The pull-up and
access devices stay at the minimum width, which keeps the write easy for the access
device. The chain devices are twice the minimum width because the chain delay sets the
search time.

Layout
~~~~~~

The pair is drawn by ``pipit_tcam.cells.nand_pair``. Column 0 fills the lower half and column 1
is its mirror image in the upper half, so both pMOS rows share one n-well along the middle
of the pair, with one well tap. Each half has, from left to right: the chain devices, the
mask latch, the transmission gates and the value latch. The latches cross-couple in local
interconnect between their nMOS and pMOS strips. The access gates of a column are joined
by a poly word line under the nMOS strips, which is strapped to WL0 or WL1 in met3 once
per pair. Bitlines and search lines run vertically in met2, and the chain node R crosses
the pair in met1.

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
wiring capacitance                   27.1 fF      tcam_nand_pair.wiring_fF
read SNM, least of 40 samples at tt  277.5 mV     read_snm_nand, row limit 90 mV
read SNM, tt, ss, ff                 see below    read_snm_nand_corners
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

======================================  ========  ===================================================
corner                                  read SNM  run
======================================  ========  ===================================================
tt, 1.80 V, 27 C, least of 40 samples   277.5 mV  signoff run signoff/tcam_cells.toml
ss, 1.62 V, 100 C                       368.1 mV  signoff sim ... snm_nand --corner ss --samples 0
ff, 1.98 V, -40 C                       366.0 mV  signoff sim ... snm_nand --corner ff --samples 0
ss, 1.62 V, -40 C                       381.4 mV  signoff sim ... --corner ss --at temp=-40
ff, 1.62 V, 100 C                       299.6 mV  signoff sim ... --corner ff --at temp=100 --at vdd=1.62
sf, 1.80 V, 27 C                        294.4 mV  signoff sim signoff/study/crossings.toml ... --corner sf
fs, 1.80 V, 27 C                        430.3 mV  signoff sim signoff/study/crossings.toml ... --corner fs
======================================  ========  ===================================================

The last four rows are the crossings that the operating range allows, run once by hand
and not in CI.

tcam_nand_pair_2x2
------------------

Four pairs, two bit positions wide and two rows high, placed by the same abutment that a
bank uses. Its schematic (``xschem/tcam_nand_pair_2x2.sch``) chains bit 0 into bit 1 in
each row, with the middle chain nodes (ML0_R0_MID and so on) internal. Port names carry
the row (``_R0``, ``_R1``) or the bit position (``_B0``, ``_B1``). Its figures are
tcam_nand_pair_2x2.area_um2 (258.8 um2) and tcam_nand_pair_2x2.wiring_fF (106.1 fF) in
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
slowest far-end fall                    76.5 ps    125.7 ps   48.8 ps
switching resistance of one device      3590 ohm   5302 ohm   2577 ohm
node capacitance, left end              2.06 fF    2.20 fF    1.91 fF
node capacitance, middle                4.61 fF    4.83 fF    4.39 fF
node capacitance, far end               3.10 fF    3.20 fF    3.01 fF
Elmore estimate of chain (0, 0)         55.3 ps
simulated over estimate                 1.38
highest chain-node voltage, pairs       1.904 V    1.718 V    2.088 V
highest voltage of the starter node     2.005 V    1.807 V    2.201 V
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
drain-source voltages up to 1.95 V, and at ff the pairs' nodes reach 2.09 V, from a 1.98 V
supply that is itself above that bound. The lift is not yet reduced by design (design
review R14), and the stretch row chain_nand_peak prints it against 1.95 V in every run.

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

=====================  =========  ======  ================================
device                 type       W (um)  connection
=====================  =========  ======  ================================
latch pull-down (x4)   nfet_01v8  0.64    X and Y latches
latch pull-up (x4)     pfet_01v8  0.42    X and Y latches
access (x4)            nfet_01v8  0.42    gate WL
search (x2)            nfet_01v8  0.42    ML to NSL (gate SL), ML to NSLB (gate SLB)
storage (x2)           nfet_01v8  0.42    NSL to VSS (gate X), NSLB to VSS (gate Y)
=====================  =========  ======  ================================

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
chain check.
