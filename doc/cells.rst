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

=====================  ========  ======  ===================================
device                 type      W (um)  connection
=====================  ========  ======  ===================================
latch pull-down (x4)   nfet_01v8  0.64   value and mask latches
latch pull-up (x4)     pfet_01v8  0.42   value and mask latches
access (x4)            nfet_01v8  0.42   gate WL0 or WL1
compare (x2)           nfet_01v8  0.42   SL to G (gate V), SLB to G (gate VB)
compare (x2)           pfet_01v8  0.42   SL to G (gate VB), SLB to G (gate V)
match                  nfet_01v8  0.84   L to R, gate G
don't care             nfet_01v8  0.84   L to R, gate M
precharge              pfet_01v8  0.42   VDD to R, gate PCHB
=====================  ========  ======  ===================================

The latch has a cell ratio of 1.5 (pull-down 0.64 um against access 0.42 um). The kit's
mismatch model gives about 56 mV of threshold sigma for a 0.42 um by 0.15 um device, and
the read SNM row is judged on the least of 40 mismatch samples, so the pull-down was
widened from the minimum to keep the least sample well above the limit. The pull-up and
access devices stay at the minimum width, which keeps the write easy for the access
device. The chain devices are twice the minimum width because the chain delay sets the
search time.

Layout
~~~~~~

The pair is drawn by ``pipit_tcam.nand_pair``. Column 0 fills the lower half and column 1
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
butterfly. ``pipit_tcam.snm`` takes the side of the largest square in each lobe, and the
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
and not in CI. The crossings study of the other blocks is not run yet.

tcam_nand_pair_2x2
------------------

Four pairs, two bit positions wide and two rows high, placed by the same abutment that a
bank uses. Its schematic (``xschem/tcam_nand_pair_2x2.sch``) chains bit 0 into bit 1 in
each row, with the middle chain nodes (ML0_R0_MID and so on) internal. Port names carry
the row (``_R0``, ``_R1``) or the bit position (``_B0``, ``_B1``). Its figures are
tcam_nand_pair_2x2.area_um2 (258.8 um2) and tcam_nand_pair_2x2.wiring_fF (106.1 fF) in
the same sign-off run.
