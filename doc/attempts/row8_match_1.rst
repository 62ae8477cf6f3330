row8_match, attempt 1: the first drawing
========================================

The extra-bank row was drawn with the pair's chain devices at 0.84 um and the partial
match's series pMOS at 1.68 um, and simulated with ``signoff sim`` of the row8 bench at ss
on the extracted row. The slowest full match took 1.14 ns from EVAL to P against 0.8 ns.

========================================  ==========
stage at ss (column 0, first full match)  time
========================================  ==========
EVAL to the repeater input                397 ps
repeater                                  102 ps
repeater output to the far chain end      388 ps
block B's far chain end (later)           +33 ps
far chain end to P                        213 ps
========================================  ==========

The half words take almost all of the budget, and the partial match and the repeater
each take more than a gate stage because their inputs fall slowly.
