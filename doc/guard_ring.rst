Guard-ring and tap check
========================

The guard-ring and tap check reads a GDS file with KLayout and judges each bank cell named
on its command line. Every cell is flattened, and its transistors are found as diffusion
under poly. A transistor outside every n-well is an nfet, and one in an n-well is a pfet.
The check is run as a command bench with no corners:

    python3 benches/guard_ring.py build/gds/CELL.gds CELL [CELL...]

The bench starts the check (pipit_tcam.check.guard_ring) with ``$PYTHON_EXE``, or with its
own Python when that variable is not set.

Layers
------

======  ========  ==========================================
layer   GDS       use
======  ========  ==========================================
nwell   64/20     n-well, pfets and n-taps
diff    65/20     device diffusion
tap     65/44     tap diffusion
poly    66/20     gates
licon   66/44     a tap counts only with a contact on it
li1     67/20     strap of the p+ ring
nsdm    93/44     n+ implant of an n-tap
psdm    94/20     p+ implant of a p-tap
======  ========  ==========================================

Guard ring
----------

The p+ ring is made of tap under psdm and li1, outside every n-well, and it must carry at
least one contact. Its shapes are merged so that shapes meeting only at a corner stay
apart, and a ring is a merged shape with a hole. Pieces of a ring drawn in different
subcells form one ring when they abut in the flattened cell. Every transistor of the cell must lie in
the hole of a ring. A ring with a gap of one grid step (5 nm) in the tap, the implant or
the li1 is not closed. An n-well cannot cross the p+ ring, because the ring is taken
outside the wells.

Where an n-well meets the ring, an n-well ring is required as well. A well meets the ring
when one of its edges lies wholly within 1 um of the p+ ring. Such a well is cut by its
n-taps (tap under nsdm in the well, with a contact), each grown by 0.2 um to cover the
well's enclosure of the tap. No part of the well that holds a pfet may then reach an edge
that meets the ring.

Taps
----

Every nfet must lie within 15 um of a p-tap, and every pfet within 15 um of an n-tap in its
own well. The guard ring counts as a p-tap. The distance of a transistor is taken from the
farthest corner of its channel to the nearest edge of a tap. A transistor exactly at
15 um passes.

Results
-------

==================  ==================================================================
figure              meaning
==================  ==================================================================
guard_ring_errors   sum over the cells of: a cell with no closed ring or with a
                    transistor outside it, a well meeting the ring without its n-well
                    ring, and every transistor beyond the tap limit or with no tap
tap_distance_um     worst tap distance over all cells (inf when a transistor has no tap
                    of its kind)
==================  ==================================================================

Each error is also printed on its own line with the cell and a location in um. The check
exits with status 1 and prints no figures when it cannot run: a missing, empty or
truncated GDS file, a named cell that is not in the file, a cell without transistors, or a
KLayout error.

Limits
------

The check does not verify that the ring or the taps are connected to VSS and VDD. LVS
covers that. It does not check contact density along the ring or the presence of metal 1
on it, and it takes no account of deep n-well or of any device other than diffusion under
poly. The n-well ring is checked only where a well edge meets the p+ ring, and a gap in
it narrower than 0.4 um is closed by the 0.2 um growth.
